from pathlib import Path

import numpy as np

from abode import measure

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ringvco.toml"
VDD = 1.2


def variant(tmp_path, old, new, source=DESIGN):
    text = Path(source).read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# SYNTHETIC TUNE BENCH OUTPUT

def write_point(path, vc, f_ghz, i_ma, running=True, vr_err_mv=None, step_at_ns=None, step=0.0, kick_mv=0.0):
    index = np.arange(3501)
    time = index * 8e-12 + 2.4e-12 * np.sin(index)
    if running:
        # a frequency step of relative size step at step_at_ns, with the phase kept continuous
        phase = f_ghz * 1e9 * (time - 3.1e-9)
        if step_at_ns is not None:
            phase += step * f_ghz * 1e9 * np.clip(time - step_at_ns * 1e-9, 0, None)
        out = VDD / 2 + VDD / 2 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1)
    else:
        out = np.full_like(time, VDD)
    names = list(measure.COLUMNS)
    columns = [time, out, np.full_like(time, vc), np.full_like(time, VDD), np.full_like(time, -i_ma * 1e-3)]
    if vr_err_mv is not None:
        names += [measure.TRACKING, measure.BIAS]
        # a kick that decays with a 2 ns time constant from the start
        columns += [vc + vr_err_mv * 1e-3 + kick_mv * 1e-3 * np.exp(-time / 2e-9), np.full_like(time, 0.9 - vc)]
    columns = np.column_stack(columns)
    header = " " + "".join(f"{name:<18}" for name in names)
    np.savetxt(path, columns, fmt="% .10e", header=header, comments="")
