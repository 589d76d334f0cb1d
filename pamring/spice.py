"""ngspice runs for the project's own benches."""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["spice/cml_div4.sp", "spice/tspc_div4.sp", "spice/pll_core.sp"]

# the pump's second reference, 10 uA at 25 C in proportion to absolute temperature over the filter's resistor
# kind, as the integrator supplies it. Every deck states ptat for its own temperature. A B source on temper
# failed gmin and source stepping in the operating points of two mismatch seeds, where this source converged.
IPTAT = "iiptat vdd iptat {10u/rscale*ptat}"
T_NOMINAL = 298.15

# lines of an ngspice log that make a run worthless
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|could not find")


class SimulationError(RuntimeError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)


def spice_number(text):
    """A value written as SPICE writes it (2f, 0.3e-15, 1.5meg); anything else is refused."""
    match = NUMBER.fullmatch(str(text).strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


class Corner:
    """The conditions that the sign-off tool hands to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.rscale = float(environ["SIGNOFF_RSCALE"])
            self.cscale = float(environ["SIGNOFF_CSCALE"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.divider_load = spice_number(environ.get("SIGNOFF_CDIVCLK", "0"))
        except (KeyError, ValueError) as error:
            raise SimulationError(f"the bench needs the sign-off tool's conditions ({error})") from None
        if self.divider_load < 0:
            raise SimulationError(f"cdivclk must not be negative, got {self.divider_load:g} F")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def deck(self, title, body):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 f".param ptat={(self.temp + 273.15) / T_NOMINAL:.8f}", f".param cdivclk={self.divider_load:.6e}"]
        lines += [f'.include "{ROOT / parent}"' for parent in PARENTS]
        return "\n".join(lines + [body, ".end", ""])


class Run:
    """One ngspice batch run in the corner's folder. Its waves are read back from wrdata files."""

    def __init__(self, folder, name, text, stop, minutes=40):
        # minutes None runs to the end, for a bench whose length is set by its cycle count alone
        self.folder, self.name, self.stop = Path(folder), name, stop
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        try:
            done = subprocess.run(["ngspice", "-b", self.deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=None if minutes is None else minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} ran past {minutes} minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        self.wall_seconds = time.monotonic() - start
        text = done.stdout + done.stderr
        self.log.write_text(text)
        if done.returncode != 0 or (bad := FATAL.search(text)):
            reason = bad.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({reason}); see {self.log}")

    def waves(self, file, names):
        return read_waves(self, file, names)


def read_waves(run, file, names):
    """A run's wrdata file, which must exist and reach the run's stop time."""
    path = run.folder / file
    if not path.is_file():
        raise SimulationError(f"{run.name} wrote no {file}; see {run.log}")
    waves = measure.read_wrdata(path, names)
    # ngspice can stop early and still exit 0
    if waves["time"][-1] < run.stop * (1 - 1e-6):
        raise SimulationError(f"{run.name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {run.stop * 1e9:.3f} ns")
    return waves


class PausedRun:
    """One ngspice transient in pipe mode, paused at times that the bench chooses as it reads the waves so far.

    The deck holds no control block. The run starts with `tran` at the first pause and resumes at each later
    one, so its waves are those of one uninterrupted run.
    """

    def __init__(self, folder, name, text, tran, saved):
        self.folder, self.name, self.tran = Path(folder), name, tran
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.deck.write_text(text)
        self.stop, self.pauses, self.output = 0.0, 0, []
        self.cpu_seconds = None
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command(["set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {' '.join(saved)}"])

    def command(self, lines):
        """Send lines and wait for ngspice to finish them; a fatal line or an early end fails the run."""
        marker = f"paused_run_mark_{len(self.output)}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise SimulationError(f"{self.name}: ngspice ended before {lines[0]!r}; see {self.log}") from None
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.output.append("".join(text))
                self.close()
                raise SimulationError(f"{self.name}: ngspice ended before {lines[0]!r}; see {self.log}")
            if line.strip() == marker:
                break
            text.append(line)
        self.output.append("".join(text))
        if bad := FATAL.search(self.output[-1]):
            self.close()
            raise SimulationError(f"{self.name}: ngspice failed ({bad.group(0).strip()}); see {self.log}")

    def run_to(self, stop, file, names):
        """Run on to `stop` (s) and write the named waves so far to file."""
        if stop <= self.stop:
            raise ValueError(f"{self.name}: a pause at {stop!r} s is not after the last one at {self.stop!r} s")
        lines = ["delete all"] if self.pauses else []
        lines += [f"stop when time > {stop:.9e}", "resume" if self.pauses else self.tran]
        self.command(lines)
        self.stop, self.pauses = stop, self.pauses + 1
        return self.write(file, names)

    def write(self, file, names):
        """The named waves up to the last pause, written to file and read back."""
        path = self.folder / file
        path.unlink(missing_ok=True)
        self.command([f"wrdata {file} {' '.join(names)}"])
        return read_waves(self, file, names)

    def close(self):
        """End ngspice, keep its log and count its CPU time."""
        if self.cpu_seconds is not None:
            return
        try:
            rest, _ = self.process.communicate("quit\n")
        except (BrokenPipeError, ValueError):
            rest, _ = self.process.communicate()
        self.output.append(rest or "")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds = after.ru_utime - self.before.ru_utime + after.ru_stime - self.before.ru_stime
        self.log.write_text("".join(self.output))
