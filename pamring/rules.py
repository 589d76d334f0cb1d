"""The calibration rules of pll_ctrl, applied to measured frequencies by the benches.

rtl/pll_ctrl.sv makes the same decisions from its own counters, and the logic bench holds the two together.
"""

import math

F_REF = 400e6
RATIO = 16

# band search
BAND_BITS = 4
BAND_CYCLES = 32
BAND_TARGET = 32
BAND_TOLERANCE = 2
# a band step (up to 3.2 counts near the target over the corners) and one count of phase
BAND_RESIDUAL = 4
# least difference of the first two trials' counts, four bands apart, below which div_clk does not follow
# the band (a stopped ring under the divider's own oscillation)
BAND_SPREAD = 2

# divider trim, at band 8 with vctrl held at vmid
TRIM_BAND = 8
TRIM_CODES = 16
TRIM_CYCLES = 10

# band 8 at vmid reads 6 to 13 counts over the corners and crossings (4.32 GHz slow-cold, 8.06 GHz ff hot),
# widened by two counts each side
PLAUSIBLE = (4, 15)


def count(f_out, cycles, f_ref=F_REF, ratio=RATIO):
    """div_clk rising edges in `cycles` reference periods, for a divider that divides by `ratio`.

    A window of whole reference periods holds the whole number of divided periods that fit in it, so a
    count that is exact at 6.4 GHz stays exact, and a count between two integers is taken at the lower.
    The logic's own count of such a frequency reads the lower or the upper integer, by the phase of
    div_clk against its window, so a prediction from this count can differ from it by one.
    """
    if not (math.isfinite(f_out) and f_out >= 0):
        raise ValueError(f"f_out must be a finite frequency, got {f_out!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    return math.floor(cycles * f_out / ratio / f_ref + 1e-9)


def band_search(count_of, target=BAND_TARGET, tolerance=BAND_TOLERANCE, residual=BAND_RESIDUAL, bits=BAND_BITS):
    """Binary search of the band code on counts, then one more count at the final code.

    count_of(band) returns the count of the divided clock over BAND_CYCLES reference cycles at vmid. A higher
    code runs faster, so a bit is kept while its count does not exceed the target. The final count judges the
    limits: more than `tolerance` counts above the target fails at every band, and below it the top band fails
    beyond `tolerance` and every other band beyond `residual`, which allows a band step and a count of phase.
    The search also fails when the first two trials, four bands apart, count within BAND_SPREAD of each other.
    Returns (band, final_count, failed, visited), visited being the (band, count) pairs in order.
    """
    band, visited = 0, []
    for bit in reversed(range(bits)):
        trial = band | 1 << bit
        trial_count = count_of(trial)
        visited.append((trial, trial_count))
        if trial_count <= target:
            band = trial
    final = count_of(band)
    visited.append((band, final))
    top = (1 << bits) - 1
    low = target - (tolerance if band == top else residual)
    flat = abs(visited[1][1] - visited[0][1]) < BAND_SPREAD
    failed = final > target + tolerance or final < low or flat
    return band, final, failed, visited


def trim_code(counts, plausible=PLAUSIBLE):
    """The trim_p code at the centre of the longest run of accepted codes, or None.

    counts[code] is the divided clock's count over TRIM_CYCLES reference cycles at that code. A count is
    plausible inside the range (inclusive). The most common plausible count is the true one, the lower on a
    tie, and a code is accepted if its count lies within one of it. A dead code counts 0, is never plausible
    and is never accepted. The longest run of accepted codes is the working window, the lower on a tie, and
    its centre is taken at the upper middle.
    Returns (code, window), window being (first, last) of the run, or (None, None) when no code is accepted.
    """
    counts = [int(value) for value in counts]
    low, high = plausible
    usable = [value for value in counts if low <= value <= high]
    if not usable:
        return None, None
    mode = min(set(usable), key=lambda value: (-usable.count(value), value))
    accepted = [low <= value <= high and abs(value - mode) <= 1 for value in counts]

    best, start = None, None
    for code, good in enumerate(accepted + [False]):
        if good and start is None:
            start = code
        elif not good and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    return (best[0] + best[1] + 1) // 2, best


def trim_search(count_of, plausible=PLAUSIBLE, codes=TRIM_CODES):
    """The trim window found outward from the centre code, for benches that cannot afford the whole sweep.

    It assumes that the accepted codes form one run around the centre, which holds while trim_p only
    strengthens the divider's load, and it takes the centre's count in place of the most common one. Where the
    centre is not plausible it counts every code and applies trim_code.
    Returns (code, window, counts), counts holding the codes visited.
    """
    counts = {}

    def counted(code):
        if code not in counts:
            counts[code] = int(count_of(code))
        return counts[code]

    low, high = plausible
    centre = codes // 2
    middle = counted(centre)
    if not low <= middle <= high:
        code, window = trim_code([counted(code) for code in range(codes)], plausible)
        return code, window, counts
    accepted = lambda code: low <= counted(code) <= high and abs(counts[code] - middle) <= 1

    # each end by bisection between the centre and the end code
    ends = []
    for end in (0, codes - 1):
        good, bad = centre, end
        if accepted(end):
            good = end
        else:
            while abs(good - bad) > 1:
                trial = (good + bad) // 2
                good, bad = (trial, bad) if accepted(trial) else (good, trial)
        ends.append(good)
    window = tuple(ends)
    return (window[0] + window[1] + 1) // 2, window, counts
