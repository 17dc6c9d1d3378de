# ==============================================================================
# tarn/flowtime.py : core-seconds of the tile flow against its budget
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

BUDGET = 400.0               # core-seconds, the tile through ORFS


class FlowTimeError(ValueError):
    pass


def read(path):
    """User and system seconds from /usr/bin/time -f '%U %S' -o PATH."""
    path = Path(path)
    if not path.is_file():
        raise FlowTimeError(f"{path}: no time record; run make tile")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FlowTimeError(f"{path}: empty time record")
    # time writes "Command exited with non-zero status N" ahead of the figures
    words = lines[-1].split()
    if len(words) != 2:
        raise FlowTimeError(f"{path}: expected 'user system' seconds, found {lines[-1]!r}")
    try:
        user, system = (float(word) for word in words)
    except ValueError:
        raise FlowTimeError(f"{path}: cannot read {lines[-1]!r} as seconds") from None
    if not all(math.isfinite(value) and value >= 0 for value in (user, system)):
        raise FlowTimeError(f"{path}: {lines[-1]!r} are not times")
    return user + system


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tarn.flowtime",
                                     description="Hold the tile flow's core-seconds to the budget.")
    parser.add_argument("record", type=Path, help="output of /usr/bin/time -f '%%U %%S'")
    parser.add_argument("--budget", type=float, default=BUDGET, help="core-seconds allowed")
    args = parser.parse_args(argv)
    try:
        spent = read(args.record)
    except FlowTimeError as error:
        print(f"flowtime: {error}", file=sys.stderr)
        return 1
    verdict = "within" if spent <= args.budget else "over"
    print(f"flowtime: tile flow {spent:.1f} core-seconds, {verdict} the budget of {args.budget:g}")
    return 0 if spent <= args.budget else 1


if __name__ == "__main__":
    sys.exit(main())
