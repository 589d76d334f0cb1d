"""Short transistor testbenches that give the loop model its parameters at one corner.

Noise decks never set KLU, because it breaks .noise.
"""

import math
import re

import numpy as np

from . import divider, extract, jitter, measure, mismatch, start
from .spice import IPTAT, Run, SimulationError

WINDOW = (0.35, 0.42, 0.50)
NOISE_BAND = (10e3, 100e6)
PUMP_NOISE_TOP = 3e6

RESULT = re.compile(r"^@result (\S+) (\S+)\s*$", re.M)


def _codes(corner, **codes):
    """Logic inputs as ideal levels, expanded to bits where a code is wider than one."""
    widths = {"band": 4, "trim_n": 4, "trim_p": 4, "icp": 2}
    lines = []
    for name, value in codes.items():
        if name in widths:
            lines += [f"v{name}{bit} {name}{bit} 0 {corner.vdd * (value >> bit & 1):.6g}" for bit in range(widths[name])]
        else:
            lines.append(f"v{name} {name} 0 {corner.vdd * value:.6g}")
    return lines


def _supplies(corner):
    return ["vdd vdd 0 {vdd}", "iref vdd iref {10u/rscale}", "xbias vdd 0 iref en_bias nbias pbias vmid pll_bias"]


def _control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"] + lines + [".endc"]


def _run(corner, name, title, body, stop=0.0):
    return Run(corner.folder, name, corner.deck(title, "\n".join(body)), stop)


def _results(run, names):
    """The values a deck echoed as '@result NAME VALUE', each one required and finite."""
    found = {}
    for key, text in RESULT.findall(run.log.read_text()):
        try:
            found[key] = float(text)
        except ValueError:
            raise SimulationError(f"{run.name}: unreadable result {key} = {text!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{run.name}: no result for {', '.join(missing)}; see {run.log}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SimulationError(f"{run.name}: non-finite result for {', '.join(bad)}")
    return {name: found[name] for name in names}


def _spectrum(run, file, name):
    data = measure.read_wrdata(run.folder / file, [name], scale="frequency")
    return data["frequency"], data[name]


def _echo(key, expression):
    return [f"let result = {expression}", f'echo "@result {key} $&result"']


# charge pump

PUMP_STATES = {"up": (1, 0), "dn": (0, 1), "off": (0, 0), "both": (1, 1)}


def pump(corner, vctrl_noise=0.42, noise_code=1):
    """Pump currents for every code at the control window's ends and middle and at vctrl_noise, and the
    output noise there.

    The output is held by a source, so the currents are the pump's own. Returns a dict with
    icp_up[code][vctrl], icp_dn[code][vctrl] and leak[code][vctrl] (A, out of the pump), and the current
    noise with up and dn both on at noise_code (white level in A^2/Hz, flicker corner in Hz).
    """
    points = sorted(set(WINDOW) | {round(vctrl_noise, 4)})
    body = _supplies(corner) + _codes(corner, en_bias=1, en_cp=1, icp=noise_code)
    body += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", f"vhold vctrl 0 dc {vctrl_noise} ac 1",
             "xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl pll_cp", IPTAT,
             "hsense sense 0 vhold 1"]

    # operating points
    steps, names = [], []
    for code in range(4):
        steps += [f"alter vicp0 dc = {corner.vdd * (code & 1):.6g}", f"alter vicp1 dc = {corner.vdd * (code >> 1):.6g}"]
        for vctrl in points:
            steps.append(f"alter vhold dc = {vctrl}")
            for state, (up, dn) in PUMP_STATES.items():
                steps += [f"alter vup dc = {corner.vdd * up:.6g}", f"alter vupb dc = {corner.vdd * (1 - up):.6g}",
                          f"alter vdn dc = {corner.vdd * dn:.6g}", f"alter vdnb dc = {corner.vdd * (1 - dn):.6g}", "op"]
                key = f"{state}_{code}_{vctrl:.4f}"
                # current out of the pump enters the holding source at its positive node
                steps += _echo(key, "i(vhold)")
                names.append(key)

    # noise with both sources on
    steps += [f"alter vicp0 dc = {corner.vdd * (noise_code & 1):.6g}",
              f"alter vicp1 dc = {corner.vdd * (noise_code >> 1):.6g}", f"alter vhold dc = {vctrl_noise}",
              "alter vhold ac = 1",
              f"alter vup dc = {corner.vdd:.6g}", "alter vupb dc = 0", f"alter vdn dc = {corner.vdd:.6g}",
              "alter vdnb dc = 0", "noise v(sense) vhold dec 10 1e3 1e9", "setplot previous",
              "let density = onoise_spectrum^2", "wrdata pump_noise.txt density"]
    run = _run(corner, "pump", "charge pump currents and noise", body + _control(steps))
    values = _results(run, names)

    def table(state, sign):
        return {code: {vctrl: sign * values[f"{state}_{code}_{vctrl:.4f}"] for vctrl in points} for code in range(4)}

    # the long mirrors' gates roll the pump's noise off from about 10 MHz, past the loop's bandwidth, so its
    # level is fitted below PUMP_NOISE_TOP and must bound the density up to the top of the noise band
    frequency, density = _spectrum(run, "pump_noise.txt", "density")
    white, corner_hz = extract.white_flicker(frequency, density, NOISE_BAND[0], PUMP_NOISE_TOP, bound_to=NOISE_BAND[1])
    return {"icp_up": table("up", 1), "icp_dn": table("dn", -1), "leak": table("off", 1), "vctrl": round(vctrl_noise, 4),
            "both": table("both", 1), "noise_white": white, "noise_corner": corner_hz, "run": run}


# oscillator

RING_NODES = ("tap", "xring.ring2", "xring.ring3")
RING_STEP = 0.5e-12
# the ring's mean current needs only a frequency's 50 points a cycle: 2 ps moved it by 0.2% at tt
LOAD_STEP = 2e-12


def _ring(corner, band, vring):
    lines = [f"vring vring 0 {vring:.6g}"] + _codes(corner, band=band)
    lines += ["xring vdd 0 vring band0 band1 band2 band3 tap pll_ring",
              "xsplitter vdd 0 tap clk_out clkb_out pll_splitter",
              "cload_clk clk_out 0 20f", "cload_clkb clkb_out 0 20f"]
    # inner nodes kicked apart, tap near its running mean so the splitter's coupling starts charged
    lines.append(f".ic v(tap)={0.48 * vring:.6f} v(xring.ring2)=0 v(xring.ring3)={vring:.6f} "
                 f"v(xring.vband)={corner.vdd:.6f}")
    return ["vdd vdd 0 {vdd}"] + lines


