import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abode import characterise, probe  # noqa: E402
from abode.measure import print_figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a probe deck on the cell netlist with Tian's probe in place.")
    parser.add_argument("deck", help="benches/loop.sp or benches/ring.sp")
    parser.add_argument("--cell", default="ringvco")
    args = parser.parse_args()
    environment = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    missing = [key for key, value in environment.items() if not value]
    if missing:
        print(f"probe: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    deck = Path(args.deck)
    bench = deck.stem
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        text = deck.read_text()
        width, gate, side = probe.probe_of(text)
        probed, moved = probe.insert(Path(environment["SIGNOFF_NETLIST"]).read_text(), args.cell, gate, side, width)
    except (OSError, probe.ProbeError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2
    print(f"probe: {moved} gates, {width:g} um in all, moved to the probe", file=sys.stderr)
    (folder / "probed.spice").write_text(probed)
    body = text.split("\n", 1)[1]
    deck = (f"* {bench} probe run\n.include {environment['SIGNOFF_HEADER']}\n"
            f".include {(folder / 'probed.spice').resolve()}\n{body}")
    run = folder / "probe"
    try:
        characterise.run_ngspice(run, "probe.sp", deck, bench)
    except characterise.CharacteriseError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    try:
        if bench == "step":
            figures, reasons = probe.step_figures(run, probe.loop_gains(run, bench, 1))
        else:
            gains = probe.loop_gains(run, bench)
            figures, reasons = (probe.loop_figures if bench == "loop" else probe.ring_figures)(gains)
    except probe.ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, reasons)


if __name__ == "__main__":
    sys.exit(main())
