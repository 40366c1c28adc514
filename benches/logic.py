import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fieldclock.logicbench import BenchError, named, run_bench, summary  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = sorted((ROOT / "logic").glob("*.sv"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    failures = 0
    try:
        for top in ("integral_path_tb", "pll_ctrl_tb"):
            text = run_bench(top, DESIGN + [ROOT / "logic/tb" / f"{top}.sv"], folder)
            passed, failed = summary(text)
            print(f"{top}_passed = {passed}")
            failures += failed
            if top == "pll_ctrl_tb":
                cases = named(text, "cases")
                unknown = named(text, "unknown_outputs")
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
