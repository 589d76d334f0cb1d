import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from pamring import flow

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STA = ROOT / "flow" / "sta.tcl"
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
SETTINGS = ("RESULTS_DIR", "LOG_DIR", "SET_RC_TCL", *LIBRARIES.values())


class BenchError(Exception):
    pass


def make(work, targets, log=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise BenchError("FLOW_HOME does not hold the OpenROAD flow")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *targets]
    if log is None:
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    with open(log, "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True, cwd=ROOT)


def settings(work):
    run = make(work, ["-s", *(f"print-{name}" for name in SETTINGS)])
    if run.returncode != 0:
        raise BenchError(f"the flow's settings cannot be read: {run.stderr.strip()}")
    found = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS:
            found[name] = value.strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise BenchError(f"the flow sets no {', '.join(missing)}")
    return found


def floorplan(work, log):
    """Runs the stock flow on pll_ctrl up to its floorplan, and returns its settings and utilization."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    found = settings(work)
    run = make(work, [str(Path(found["RESULTS_DIR"]) / "2_1_floorplan.odb")], log)
    if run.returncode != 0:
        raise BenchError(f"the floorplan stopped (exit {run.returncode}), see {log}")
    return found, flow.utilization_pct((Path(found["LOG_DIR"]) / "2_1_floorplan.log").read_text())


def finish(work, found, log):
    """Runs the rest of the stock flow up to its final report."""
    results, logs = Path(found["RESULTS_DIR"]), Path(found["LOG_DIR"])
    run = make(work, [str(logs / "6_report.log"), str(results / "6_final.sdc")], log)
    if run.returncode != 0:
        raise BenchError(f"the flow stopped (exit {run.returncode}), see {log}")


def library_timing(found, corner, folder):
    results = Path(found["RESULTS_DIR"])
    report = folder / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = {**os.environ,
           "FLOW_STA_LIBS": found[LIBRARIES[corner]],
           "FLOW_STA_ODB": str(results / "6_final.odb"),
           "FLOW_STA_SDC": str(results / "6_final.sdc"),
           "FLOW_STA_SPEF": str(results / "6_final.spef"),
           "FLOW_STA_RC": found["SET_RC_TCL"],
           "FLOW_STA_REPORT": str(report)}
    with open(folder / f"sta_{corner}.log", "w") as out:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(STA)],
                             stdout=out, stderr=subprocess.STDOUT, env=env, cwd=folder)
    if run.returncode != 0:
        raise BenchError(f"timing at the {corner} library failed (exit {run.returncode})")
    if not report.exists():
        raise BenchError(f"timing at the {corner} library wrote no report")
    return flow.timing(report.read_text())


def measure(folder):
    work = folder / "orfs"
    found, utilization = floorplan(work, folder / "floorplan.log")
    figures = {"core_utilization_pct": utilization}
    # placement refuses a core that cannot hold its cells, so the bench stops with that figure alone
    if utilization > 100:
        return figures
    finish(work, found, folder / "flow.log")
    route_metrics = Path(found["LOG_DIR"]) / "5_2_route.json"
    if not route_metrics.exists():
        raise BenchError("the router wrote no metrics")
    figures["route_violations"] = flow.route_violations(route_metrics.read_text())
    for corner in LIBRARIES:
        timing = library_timing(found, corner, folder)
        figures[f"setup_slack_{corner}_ns"] = timing["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold_slack_ns"]
        figures[f"power_{corner}_mw"] = timing["power_w"] * 1e3
        figures["core_area_um2"] = timing["core_area_um2"]
    figures["power_mw"] = max(figures["power_slow_mw"], figures["power_fast_mw"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the stock OpenROAD flow on pll_ctrl, and its figures")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow/run)")
    args = parser.parse_args(argv)
    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "run"))).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = measure(folder)
    except (BenchError, ValueError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
