import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abode.measure import (HYSTERESIS, InputError, NoFigure, delay_spread_pct, print_figures, read_wrdata,  # noqa: E402
                           settled_window, stage_delays, window_mean)

POINTS = ("lo", "mid", "hi")


def figures_of(folder, stages, settle_ns, periods):
    """Stage delay spread, VR minus VCTRL and frequency at each mismatch point."""
    columns = ("time", "v(out)", "v(vdd)", "v(vc)", "v(xdut.vr)", "v(xdut.vring)") + tuple(
        f"v(xdut.n{k})" for k in range(stages))
    figures, reasons = [], []
    for n, point in enumerate(POINTS):
        wave = read_wrdata(Path(folder) / f"mc_{n:02d}.dat", columns)
        time = wave["time"]
        try:
            window = settled_window(time, wave["v(out)"], wave["v(vdd)"], settle_ns * 1e-9, periods)
            vring = window_mean(time, wave["v(xdut.vring)"], window.start, window.stop)
            delays = stage_delays(time, [wave[f"v(xdut.n{k})"] for k in range(stages)], 0.5 * vring, HYSTERESIS * vring,
                                  window.start, periods)
        except NoFigure as reason:
            reasons.append(f"{point}: {reason}")
            continue
        offset = 1e3 * (window_mean(time, wave["v(xdut.vr)"], window.start, window.stop)
                        - window_mean(time, wave["v(vc)"], window.start, window.stop))
        figures += [(f"spread_{point}_pct", delay_spread_pct(delays)), (f"vr_err_{point}_mv", offset),
                    (f"f_{point}_ghz", window.frequency * 1e-9), (f"vring_{point}_v", vring)]
    return figures, reasons


def main():
    parser = argparse.ArgumentParser(description="Figures of the rail study's mismatch deck from $SIGNOFF_DIR/mc_NN.dat.")
    parser.add_argument("--stages", type=int, default=3)
    parser.add_argument("--settle-ns", type=float, default=15.0)
    parser.add_argument("--periods", type=int, default=10)
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rail_mc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, reasons = figures_of(folder, args.stages, args.settle_ns, args.periods)
    except InputError as error:
        print(f"rail_mc_post: {error}", file=sys.stderr)
        return 2
    return print_figures(figures, reasons)


if __name__ == "__main__":
    sys.exit(main())
