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
    result = folder / "lock_time_ns.txt"
    result.unlink(missing_ok=True)
    try:
        failures, _, _ = cocotb_cases(folder, test_filter=r"\.lock/",
                                      env={"PLL_MODEL_PARAMS": str(parameters.resolve()),
                                           "PLL_LOCK_TIME_FILE": str(result)})
    except (BenchError, OSError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        return 1
    if not result.exists():
        print("lock run: no lock, so no lock time", file=sys.stderr)
        return 1
    print(f"lock_time_ns = {float(result.read_text()):.1f}")
    print(f"lock_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