def ring_free_run(corner, band, vring, stop, name, kicks=None, kick_width=2e-12, step=RING_STEP):
    """Free run of the ring and splitter on an ideal vring. Kicks are (time, charge) pairs injected
    into ring2 as triangles of kick_width. Returns the run and its waves."""
    body = _ring(corner, band, vring)
    if kicks:
        points = ["0 0"]
        for time, charge in kicks:
            points += [f"{time:.6e} 0", f"{time + kick_width / 2:.6e} {2 * charge / kick_width:.6e}",
                       f"{time + kick_width:.6e} 0"]
        body.append(f"ikick 0 xring.ring2 pwl({' '.join(points)})")
    probes = ["v(tap)", "v(xring.ring2)", "v(xring.ring3)", "i(vring)"]
    body += _control([f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", f"wrdata {name}.txt {' '.join(probes)}"])
    run = _run(corner, name, f"ring free run, band {band}, vring {vring:.4f}", body, stop)
    return run, run.waves(f"{name}.txt", probes)


def ring_current(corner, band, vring, stop=3e-9, settle=1e-9):
    """Mean current drawn from vring (A) and the frequency (Hz) of a short free run."""
    run, waves = ring_free_run(corner, band, vring, stop, f"ring_{band}_{vring * 1e3:.0f}mv", step=LOAD_STEP)
    time = waves["time"]
    edges = measure.edge_times(time, waves["v(xring.ring2)"], vring / 2)
    edges = edges[edges > settle]
    if edges.size < 5:
        raise SimulationError(f"{run.name}: ring2 crossed mid-supply {edges.size} times after {settle * 1e9:g} ns")
    span = edges[-1] - edges[0]
    inside = (time >= edges[0]) & (time <= edges[-1])
    current = -np.trapezoid(waves["i(vring)"][inside], time[inside]) / span
    return float(current), float(measure.frequency(edges)), run


def ring_isf(corner, band, vring, kicks=20, spacing=3, charge_share=0.01, settle=1e-9):
    """Impulse sensitivity of ring2 from small charge kicks, one every `spacing` cycles.

    A reference run and a kicked run of the same deck are compared edge by edge, so the slow drift of
    the free-running frequency cancels. The charge swing qmax of one node is taken as the charge that
    the ring draws from vring in one cycle, shared by its three nodes. Returns a dict with the kick
    phases (cycles from a rising mid-supply crossing of ring2), the phase shift per unit charge (rad/C,
    positive for an advance), Gamma, its rms and dc values, qmax, the frequency and the reference waves.
    """
    current, frequency, short = ring_current(corner, band, vring)
    period = 1 / frequency
    qmax = current / (3 * frequency)
    charge = charge_share * qmax
    stop = settle + (kicks * spacing + 3) * period
    reference, waves = ring_free_run(corner, band, vring, stop, f"isf_reference_{band}")
    time, node = waves["time"], waves["v(xring.ring2)"]
    start = measure.edge_times(time, node, vring / 2)
    start = start[start > settle]
    if start.size < kicks * spacing + 2:
        raise SimulationError(f"{reference.name}: {start.size} cycles, {kicks * spacing + 2} needed")
    first = start[0]
    width = 2e-12

    # each kick is placed by the reference run's own edges, because the free-running period still drifts
    cycle = np.arange(kicks) * spacing
    centres = start[cycle] + (np.arange(kicks) + 0.5) / kicks * (start[cycle + 1] - start[cycle])
    kicked, kicked_waves = ring_free_run(corner, band, vring, stop, f"isf_kicked_{band}",
                                         [(centre - width / 2, charge) for centre in centres], width)

    def edges(data):
        both = [measure.edge_times(data["time"], data["v(xring.ring2)"], vring / 2, rising) for rising in (True, False)]
        return np.sort(np.concatenate(both))

    delays = extract.kick_shifts(edges(waves), edges(kicked_waves), centres, 1.2 * period)
    rising = measure.edge_times(kicked_waves["time"], kicked_waves["v(xring.ring2)"], vring / 2)
    phases = extract.kick_phases(rising, centres, period)
    per_charge = -2 * np.pi * delays / period / charge
    gamma = per_charge * qmax
    rms, dc = extract.periodic_rms_dc(phases, gamma)
    return {"phases": phases, "per_charge": per_charge, "gamma": gamma, "gamma_rms": rms, "gamma_dc": dc,
            "qmax": qmax, "charge": charge, "frequency": frequency, "current": current, "first": first,
            "period": period, "waves": waves, "runs": [short, reference, kicked]}


# harmonics of f0 at which the node noise is read, and a sweep that reaches past them
RING_HARMONICS = 8
RING_NOISE_SWEEP = (1e3, 1e11)


def ring_sources(corner):
    """Names of pll_ring's noisy elements (devices and resistors) in the netlist that the corner uses."""
    try:
        _, lines = mismatch.read([corner.netlist])["pll_ring"]
    except KeyError:
        raise SimulationError(f"{corner.netlist} holds no pll_ring") from None
    names = [mismatch.code(line).split()[0].lower() for line in lines if mismatch.code(line).strip()]
    sources = [name for name in names if name[0] in "nr"]
    if not any(name[0] == "n" for name in sources):
        raise SimulationError(f"pll_ring in {corner.netlist} has no device")
    return sources


def ring_node_noise(corner, band, vring, waves, first, period, points=12):
    """Current noise into ring2 at `points` bias points of one cycle of a free run, source by source.

    Each point holds tap, ring2 and ring3 at the voltages that the free run shows at that phase, and
    .noise gives the short-circuit current into ring2 (stage one, stage two through its gate, ring2's
    band switches and the resistors), with every device's and resistor's own part and its 1/f part.
    Returns a dict with the phases, the node's white level (A^2/Hz) and flicker corner (Hz), and each
    source's white and flicker levels and its density at the first RING_HARMONICS harmonics of
    1 / period (see extract.split_node_noise).
    """
    harmonics = np.arange(1, RING_HARMONICS + 1) / period
    if harmonics[-1] > RING_NOISE_SWEEP[1]:
        raise SimulationError(f"harmonic {RING_HARMONICS} of {1e-9 / period:.3f} GHz lies above the noise sweep")
    sources = ring_sources(corner)
    vectors = [f"onoise_{name[0]}.xring.{name}" for name in sources]
    flicker_vectors = [f"{vector}_1overf" for vector in vectors]

    phases = np.arange(points) / points
    instants = first + phases * period
    held = {node: np.interp(instants, waves["time"], waves[f"v({node})"]) for node in RING_NODES}
    body = ["vdd vdd 0 {vdd}", f"vring vring 0 {vring:.6g}"] + _codes(corner, band=band)
    body += ["xring vdd 0 vring band0 band1 band2 band3 tap pll_ring",
             f"vhold_tap tap 0 {held['tap'][0]:.6f}", f"vhold_ring2 xring.ring2 0 dc {held['xring.ring2'][0]:.6f} ac 1",
             f"vhold_ring3 xring.ring3 0 {held['xring.ring3'][0]:.6f}", "hsense sense 0 vhold_ring2 1"]
    steps = []
    for index in range(points):
        # the last argument keeps every source's own spectrum in the noise plot
        steps += [f"alter vhold_tap dc = {held['tap'][index]:.6f}",
                  f"alter vhold_ring2 dc = {held['xring.ring2'][index]:.6f}", "alter vhold_ring2 ac = 1",
                  f"alter vhold_ring3 dc = {held['xring.ring3'][index]:.6f}",
                  "noise v(sense) vhold_ring2 dec 10 {:g} {:g} 1".format(*RING_NOISE_SWEEP), "setplot previous",
                  f"wrdata ring_noise_{index:02d}.txt onoise_spectrum {' '.join(vectors + flicker_vectors)}"]
    run = _run(corner, f"ring_noise_{band}", "ring node noise at bias points of one cycle", body + _control(steps))

    found = {key: [] for key in ("white", "corner", "source_white", "source_flicker", "source_harmonics")}
    for index in range(points):
        file = f"ring_noise_{index:02d}.txt"
        try:
            data = measure.read_wrdata(run.folder / file, ["onoise_spectrum"] + vectors + flicker_vectors,
                                       scale="frequency")
            split = extract.split_node_noise(data["frequency"], data["onoise_spectrum"] ** 2,
                                             [data[vector] ** 2 for vector in vectors],
                                             [data[vector] ** 2 for vector in flicker_vectors],
                                             *NOISE_BAND, harmonics=harmonics)
        except ValueError as error:
            raise SimulationError(f"{run.name}, {file}: {error}") from None
        for key, value in zip(found, split):
            found[key].append(value)
    result = {key: np.array(value) for key, value in found.items()}

    # sources as rows, phases as columns
    result["source_white"] = result["source_white"].T
    result["source_flicker"] = result["source_flicker"].T
    result["source_harmonics"] = result["source_harmonics"].transpose(1, 0, 2)
    return result | {"phases": phases, "sources": sources, "harmonics": harmonics, "run": run}


def ring_phase_noise(corner, band, vring):
    """Ring phase noise coefficients from the impulse sensitivity and the node noise at its bias points.

    This is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise
    analysis and its devices are silent in transient. Every device's flicker is weighted by its own
    sensitivity, and the white noise is read at the harmonics that the sensitivity samples. See
    extract.ring_phase_noise for the relations and the convention. The flicker rests on BSIM-CMG's
    default noise parameters, because the kit's model cards carry none.
    """
    isf = ring_isf(corner, band, vring)
    noise = ring_node_noise(corner, band, vring, isf["waves"], isf["first"], isf["period"])
    arguments = (isf["phases"], isf["per_charge"], noise["phases"])
    ring_white, ring_flicker = extract.ring_phase_noise(*arguments, noise["source_white"], noise["source_flicker"],
                                                         nodes=3, harmonics=noise["source_harmonics"])
    source_flicker = {name: extract.ring_phase_noise(*arguments, white, flicker, nodes=3)[1]
                      for name, white, flicker in zip(noise["sources"], noise["source_white"], noise["source_flicker"])}
    return {"ring_white": ring_white, "ring_flicker": ring_flicker, "source_flicker": source_flicker, "isf": isf,
            "noise": noise, "vring": vring, "runs": isf["runs"] + [noise["run"]]}


# regulator

def _ring_load(load):
    """The ring as the current it draws from vring, interpolated between the supplies of `load`."""
    table = ", ".join(f"{vring}, {current:.6e}" for vring, current in sorted(load.items()))
    return f"bring vring 0 i = pwl(v(vring), {table})"


def opened_regulator(header, lines):
    """pll_ldo as pll_ldo_open, with the gate of its feedback input (the one device whose gate is vring) on
    an added last port, feedback."""
    body, found = [], 0
    for line in lines:
        tokens = mismatch.code(line).split()
        if mismatch.is_device(line) and len(tokens) > 2 and tokens[2].lower() == "vring":
            tokens[2] = "feedback"
            line = " ".join(tokens)
            found += 1
        body.append(line)
    if found != 1:
        raise SimulationError(f"pll_ldo has {found} devices with their gate on vring, not one")
    ports = mismatch.SUBCKT.sub(".subckt pll_ldo_open", header, count=1)
    return "\n".join([f"{ports} feedback"] + body + [".ends pll_ldo_open"])


LOAD_POINTS = (0.33, 0.42, 0.52)
SWEEP = np.linspace(0.35, 0.50, 7)


def regulator(corner, band, vctrl=0.42):
    """DC transfer, pole, supply rejection and output noise of the regulator with the ring's load.

    The ring is represented by the mean current that it draws in short free runs at three supplies,
    interpolated in vring, so the small-signal load is its measured conductance. Returns the gain
    vring/vctrl and the offset over the control window, the -3 dB frequency of vctrl to vring (Hz) and
    the peak of that transfer over its DC value (dB), the supply rejection at 100 MHz (dB, vring over
    vdd), the output noise at vring (V^2/Hz white level and flicker corner, fitted up to a quarter
    of the -3 dB frequency), and the unity-gain frequency (Hz) and phase margin (deg) of the regulator's
    own loop, all at `vctrl`.

    The loop is opened at the feedback input's gate in a deck of its own: the gate is held at vring's DC
    level through an inductor and driven through a capacitor, so vring keeps its whole load.
    """
    free = [ring_current(corner, band, vring) for vring in LOAD_POINTS]
    load = [current for current, _, _ in free]
    body = _supplies(corner) + _codes(corner, en_bias=1, en_ldo=1)
    body += [f"vctrl vctrl 0 dc {vctrl} ac 1", "xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo",
             _ring_load(dict(zip(LOAD_POINTS, load)))]

    steps, names = [], []
    for index, value in enumerate(SWEEP):
        steps += [f"alter vctrl dc = {value:.6f}", "op"] + _echo(f"vring_{index}", "v(vring)")
        names.append(f"vring_{index}")
    steps += [f"alter vctrl dc = {vctrl}", "alter vctrl ac = 1", "ac dec 20 1e5 1e10",
              "let magnitude = mag(v(vring))", "wrdata regulator_ac.txt magnitude",
              "alter vctrl ac = 0", "alter vdd ac = 1", "ac lin 1 100e6 100e6"]
    steps += _echo("supply_gain", "mag(v(vring))")
    steps += ["alter vdd ac = 0", "alter vctrl ac = 1", "noise v(vring) vctrl dec 10 1e3 1e9", "setplot previous",
              "let density = onoise_spectrum^2", "wrdata regulator_noise.txt density"]
    run = _run(corner, "regulator", f"regulator with the ring's load, band {band}", body + _control(steps))
    values = _results(run, names + ["supply_gain"])

    gain, offset = extract.line(SWEEP, [values[name] for name in names])
    frequency, magnitude = _spectrum(run, "regulator_ac.txt", "magnitude")
    pole = extract.corner_frequency(frequency, magnitude)
    peaking = 20 * math.log10(np.max(magnitude) / magnitude[0])
    # the fit stops well below the regulator's own roll-off, which reaches into the band at ss
    noise_frequency, density = _spectrum(run, "regulator_noise.txt", "density")
    white, corner_hz = extract.white_flicker(noise_frequency, density, NOISE_BAND[0], min(NOISE_BAND[1], pole / 4))

    # loop opened at the feedback gate
    header, lines = mismatch.read([corner.netlist])["pll_ldo"]
    body = _supplies(corner) + _codes(corner, en_bias=1, en_ldo=1) + [opened_regulator(header, lines)]
    body += [f"vctrl vctrl 0 {vctrl}", "xldo vdd 0 en_ldo nbias pbias vctrl vring feedback pll_ldo_open",
             _ring_load(dict(zip(LOAD_POINTS, load))), "lhold vring feedback 1e9", "cdrive drive feedback 1",
             "vdrive drive 0 dc 0 ac 1"]
    steps = ["ac dec 40 1e5 1e10", "let returned = -v(vring) / v(feedback)",
             "let real_part = real(returned)", "let imaginary_part = imag(returned)",
             "wrdata regulator_loop.txt real_part imaginary_part"]
    opened = _run(corner, "regulator_loop", "regulator loop opened at the feedback gate", body + _control(steps))
    data = measure.read_wrdata(opened.folder / "regulator_loop.txt", ["real_part", "imaginary_part"], scale="frequency")
    unity, margin = extract.loop_margin(data["frequency"], data["real_part"], data["imaginary_part"])
    return {"gain": gain, "offset": offset, "pole": pole, "peaking_db": peaking,
            "psrr_db": 20 * math.log10(values["supply_gain"]), "noise_white": white, "noise_corner": corner_hz,
            "unity": unity, "phase_margin_deg": margin,
            "load": dict(zip(LOAD_POINTS, load)), "vring": [values[name] for name in names],
            "cpu": run.cpu_seconds + opened.cpu_seconds + sum(one.cpu_seconds for _, _, one in free),
            "run": run, "loop_run": opened}


# loop filter

FILTER_SWEEP = "dec 20 1e3 1e10"
HOLD_HENRY = 1e9


def loop_filter(corner, vctrl, load, code=1):
    """Impedance at vctrl in lock, and the R, C1 and C2 of the model's filter fitted to it.

    The filter has its preset buffer off, the pump is enabled at `code` with up and dn idle, and the
    regulator drives the ring's load as blocks.regulator draws it (load maps vring to current). vctrl
    sits at its DC level through HOLD_HENRY, and an AC current into vctrl gives the impedance. Returns
    the frequency (Hz), the impedance (ohm), r, c1 and c2 (ohm, F), the fit's largest relative error
    and the run.
    """
    body = _supplies(corner) + _codes(corner, en_bias=1, en_cp=1, en_ldo=1, preset=0, icp=code)
    body += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter",
             "xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl pll_cp", IPTAT,
             "xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo", _ring_load(load),
             f"vhold held 0 {vctrl:.6f}", f"lhold held vctrl {HOLD_HENRY:g}", "iprobe 0 vctrl dc 0 ac 1"]
    steps = ["op"] + _echo("vctrl", "v(vctrl)") + _echo("vring", "v(vring)")
    steps += [f"ac {FILTER_SWEEP}", "let resistance = real(v(vctrl))", "let reactance = imag(v(vctrl))",
              "wrdata filter_ac.txt resistance reactance"]
    run = _run(corner, "filter", "loop filter impedance at vctrl in lock", body + _control(steps))
    values = _results(run, ["vctrl", "vring"])
    if abs(values["vctrl"] - vctrl) > 1e-3:
        raise SimulationError(f"{run.name}: vctrl sat at {values['vctrl']:.4f} V, not {vctrl:.4f} V")

    data = measure.read_wrdata(run.folder / "filter_ac.txt", ["resistance", "reactance"], scale="frequency")
    frequency = data["frequency"]
    measured = data["resistance"] + 1j * data["reactance"]
    # the holding inductor is in parallel with the network, so its admittance is taken out exactly
    impedance = 1 / (1 / measured - 1 / (2j * math.pi * frequency * HOLD_HENRY))
    r, c1, c2, misfit = extract.filter_network(frequency, impedance)
    return {"frequency": frequency, "impedance": impedance, "r": r, "c1": c1, "c2": c2, "misfit": misfit,
            "vring": values["vring"], "run": run}


# divider

DIVIDER_STOP = 9.5e-9
DIVIDER_FROM = 4e-9


def divider_delay(corner, trim_n=8, trim_p=8, vring=0.42, f_out=6.4e9):
    """Delay from a clk_out rising edge to the div_clk edge at the PFD's input, through the CML
    divide-by-4, the CML-to-CMOS stage, the TSPC divide-by-4 and the kit buffer.

    The splitter is driven at tap level through the ring's stage resistance by a fundamental and a
    third harmonic, which start at their mean, so the splitter's coupling is charged from the start.
    div_clk carries 1 fF for the PFD's input, as in the loop bench's free runs, because the PFD's kit
    cells would cost several times the rest of the deck. Returns the mean chain delay (s), the mean delay of each
    step from div_clk back to clk_out, the run and its waves.
    """
    # tap-level drive, 0.09 to 0.91 of vring like the ring's own nodes
    shape = np.linspace(0, 2 * np.pi, 4001)
    peak = np.max(np.sin(shape) + np.sin(3 * shape) / 3)
    amplitude = 0.41 * vring / peak
    body = _supplies(corner) + _codes(corner, en_bias=1, trim_n=trim_n, trim_p=trim_p)
    body += [f"vfund drive_a 0 sin({vring / 2:.6f} {amplitude:.6f} {f_out:.6e})",
             f"vthird drive drive_a sin(0 {amplitude / 3:.6f} {3 * f_out:.6e})", "rtap drive tap {175*rscale}",
             "xsplitter vdd 0 tap clk_out clkb_out pll_splitter",
             "xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3"
             " vb_n vb_p div_bias",
             "xdiv vdd 0 clk_out clkb_out vb_n vb_p i ib q qb cml_div4",
             "xconvert vdd 0 i ib q qb nbias pbias div4 cml2cmos",
             "xtspc vdd 0 div4 div_tspc tspc_div4",
             "xdivbuf 0 vdd div_tspc div_clk BUFx2_ASAP7_75t_R",
             "cdivload div_clk 0 1f",
             "vphy vphy 0 {vdd}",
             "xloadp 0 vphy clk_out loadp INVx2_ASAP7_75t_R", "xloadn 0 vphy clkb_out loadn INVx2_ASAP7_75t_R",
             "cloadp clk_out 0 20f", "cloadn clkb_out 0 20f", "cnextp loadp 0 2f", "cnextn loadn 0 2f"]
    # uic from the static parts' operating point and the divider in one of its four states, because the
    # divider's loop of latches has no well-posed operating point
    middle = vring / 2
    lines = divider.static_body(trim_n, trim_p, middle, corner.vdd)
    _, static = start.operating_point(corner, "divider_static", "divider delay, static point", lines)
    held = divider.driven(trim_n, trim_p, corner.vdd, middle)
    _, stored = start.kicked_start(corner, "divider_static", lines, static, held)
    held |= {"drive": middle, "drive_a": middle}
    body.append(start.ic_line(divider.initial_state(static, held, corner.vdd, stored)))
    probes = ["v(clk_out)", "v(i)", "v(ib)", "v(div4)", "v(xtspc.half)", "v(div_tspc)", "v(div_clk)",
              "v(xtspc.xfirst.qb)", "v(xtspc.xsecond.qb)"]
    body += _control([f"tran 1p {DIVIDER_STOP:.6e} 0 1p uic", f"wrdata divider.txt {' '.join(probes)}"])
    run = _run(corner, "divider", f"divider delay, trim {trim_n}/{trim_p}", body, DIVIDER_STOP)
    waves = run.waves("divider.txt", probes)

    time, half = waves["time"], corner.vdd / 2

    def both(wave, level):
        return np.sort(np.concatenate([measure.edge_times(time, wave, level, rising) for rising in (True, False)]))

    output = measure.edge_times(time, waves["v(div_clk)"], half)
    output = output[output > DIVIDER_FROM]
    clock = measure.edge_times(time, waves["v(clk_out)"], half)
    if output.size < 2:
        raise SimulationError(f"divider: {output.size} div_clk edges after {DIVIDER_FROM * 1e9:g} ns")
    ratio = measure.frequency(clock[clock > DIVIDER_FROM]) / measure.frequency(output)
    if abs(ratio / 16 - 1) > 0.01:
        raise SimulationError(f"divider: div_clk runs at 1/{ratio:.3g} of clk_out, not 1/16")
    stages = [both(waves["v(div_tspc)"], half), both(waves["v(xtspc.half)"], half), both(waves["v(div4)"], half),
              both(waves["v(i)"] - waves["v(ib)"], 0.0), clock]
    steps = extract.chain_delay(output, stages)
    totals = steps.sum(axis=1)
    return {"delay": float(np.mean(totals)), "steps": steps.mean(axis=0), "spread": float(np.ptp(totals)), "run": run,
            "waves": waves}


# phase detector

PFD_GAP = 450e-12
# a uic start leaves the long pump devices' internal nodes at 0 V, and the pump's mirrors take some 8 ns to
# return, so the first edge waits for them
PFD_SETTLE = 8e-9
PFD_HIGH = 200e-12
# 2 ps moved the overlap and the windows by 0.3 ps and the flag offsets by 0.02 ps at tt, against the
# search's 13 ps brackets, in half the CPU time of 1 ps
PFD_STEP = 2e-12
PFD_FIRST = (20e-12, 60e-12, 180e-12)
PFD_SEARCH_RUNS = 1
PFD_SPLIT = 3
# near-coincident edges at the start of the first run, each after a clean cycle, where phase_bad must stay low
PFD_CLEAN = (0.0, 5e-12, -5e-12, 10e-12, -10e-12)


def _static_point(corner, vctrl):
    """Net voltages of the static blocks with vctrl held, from their .op."""
    body = ["vdd vdd 0 {vdd}", "iref vdd iref {10u/rscale}"]
    body += _codes(corner, en_bias=1, en_ldo=1, en_cp=1, preset=0, icp=1, band=8, trim_n=8, trim_p=8)
    body += start.static_deck(vctrl, 0.48 * vctrl)
    run = _run(corner, "pfd_static", "static blocks for the phase detector's start", body)
    path = run.folder / "static.txt"
    if not path.is_file():
        raise SimulationError(f"pfd_static wrote no operating point; see {run.log}")
    voltages = start.read_print_all(path.read_text())
    path.unlink()
    return voltages


def _pfd_run(corner, name, offsets, vctrl=0.42):
    """The PFD through the kit buffers of pll_core, loaded by the pump, with the feedback edge of cycle
    k late by offsets[k] (early when negative). The next cycle's earlier edge follows the later edge by
    PFD_GAP. Returns the run, its waves and the time at which each cycle starts."""
    edge = 20e-12
    begins, ref, div = [], [], []
    time = PFD_SETTLE
    for offset in offsets:
        begins.append(time - 50e-12)
        ref.append(time + max(0.0, -offset))
        div.append(time + max(0.0, offset))
        time += abs(offset) + PFD_GAP
    begins.append(time - 50e-12)

    def pulses(rises):
        points = ["0 0"]
        for rise in rises:
            points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {corner.vdd:.6g}",
                       f"{rise + PFD_HIGH:.6e} {corner.vdd:.6g}", f"{rise + PFD_HIGH + edge:.6e} 0"]
        return " ".join(points)

    stop = time
    held = {"vdd": corner.vdd, "en_bias": corner.vdd, "en_cp": corner.vdd, "icp0": corner.vdd, "icp1": 0.0,
            "up": 0.0, "dn": 0.0, "upb": corner.vdd, "dnb": corner.vdd}
    stored = start.initial_conditions(_static_point(corner, vctrl), "", {"xbias", "xcp"})
    body = _supplies(corner) + _codes(corner, en_bias=1, en_cp=1, icp=1)
    body += [f"vref refsource 0 pwl({pulses(ref)})", "rref refsource ref_in 100",
             f"vdiv divsource 0 pwl({pulses(div)})", "rdiv divsource div_in 100",
             "xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R", "xdivbuf 0 vdd div_in div BUFx2_ASAP7_75t_R",
             "xpfd vdd 0 ref div up upb dn dnb phase_bad pll_pfd",
             "xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl pll_cp", IPTAT,
             f"vhold vctrl 0 {vctrl}"]
    # phase_bad carries only its own wire, as in the whole core, because a heavier load hides a short pulse
    # the .op of this deck found no solution at ff, so it starts with uic from the static blocks' point
    # and the PFD at rest
    body.append(".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in held.items()) + " " + stored)
    probes = ["v(ref)", "v(div)", "v(up)", "v(dn)", "v(phase_bad)", "v(xpfd.ref_y)", "v(xpfd.q_up)", "v(xpfd.up_n)",
              "i(vhold)"]
    body += _control([f"tran {PFD_STEP:.3e} {stop:.6e} 0 {PFD_STEP:.3e} uic", f"wrdata {name}.txt {' '.join(probes)}"])
    run = _run(corner, name, "phase detector window", body, stop)
    return run, run.waves(f"{name}.txt", probes), np.array(begins)


def _pfd_cycles(corner, waves, begins):
    """Per cycle: the offset at the PFD's inputs, how long the later of up and dn stays high after the
    earlier input edge, and phase_bad just before the next cycle."""
    time, half = waves["time"], corner.vdd / 2
    ref = measure.edge_times(time, waves["v(ref)"], half)
    div = measure.edge_times(time, waves["v(div)"], half)
    falls = np.sort(np.concatenate([measure.edge_times(time, waves[name], half, False) for name in ("v(up)", "v(dn)")]))
    offsets, durations, flags = [], [], []
    for index, (begin, end) in enumerate(zip(begins[:-1], begins[1:])):
        pick = [edges[(edges > begin) & (edges < end)] for edges in (ref, div)]
        if any(edges.size != 1 for edges in pick):
            raise SimulationError(f"phase detector: cycle {index} does not hold one ref and one div edge")
        earlier = min(pick[0][0], pick[1][0])
        ends = falls[(falls > earlier) & (falls < end)]
        if ends.size == 0:
            raise SimulationError(f"phase detector: up and dn did not fall in cycle {index}")
        offsets.append(pick[1][0] - pick[0][0])
        durations.append(ends.max() - earlier)
        flags.append(np.interp(end - 10e-12, time, waves["v(phase_bad)"]) > half)
    return np.array(offsets), np.array(durations), np.array(flags)


def flag_window(overlap, offset_late, offset_early):
    """The window that the edge model compares, from the offsets that set phase_bad on the transistors.

    The model clears up and dn one overlap after the later edge and flags the cycle when that comes a window
    after the earlier edge, so its window is the mean offset that sets phase_bad plus the overlap.
    """
    values = [float(value) for value in (overlap, offset_late, offset_early)]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"overlap and offsets must be positive and finite, got {values}")
    return values[0] + 0.5 * (values[1] + values[2])


