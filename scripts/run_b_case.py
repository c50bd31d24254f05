#!/usr/bin/env python3
"""A test case for tests/test_agreement.py from the run_b_start.json and run_b_record.json of a loop bench run."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from adpll import agreement  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the loop bench's run folder")
    parser.add_argument("output", help="case file to write, under tests/cases")
    parser.add_argument("--source", required=True, help="the run that made the files, for the case's source line")
    args = parser.parse_args()
    folder = Path(args.folder)
    start = json.loads((folder / "run_b_start.json").read_text())
    record = json.loads((folder / "run_b_record.json").read_text())

    # The case must hold as the bench read it, so the comparison runs once here.
    result = agreement.compare(start, record, folder)
    case = {
        "source": f"{args.source}: run_b_start.json and run_b_record.json as the loop bench wrote them, "
                  f"copied by scripts/run_b_case.py, which finds {result['step_error_pct']:.2f} % on them",
        "start": start,
        "record": record,
    }
    Path(args.output).write_text(json.dumps(case, indent=1) + "\n")
    print(f"{args.output}: step error {result['step_error_pct']:.2f} %, correction "
          f"{result['correction_s'] * 1e12:.1f} ps, worst in cycle {result['worst_cycle'] + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
