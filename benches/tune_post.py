import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abode.design import DesignError, load  # noqa: E402
from abode.measure import InputError, print_figures, tune_figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Figures of the tune bench from its waves in $SIGNOFF_DIR.")
    parser.add_argument("--f-ref-ghz", type=float, default=1.47)
    parser.add_argument("--settle-ns", type=float, default=3.0)
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--points", type=int, default=11)
    parser.add_argument("--bands", type=int, default=1, help="bands of the ring; with more than one, tune_bB_NN.dat")
    parser.add_argument("--design", help="take f-ref, settle time, periods, points and bands from this design file")
    args = parser.parse_args()
    if args.design:
        try:
            design = load(args.design)
        except DesignError as error:
            print(f"tune_post: {error}", file=sys.stderr)
            return 2
        args.f_ref_ghz = design.f_ref_ghz
        args.settle_ns = design.tune.settle_ns
        args.periods = design.tune.periods
        args.points = design.tune.points
        args.bands = design.bands
    if args.periods < 1 or args.points < 1 or args.bands < 1 or args.settle_ns < 0 or args.f_ref_ghz <= 0:
        parser.error("periods, points and bands must be positive, settle-ns not negative, f-ref-ghz positive")

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tune_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, reasons = tune_figures(folder, args.points, args.f_ref_ghz * 1e9, args.settle_ns * 1e-9, args.periods,
                                        args.bands)
    except InputError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        return 2
    return print_figures(figures, reasons)


if __name__ == "__main__":
    sys.exit(main())