def phase_detector(corner):
    """Overlap of up and dn in lock, and the phase_bad window, from the PFD's ports alone.

    Every run starts with one cycle of coincident edges, which gives the overlap, and then tests one
    offset between the edges at the PFD's inputs in each further cycle, for both signs. The first run
    brackets the offset that sets phase_bad, and each later run splits the bracket in PFD_SPLIT. The window
    is how long the later of up and dn stays high after the earlier edge at that offset, as the model
    compares it. A cycle lasts its offset and PFD_GAP rather than a reference period, because the kit
    cells of the PFD cost about 20 s of CPU for each simulated ns. The first run also holds the cycles
    of PFD_CLEAN, over which the highest level of phase_bad is taken, because a short pulse there can
    still meet the logic's sampling edge. Returns the overlap (s), the window for each sign and their
    mean (s), the offsets that set phase_bad (s), the width of the last brackets (s), the level of
    phase_bad in the clean cycles (V), the runs, and the first run's waves, cycle starts and offsets.
    """
    tested = {1: [], -1: []}
    overlaps, runs, first, cycles = [], [], None, None
    probes = {sign: list(PFD_FIRST) for sign in (1, -1)}
    brackets, bad_level = {}, None
    for search in range(PFD_SEARCH_RUNS + 1):
        clean = list(PFD_CLEAN) if search == 0 else []
        offsets = [0.0] + clean + [sign * value for sign in (1, -1) for value in probes[sign]]
        run, waves, begins = _pfd_run(corner, f"pfd_{search}", offsets)
        runs.append(run)
        first = first or waves
        measured, durations, flags = _pfd_cycles(corner, waves, begins)
        cycles = cycles or {"begins": begins, "offsets": measured}
        if flags[0]:
            raise SimulationError(f"{run.name}: phase_bad set with the edges together")
        if clean:
            spans = list(zip(begins[1:len(clean) + 1], begins[2:len(clean) + 2]))
            bad_level = extract.peak_level(waves["time"], waves["v(phase_bad)"], spans)
        widths = extract.overlaps(waves["time"], waves["v(up)"], waves["v(dn)"], corner.vdd / 2)
        if widths.size == 0 or widths[0] > PFD_GAP:
            raise SimulationError(f"{run.name}: up and dn did not overlap in the cycle of coincident edges")
        overlaps.append(float(widths[0]))
        for sign in (1, -1):
            tested[sign].append((abs(measured[0]), durations[0], False))
        for index, value in enumerate(offsets[1:], start=1):
            if value == 0.0:
                continue
            sign = 1 if value > 0 else -1
            tested[sign].append((sign * measured[index], durations[index], bool(flags[index])))
        for sign in (1, -1):
            values = np.array(tested[sign])
            brackets[sign] = extract.threshold(values[:, 0], values[:, 2])
            low, high = brackets[sign]
            probes[sign] = [low + (high - low) * step / PFD_SPLIT for step in range(1, PFD_SPLIT)]

    windows, thresholds = {}, {}
    for sign in (1, -1):
        values = np.array(sorted(tested[sign]))
        thresholds[sign] = 0.5 * sum(brackets[sign])
        windows[sign] = float(np.interp(thresholds[sign], values[:, 0], values[:, 1]))
    overlap = float(np.mean(overlaps))
    return {"overlap": overlap, "window_late": windows[1], "window_early": windows[-1],
            "window": 0.5 * (windows[1] + windows[-1]), "offset_late": thresholds[1], "offset_early": thresholds[-1],
            "flag_window": flag_window(overlap, thresholds[1], thresholds[-1]),
            "resolution": max(high - low for low, high in brackets.values()), "bad_level": bad_level, "runs": runs,
            "waves": first, "cycles": cycles}


