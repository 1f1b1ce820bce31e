import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abode import characterise, runs  # noqa: E402
from abode.design import DesignError, load  # noqa: E402
from abode.measure import InputError, print_figures, start_figures, start_point, start_time_ns  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run each point of a start deck on the cell netlist, stopped once the "
                                                 "ring has started.")
    parser.add_argument("deck", help="benches/start.sp or benches/start_range.sp")
    parser.add_argument("--design", required=True, help="the design file of the deck: bands, periods and the short window")
    args = parser.parse_args()
    environment, missing = runs.signoff_environment(os.environ)
    if missing:
        print(f"start: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        design = load(args.design)
        text = Path(args.deck).read_text()
        head, points = runs.deck_points(text)
        keys = {point.wave: start_point(point.wave) for point in points}
    except (OSError, DesignError, runs.RunError, InputError) as error:
        print(f"start: {error}", file=sys.stderr)
        return 2
    folder = Path(environment["SIGNOFF_DIR"])
    body = (f"* start point run\n.include {environment['SIGNOFF_HEADER']}\n"
            f".include {Path(environment['SIGNOFF_NETLIST']).resolve()}\n" + head.split("\n", 1)[1])
    short = design.start.ramp_ns + design.start.short_window_ns

    def simulate(point, stop_ns):
        run = folder / f"{Path(point.wave).stem}_{stop_ns:g}ns"
        characterise.run_ngspice(run, "point.sp", runs.single_point(body, point, stop_ns), point.wave)
        return run

    try:
        found = runs.start_runs(points, short, simulate, lambda path: start_time_ns(path, design.start.periods))
        for wave, (_, stop) in found.items():
            if stop > short:
                print(f"start: {wave}: no start by {short:g} ns, run again to {stop:g} ns", file=sys.stderr)
        figures, reasons = start_figures({keys[wave]: value for wave, (value, _) in found.items()}, design.bands)
    except characterise.CharacteriseError as error:
        print(f"start: {error}", file=sys.stderr)
        return 1
    except InputError as error:
        print(f"start: {error}", file=sys.stderr)
        return 2
    return print_figures(figures, reasons)


if __name__ == "__main__":
    sys.exit(main())
