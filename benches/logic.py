#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT))

import model_suite  # noqa: E402
import run  # noqa: E402

# Every suite must run; the reset case writes its count of unknown output bits.
SUITES = ("top", "loop_filter", "trim", "lock_detect")


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) if base else Path(tempfile.mkdtemp(prefix="logic_"))).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report = work / "unknown_outputs.txt"
    report.unlink(missing_ok=True)

    failures = 0
    for suite in SUITES:
        try:
            cases, failed = run.run(suite, work, rtl=ROOT / "rtl",
                                    extra_env={"LOGIC_UNKNOWN_REPORT": str(report)})
        except Exception as error:  # a build or simulator failure voids the bench
            sys.exit(f"logic bench: {suite}: {error}")
        if cases == 0:
            sys.exit(f"logic bench: {suite} ran no case")
        print(f"{suite}: {cases - failed} of {cases} cases passed", file=sys.stderr)
        failures += failed

    # The same loops closed around the edge-by-edge model.
    try:
        results = model_suite.run(work)
    except Exception as error:  # a build or simulator failure voids the bench
        sys.exit(f"logic bench: model: {error}")
    if not results:
        sys.exit("logic bench: model ran no case")
    for result in results:
        if not result["passed"]:
            print(f"model: {result['name']} failed: {result.get('detail')}", file=sys.stderr)
    missed = sum(1 for result in results if not result["passed"])
    print(f"model: {len(results) - missed} of {len(results)} cases passed", file=sys.stderr)
    failures += missed

    try:
        unknown = int(report.read_text().strip())
    except (OSError, ValueError) as error:
        sys.exit(f"logic bench: no count of unknown outputs ({error})")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