# edge jitter

# an edge of 10 to 100 ps sees the noise well above the flicker corners of a few MHz
EDGE_NOISE = "dec 5 1e9 1e10"


def _hold(name, node, value):
    # through 10 ohm, because a device with both ends on ideal sources makes the kit's model singular
    return [f"v{name} {name}_held 0 {value}", f"r{name} {name}_held {node} 10"]


def _edge_nodes(corner, common_mode, drive):
    """Per switching node: the lines that set the state in which it is charged or discharged toward its
    threshold, the node and the level it is held at."""
    half = corner.vdd / 2

    def quiet(instance):
        # reset held off, the phase_bad flop's two latches held clear, and the nodes that float in a static
        # PFD held, so that its .op converges
        lines = _hold(f"{instance}_rst", f"{instance}.rst", 0) + _hold(f"{instance}_bad", f"{instance}.bad_sn", "{vdd}")
        lines += _hold(f"{instance}_bm", f"{instance}.bad_m", 0)
        return lines if instance == "xpa" else lines + _hold(f"{instance}_qd", f"{instance}.q_dn", 0)

    return {
        # output driver with its input low
        "splitter": (["xsplit vdd 0 cm sclk sclkb pll_splitter"] + _hold("split", "xsplit.pass", 0), "sclk", half),
        # latch in track with its clocks at their bias and its inputs apart
        "latch": ([f"vld ld 0 {common_mode + drive:.6f}", f"vldb ldb 0 {common_mode - drive:.6f}",
                   "xlatch vdd 0 ld ldb vb_n vb_p lq lqb cml_latch"], "lq", common_mode),
        "converter": (["xconv vdd 0 cm cm cm cm nbias pbias cout cml2cmos"] + _hold("conv", "xconv.z", 0), "cout", half),
        # tspc stage: output inverter with its precharged node low, and that node with clock and b high
        "tspc_output": (["xto vdd 0 vdd tout tspc_div2"] + _hold("to", "xto.qb", 0), "tout", half),
        "tspc_node": (["xtn vdd 0 vdd tnout tspc_div2"] + _hold("tn", "xtn.b", "{vdd}"), "xtn.qb", half),
        "buffer": (["xbuf 0 vdd vdd bufout BUFx2_ASAP7_75t_R"], "bufout", half),
        # up path's flop against its keeper with the dn path's inverter, then the mask gate with the dn driver
        "pfd_flop": (["xpa vdd 0 vdd low paup paupb padn padnb pabad pll_pfd"] + quiet("xpa")
                     + _hold("pa_x", "xpa.ref_x", "{vdd}") + _hold("pa_q", "xpa.q_up", 0)
                     + _hold("pa_y", "xpa.div_y", 0), "xpa.ref_y", half),
        "pfd_inverter": ([], "xpa.q_dn", half),
        "pfd_mask": (["xpb vdd 0 low low pbup pbupb pbdn pbdnb pbbad pll_pfd"] + quiet("xpb")
                     + _hold("pb_q", "xpb.q_up", "{vdd}") + _hold("pb_n", "xpb.dn_n", 0), "xpb.up_n", half),
        "pfd_output": ([], "pbdn", half),
    }


