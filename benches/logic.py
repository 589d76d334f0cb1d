import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"


class BenchError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no RTL under rtl/")
    return files


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cocotb_cases(folder, test_module="test_pll_ctrl", test_filter=None, env=None):
    """Runs the cocotb cases of a test module and returns (failed checks, checks, tests)."""
    from cocotb_tools.runner import get_results, get_runner

    build = folder / "sim_build"
    checks = folder / "checks.jsonl"
    results = folder / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="pll_ctrl", build_dir=build, timescale=("1ps", "1ps"),
                 always=True, log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    for folder_on_path in (str(TESTS), str(ROOT)):
        if folder_on_path not in sys.path:
            sys.path.insert(0, folder_on_path)
    runner.test(test_module=test_module, hdl_toplevel="pll_ctrl", build_dir=build, test_dir=folder,
                test_filter=test_filter, results_xml=str(results), log_file=folder / "test.log",
                extra_env={"PLL_LOGIC_CHECKS": str(checks), **(env or {})})

    if not results.exists():
        raise BenchError("cocotb wrote no results")
    tests, failed_tests = get_results(results)
    if tests == 0:
        raise BenchError("no cocotb case ran")
    rows = [json.loads(line) for line in checks.read_text().splitlines()] if checks.exists() else []
    failed = [row for row in rows if not row["passed"]]
    cases = {row["case"] for row in rows}
    # a case that stopped before it could fail a check is still a failed check
    crashed = max(failed_tests - len({row["case"] for row in failed}), 0)
    if len(cases) < tests:
        crashed = max(crashed, tests - len(cases))
    for row in failed:
        print(f"failed: {row['case']}: {row['check']} {row['detail']}", file=sys.stderr)
    return len(failed) + crashed, len(rows), tests


def reset_test(folder):
    """Compiles and runs the Icarus reset test and returns the unknown output bits it counted."""
    image = folder / "reset_test.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources()),
                                  str(TESTS / "reset_test.sv")], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"reset test does not compile: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    samples = re.search(r"^reset_samples = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or "reset test complete" not in run.stdout or not found:
        raise BenchError(f"reset test did not finish (exit {run.returncode})")
    if not samples or int(samples.group(1)) == 0:
        raise BenchError("reset test sampled no outputs")
    return int(found.group(1))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} is missing", file=sys.stderr)
            return 1
    folder = work_folder()
    try:
        unknowns = reset_test(folder)
        failures, checks, tests = cocotb_cases(folder)
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cases = {tests}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
