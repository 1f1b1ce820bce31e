import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abode import characterise, probe  # noqa: E402
from abode.runs import signoff_environment  # noqa: E402
from abode.design import DesignError, load  # noqa: E402
from abode.measure import print_figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a probe deck on the cell netlist with Tian's probe in place.")
    parser.add_argument("deck", help="benches/loop.sp or benches/ring.sp")
    parser.add_argument("--cell", default="ringvco")
    parser.add_argument("--design", help="the design file of the deck, for its bands (the step bench runs band 0 alone)")
    args = parser.parse_args()
    environment, missing = signoff_environment(os.environ)
    if missing:
        print(f"probe: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    deck = Path(args.deck)
    bench = deck.stem
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        bands = load(args.design).bands if args.design and bench != "step" else 1
    except DesignError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2
    try:
        text = deck.read_text()
        probes = probe.probes_of(text)
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        if len(probes) > 1 and bench != "ring":
            raise probe.ProbeError(f"only the ring bench takes more than one break, not {bench}")
        probed = []
        for index, (width, gate, side) in enumerate(probes):
            probed.append(probe.insert(netlist, args.cell, gate, side, width, holds=probes[:index]))
            print(f"probe: break {index}, {probed[-1][1]} gates, {width:g} um in all, moved to the probe"
                  + (f", {index} breaks before it held open" if index else ""), file=sys.stderr)
    except (OSError, probe.ProbeError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2
    body = text.split("\n", 1)[1]
    runs = []
    for index, (netlist_text, _) in enumerate(probed):
        name = "probed.spice" if index == 0 else f"probed_{index}.spice"
        (folder / name).write_text(netlist_text)
        deck_text = (f"* {bench} probe run\n.include {environment['SIGNOFF_HEADER']}\n"
                     f".include {(folder / name).resolve()}\n{body}")
        run = folder / ("probe" if index == 0 else f"probe_{index}")
        try:
            characterise.run_ngspice(run, "probe.sp", deck_text, bench)
        except characterise.CharacteriseError as error:
            print(f"probe: {error}", file=sys.stderr)
            return 1
        runs.append(run)
    try:
        if bench == "step":
            figures, reasons = probe.step_figures(runs[0], probe.loop_gains(runs[0], bench, 1))
        else:
            results = []
            for band in range(bands):
                which = None if bands == 1 else band
                if len(runs) > 1:
                    results.append(probe.ring_figures_sequential([probe.loop_gains(run, bench, band=which) for run in runs]))
                else:
                    gains = probe.loop_gains(runs[0], bench, band=which)
                    results.append((probe.loop_figures if bench == "loop" else probe.ring_figures)(gains))
            rows = probe.LOOP_ROWS if bench == "loop" else probe.RAIL_RING_ROWS if len(runs) > 1 else probe.RING_ROWS
            figures, reasons = results[0] if bands == 1 else probe.band_figures(results, rows)
    except probe.ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, reasons)


if __name__ == "__main__":
    sys.exit(main())