# the PFDs' operating points cost most, so each PFD instance has a deck of its own
EDGE_DECKS = {"divider": ("splitter", "latch", "converter", "tspc_output", "tspc_node", "buffer"),
              "pfd_flop": ("pfd_flop", "pfd_inverter"), "pfd_mask": ("pfd_mask", "pfd_output")}


def edge_noise(corner, trim_n=8, trim_p=8, common_mode=0.5, drive=0.15):
    """Current into each switching node of the divider path, the PFD and the buffers, and its white
    noise, with the node held at its threshold in the state that charges it there.

    The CML latch's inputs are common_mode +- drive. Returns per node the current (A) and the white
    current noise (A^2/Hz, one-sided), and the runs.
    """
    body = _supplies(corner) + _codes(corner, en_bias=1, en_cp=1, icp=1, trim_n=trim_n, trim_p=trim_p)
    body += ["vnoise noise 0 dc 0 ac 1", "rnoise noise 0 1k", "vlow low 0 0", f"vcm cm 0 {common_mode:.6f}",
             "xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3"
             " vb_n vb_p div_bias"]
    nodes = _edge_nodes(corner, common_mode, drive)
    result, runs = {}, []
    for deck, names in EDGE_DECKS.items():
        lines, steps = list(body), ["op"]
        for name in names:
            extra, node, level = nodes[name]
            lines += extra + [f"vhold_{name} {node} 0 dc {level:.6f}", f"hsense_{name} sense_{name} 0 vhold_{name} 1"]
            steps += _echo(f"{name}_current", f"i(vhold_{name})")
        for name in names:
            steps += [f"noise v(sense_{name}) vnoise {EDGE_NOISE}", "setplot previous",
                      "let density = onoise_spectrum^2", f"wrdata edge_{name}.txt density"]
        run = _run(corner, f"edge_{deck}", f"switching nodes at their thresholds: {deck}", lines + _control(steps))
        runs.append(run)
        values = _results(run, [f"{name}_current" for name in names])
        for name in names:
            frequency, density = _spectrum(run, f"edge_{name}.txt", "density")
            result[name] = {"current": values[f"{name}_current"], "noise": jitter.band_level(frequency, density)}
    return {"nodes": result, "runs": runs}


