import json
import os
import sys
from pathlib import Path

from benches.logic import BenchError, cocotb_cases, work_folder


def main(argv):
    if len(argv) > 1:
        parameters = Path(argv[1])
    elif os.environ.get("PLL_MODEL_PARAMS"):
        parameters = Path(os.environ["PLL_MODEL_PARAMS"])
    else:
        print("usage: python -m benches.lock_run PARAMETERS.json", file=sys.stderr)
        return 2
    if not parameters.is_file():
        print(f"lock run: no parameter file {parameters}", file=sys.stderr)
        return 1

    folder = work_folder() / "lock_run"
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / "figures.jsonl"
    figures_file.unlink(missing_ok=True)
    try:
        failures, checks, tests = cocotb_cases(folder, test_module="lock_cases",
                                               env={"PLL_MODEL_PARAMS": str(parameters.resolve()),
                                                    "PLL_LOCK_FIGURES": str(figures_file)})
        rows = [json.loads(line) for line in figures_file.read_text().splitlines()] if figures_file.exists() else []
        figures = {row["name"]: row["value"] for row in rows}
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {'none' if value is None else value}")
    times = [value for name, value in figures.items() if name.startswith("lock_time_ns_")]
    if len(times) < 4 or None in times:
        failures += 1
        print("lock run: a lock case gave no lock time", file=sys.stderr)
    else:
        print(f"lock_time_ns = {max(times):.1f}")
    print(f"lock_cases = {tests}")
    print(f"lock_checks = {checks}")
    print(f"lock_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
