import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fieldclock.logicbench import BenchError, named, run_bench, run_model_bench, summary  # noqa: E402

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

        # pll_ctrl closed around the loop model
        model = run_model_bench(DESIGN, folder)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"model_bench_passed = {model.passed}")
    print(f"model_bench_failed = {model.failed}")
    print(f"model_bench_cases = {model.cases}")
    print(f"failures = {failures + model.failed}")
    print(f"cases = {cases + model.cases}")
    print(f"unknown_outputs = {unknown + model.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