# each switching node on the path of a rising div_clk edge, and how many of the two compared edges it times
EDGE_COUNTS = {"splitter": 1, "latch": 1, "converter": 1, "tspc_first_node": 1, "tspc_first": 1,
               "tspc_second_node": 1, "tspc_second": 1, "buffer": 2, "pfd_flop": 2, "pfd_inverter": 2,
               "pfd_mask": 2, "pfd_output": 2}


def edge_jitter(corner, delay, detector, trim_n=8, trim_p=8):
    """rms jitter of the reference and div_clk edges as the PFD compares them.

    Each switching node is charged toward its threshold by a current with white noise, which .noise
    gives with the node held there, over the time that its slew in the divider and PFD runs takes to
    cover the swing. The buffers and the PFD's up and dn paths are matched, so the reference path's
    nodes are measured on their twins and counted twice. Returns the jitter per node (s), the slews,
    the total at the PFD (s) and the runs.
    """
    half = corner.vdd / 2
    divider, pfd = delay["waves"], detector["waves"]
    time = divider["time"]
    late = time > DIVIDER_FROM
    i, ib = divider["v(i)"], divider["v(ib)"]
    differential = i - ib
    crossings = np.concatenate([measure.edge_times(time, differential, 0.0, rising) for rising in (True, False)])
    if crossings.size == 0:
        raise SimulationError("edge jitter: i and ib never cross in the divider run")
    common_mode = float(np.mean(np.interp(crossings, time, 0.5 * (i + ib))))
    drive = 0.25 * float(np.ptp(differential[late]))

    def rising(wave):
        return jitter.slew(time, wave, half)

    def falling(wave):
        return jitter.slew(time, wave, half, rising=False)

    # the latch's node moves at half the differential slew
    latch = 0.25 * (jitter.slew(time, differential, 0.0) + jitter.slew(time, differential, 0.0, rising=False))
    edges = {
        "splitter": ("splitter", rising(divider["v(clk_out)"]), half),
        "latch": ("latch", latch, float(np.max(i[late])) - common_mode),
        "converter": ("converter", rising(divider["v(div4)"]), half),
        "tspc_first_node": ("tspc_node", falling(divider["v(xtspc.xfirst.qb)"]), corner.vdd - half),
        "tspc_first": ("tspc_output", rising(divider["v(xtspc.half)"]), half),
        "tspc_second_node": ("tspc_node", falling(divider["v(xtspc.xsecond.qb)"]), corner.vdd - half),
        "tspc_second": ("tspc_output", rising(divider["v(div_tspc)"]), half),
        "buffer": ("buffer", jitter.slew(pfd["time"], pfd["v(ref)"], half), half),
        "pfd_flop": ("pfd_flop", jitter.slew(pfd["time"], pfd["v(xpfd.ref_y)"], half, rising=False), half),
        "pfd_inverter": ("pfd_inverter", jitter.slew(pfd["time"], pfd["v(xpfd.q_up)"], half), half),
        "pfd_mask": ("pfd_mask", jitter.slew(pfd["time"], pfd["v(xpfd.up_n)"], half, rising=False), half),
        "pfd_output": ("pfd_output", jitter.slew(pfd["time"], pfd["v(up)"], half), half),
    }
    noise = edge_noise(corner, trim_n, trim_p, common_mode, drive)
    stages = {}
    for name, (node, slope, swing) in edges.items():
        measured = noise["nodes"][node]
        stages[name] = jitter.discharge_jitter(measured["noise"], measured["current"], slope, swing)
    total = jitter.path_jitter({name: (stages[name], count) for name, count in EDGE_COUNTS.items()})
    return {"stages": stages, "slews": {name: value[1] for name, value in edges.items()}, "total": total,
            "common_mode": common_mode, "runs": noise["runs"]}


