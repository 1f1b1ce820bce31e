import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abode.design import DesignError, load  # noqa: E402
from abode.measure import InputError, print_figures, start_figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Figures of the start bench from start_NN.dat in $SIGNOFF_DIR.")
    parser.add_argument("--design", required=True, help="take the number of periods from this design file")
    parser.add_argument("--points", default="0,1,2", help="start_NN.dat files to read: 0 VC_LO, 1 mid, 2 VC_HI")
    args = parser.parse_args()
    try:
        design = load(args.design)
    except DesignError as error:
        print(f"start_post: {error}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("start_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        points = [int(n) for n in args.points.split(",")]
        figures, reasons = start_figures(folder, design.start.periods, points)
    except (InputError, ValueError) as error:
        print(f"start_post: {error}", file=sys.stderr)
        return 2
    return print_figures(figures, reasons)


if __name__ == "__main__":
    sys.exit(main())