# supply paths

# the loop bench's package path, from the board's ideal source to the die's vdd
PACKAGE_R = 0.1
PACKAGE_L = 100e-12
SUPPLY_SWEEP = (1e6, 100e6, 20)
SUPPLY_NODES = {"die": "vdd", "vring": "vring", "vband": "xring.vband"}


def supply_paths(corner, band, vctrl, vring, load, code=1):
    """Small-signal transfer from the board's side of the package to the die's vdd, to vring and to the band
    gates' supply vband, over SUPPLY_SWEEP (start, stop in Hz and points a decade).

    The die holds the decoupling bank, bias, pump, filter and regulator with the ring's load as
    blocks.regulator draws it, so vctrl floats on the filter as in lock and what the supply couples into it
    reaches vring. The ring itself runs on an ideal supply at `vring` and serves only vband's path. Returns the
    frequency (Hz), the complex transfers by name of SUPPLY_NODES, and the run.
    """
    start, stop, points = SUPPLY_SWEEP
    body = [f"vboard board 0 dc {{vdd}} ac 1", f"rpackage board package {PACKAGE_R}",
            f"lpackage package vdd {PACKAGE_L:.6e}", "xdecap vdd 0 pll_decap",
            "iref vdd iref {10u/rscale}", "xbias vdd 0 iref en_bias nbias pbias vmid pll_bias"]
    body += _codes(corner, en_bias=1, en_cp=1, en_ldo=1, preset=0, icp=code, band=band)
    body += ["vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter",
             "xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl pll_cp", IPTAT,
             "xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo", _ring_load(load),
             f"vhold held 0 {vctrl:.6f}", f"lhold held vctrl {HOLD_HENRY:g}",
             f"vring_own ring_supply 0 {vring:.6g}", "xring vdd 0 ring_supply band0 band1 band2 band3 tap pll_ring"]
    steps = ["op"] + _echo("vctrl", "v(vctrl)") + [f"ac dec {points} {start:g} {stop:g}"]
    names = []
    for name, node in SUPPLY_NODES.items():
        steps += [f"let {name}_real = real(v({node}))", f"let {name}_imaginary = imag(v({node}))"]
        names += [f"{name}_real", f"{name}_imaginary"]
    steps.append(f"wrdata supply_ac.txt {' '.join(names)}")
    run = _run(corner, "supply", f"supply paths from the board, band {band}", body + _control(steps))
    values = _results(run, ["vctrl"])
    if abs(values["vctrl"] - vctrl) > 1e-3:
        raise SimulationError(f"{run.name}: vctrl sat at {values['vctrl']:.4f} V, not {vctrl:.4f} V")
    data = measure.read_wrdata(run.folder / "supply_ac.txt", names, scale="frequency")
    frequency = data["frequency"]
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise SimulationError(f"{run.name}: the sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz")
    paths = {name: data[f"{name}_real"] + 1j * data[f"{name}_imaginary"] for name in SUPPLY_NODES}
    return {"frequency": frequency, **paths, "run": run}


SUPPLY_OFFSET = 10e-3
SUPPLY_STOP = 3e-9
SUPPLY_FROM = 1e-9
SUPPLY_STEP = 1e-12
# which of vband and the splitter's supply sit `offset` above vdd in each run
SUPPLY_STATES = {"nominal": (0, 0), "band": (1, 0), "splitter": (0, 1)}


def supply_run_figures(waves, vring, supply, settle):
    """Frequency of ring2's rising edges after settle, and the mean delay from each rising tap edge at vring/2
    to the next falling clk_out edge at supply/2."""
    time = waves["time"]
    ring = measure.edge_times(time, waves["v(xring.ring2)"], vring / 2)
    ring = ring[ring > settle]
    tap = measure.edge_times(time, waves["v(tap)"], vring / 2)
    tap = tap[tap > settle]
    clock = measure.edge_times(time, waves["v(clk_out)"], supply / 2, rising=False)
    if ring.size < 5 or tap.size < 5:
        raise SimulationError(f"the ring crossed vring/2 {min(ring.size, tap.size)} times after {settle * 1e9:g} ns")
    period = float(np.mean(np.diff(ring)))
    later = np.searchsorted(clock, tap)
    paired = later < clock.size
    if np.count_nonzero(paired) < 4:
        raise SimulationError(f"clk_out fell after {np.count_nonzero(paired)} of {tap.size} tap edges")
    delays = clock[later[paired]] - tap[paired]
    if np.any(delays > period):
        raise SimulationError(f"clk_out fell {np.max(delays) * 1e12:.1f} ps after a tap edge, beyond a period")
    return {"f": float(measure.frequency(ring)), "delay": float(np.mean(delays)), "edges": int(delays.size)}


def supply_sensitivity(corner, band, vring, offset=SUPPLY_OFFSET, stop=SUPPLY_STOP, settle=SUPPLY_FROM):
    """Static sensitivity of the ring's frequency to the band gates' supply, and of its frequency and the
    splitter's delay to the splitter's supply, from free runs on an ideal vring.

    One deck runs three times: as built, with xring.vband forced `offset` above vdd, and with the splitter's
    supply `offset` above vdd. The frequency is that of ring2's rising edges after `settle`, which is the output
    frequency, and the delay is the mean from each rising tap edge at vring/2 to the next falling clk_out edge
    at the splitter's own mid-supply. Returns the frequency's sensitivity to vband and to the splitter's supply
    (Hz/V), the delay's sensitivity to the splitter's supply (s/V), the figures of each run and the run.
    """
    vdd = corner.vdd
    body = ["vdd vdd 0 {vdd}", f"vforce xring.vband 0 {vdd:.6g}", f"vsplit split_supply 0 {vdd:.6g}",
            f"vring vring 0 {vring:.6g}"] + _codes(corner, band=band)
    body += ["xring vdd 0 vring band0 band1 band2 band3 tap pll_ring",
             "xsplitter split_supply 0 tap clk_out clkb_out pll_splitter",
             "cload_clk clk_out 0 20f", "cload_clkb clkb_out 0 20f",
             f".ic v(tap)={0.48 * vring:.6f} v(xring.ring2)=0 v(xring.ring3)={vring:.6f}"]
    probes = ["v(tap)", "v(xring.ring2)", "v(clk_out)"]
    steps = []
    for name, (band_moved, splitter_moved) in SUPPLY_STATES.items():
        steps += [f"alter vforce dc = {vdd + band_moved * offset:.6g}",
                  f"alter vsplit dc = {vdd + splitter_moved * offset:.6g}",
                  f"tran {SUPPLY_STEP:.3e} {stop:.6e} 0 {SUPPLY_STEP:.3e}", f"wrdata supply_{name}.txt {' '.join(probes)}"]
    run = _run(corner, f"supply_{band}", f"ring and splitter off their supplies, band {band}", body + _control(steps),
               stop)
    figures = {name: supply_run_figures(run.waves(f"supply_{name}.txt", probes), vring, vdd + moved * offset, settle)
               for name, (_, moved) in SUPPLY_STATES.items()}
    nominal = figures["nominal"]
    return {"band_hz_per_v": (figures["band"]["f"] - nominal["f"]) / offset,
            "splitter_hz_per_v": (figures["splitter"]["f"] - nominal["f"]) / offset,
            "splitter_s_per_v": (figures["splitter"]["delay"] - nominal["delay"]) / offset,
            "states": figures, "run": run}
