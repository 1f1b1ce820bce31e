import re
from pathlib import Path

import pytest

from abode import design, emit
from abode.probe import probe_of, probes_of

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ringvco.toml"
STARVED = ROOT / "designs" / "ringvco_starved.toml"
NAMES = ("tune", "start", "start_range", "loop", "ring", "step")


def benches(path=DESIGN):
    loaded = design.load(path)
    source = path.relative_to(ROOT).as_posix()
    return loaded, {"tune": emit.tune_bench(loaded, source), "start": emit.start_bench(loaded, source, [0]),
                    "start_range": emit.start_bench(loaded, source, [1, 2]),
                    "loop": emit.probe_bench(loaded, source, "loop"), "ring": emit.probe_bench(loaded, source, "ring"),
                    "step": emit.step_bench(loaded, source)}


def points(text):
    """(label, band gain or None, control voltage, stop or None, wave) of every point, in order."""
    found = re.findall(r"^\* ((?:BAND \d, )?POINT \d\d)(?:, \w+ INJECTION)?\n(?:.*\n)*?(?:alter eband gain=(\d)\n)?"
                       r"alter vc dc=(\S+)\n(?:tran \S+ (\S+)n(?: 0 \S+p)?\n|ac .*\n(?:let .*\n)*)wrdata (\S+) ", text, re.M)
    return [(label, None if gain == "" else int(gain), float(vc), float(stop) if stop else None, wave)
            for label, gain, vc, stop, wave in found]


@pytest.mark.parametrize("path", [DESIGN, STARVED], ids=["block", "starved"])
def test_start_benches_have_no_kick(path):
    loaded, text = benches(path)
    for name in ("start", "start_range"):
        lines = [line.lower() for line in text[name].splitlines() if not line.startswith("*")]
        assert not any(line.startswith(".ic") or "uic" in line for line in lines)
        assert sum(line.startswith("inoise") for line in lines) == loaded.stages
        assert all(f"xdut.n{k} " in text[name] for k in range(loaded.stages))
        assert "pwl(0 0 100n {vdd})" in text[name]


def test_the_band_input_follows_vdd_through_eband():
    loaded, text = benches()
    for name in NAMES:
        assert "XDUT vc band out vdd vddo 0 ringvco\nEBAND band 0 vdd 0 0\n" in text[name], name
        assert "VBAND" not in text[name]
    assert "alter eband" not in text["step"]
    _, starved = benches(STARVED)
    assert not any("band" in text.lower() for text in starved.values())


def test_start_points_of_every_band_and_their_windows():
    loaded, text = benches()
    low, middle, high = loaded.probe_points()
    assert points(text["start"]) == [("BAND 0, POINT 00", 0, low, 630.0, "start_b0_00.dat"),
                                     ("BAND 1, POINT 00", 1, low, 630.0, "start_b1_00.dat")]
    assert points(text["start_range"]) == [("BAND 0, POINT 01", 0, middle, 250.0, "start_b0_01.dat"),
                                           ("BAND 0, POINT 02", 0, high, 250.0, "start_b0_02.dat"),
                                           ("BAND 1, POINT 01", 1, middle, 250.0, "start_b1_01.dat"),
                                           ("BAND 1, POINT 02", 1, high, 250.0, "start_b1_02.dat")]
    # the full VC_LO window judges the locked 500 ns row from VDD at 90 %
    assert 630 - 0.9 * 100 > 500
    assert "first to 140n and again to the stop" in text["start"]


def test_starved_start_points_keep_their_names():
    loaded, text = benches(STARVED)
    low, middle, high = loaded.probe_points()
    assert points(text["start"]) == [("POINT 00", None, low, 630.0, "start_00.dat")]
    assert points(text["start_range"]) == [("POINT 01", None, middle, 250.0, "start_01.dat"),
                                           ("POINT 02", None, high, 250.0, "start_02.dat")]


def test_tune_runs_band_0_then_band_1_with_each_band_s_stop_times():
    loaded, text = benches()
    found = points(text["tune"])
    assert [(gain, wave) for _, gain, _, _, wave in found] == (
        [(0, f"tune_b0_{n:02d}.dat") for n in range(11)] + [(1, f"tune_b1_{n:02d}.dat") for n in range(11)])
    assert [vc for _, _, vc, _, _ in found] == loaded.control_points() * 2
    assert [stop for _, _, _, stop, _ in found] == emit.stop_times(loaded, 0) + emit.stop_times(loaded, 1)
    assert re.search(r"^save .* v\(xdut\.vring\) v\(band\)$", text["tune"], re.M)
    assert all(line.endswith(" v(xdut.vring) v(band)") for line in re.findall(r"^wrdata .*$", text["tune"], re.M))
    assert ".ic v(xdut.n0)=0 v(xdut.n1)={vdd}" in text["tune"]


def test_stop_times_of_each_band_by_hand():
    loaded = design.load(DESIGN)
    assert loaded.tune.floor(0) == (0.25, 1.05) and loaded.tune.floor(1) == (0.65, 1.8)
    # 25 ns of settling, then 22 periods at the floor
    assert emit.stop_times(loaded, 0)[0] == 113.0 and emit.stop_times(loaded, 0)[10] == pytest.approx(46.0)
    assert emit.stop_times(loaded, 1)[0] == pytest.approx(58.8) and emit.stop_times(loaded, 1)[10] == pytest.approx(37.2)
    assert all(fast < slow for fast, slow in zip(emit.stop_times(loaded, 1), emit.stop_times(loaded, 0)))
    with pytest.raises(ValueError):
        emit.stop_times(loaded, 2)


def test_starved_tune_bench_keeps_its_steps():
    loaded, text = benches(STARVED)
    assert emit.tune_columns(loaded) == ""
    assert "alter vc dc=0.12\ntran 5p 70n\nwrdata tune_00.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)\n" \
        in text["tune"]
    assert [wave for _, _, _, _, wave in points(text["tune"])] == [f"tune_{n:02d}.dat" for n in range(11)]


def test_probe_benches_name_their_breaks_and_run_both_injections_in_every_band():
    loaded, text = benches()
    devices = loaded.devices
    width = devices["mp"].w + devices["mn"].w
    assert probe_of(text["loop"]) == (devices["mi"].w, "vr", None)
    assert probes_of(text["ring"]) == [(width, "n2", "n0"), (width, "n0", "n1"), (width, "n1", "n2")]
    assert probe_of(text["step"]) == (devices["mi"].w, "vr", None)
    for name in ("loop", "ring"):
        found = points(text[name])
        assert len(found) == 12
        for band in range(2):
            for index, vc in enumerate(loaded.probe_points()):
                for tag in ("v", "i"):
                    assert (f"BAND {band}, POINT {index:02d}", band, vc, None, f"{name}_b{band}_{index:02d}_{tag}.dat") \
                        in found
    # reset undoes every alter, so the band and VCTRL are set after it
    assert "reset\nalter eband gain=1\nalter vc dc=0.42\nac dec 20 1 100G" in text["ring"]
    assert "wrdata step_00_v.dat" in text["step"] and "wrdata step_00_i.dat" in text["step"]


def test_starved_probe_benches_keep_one_break_and_their_names():
    loaded, text = benches(STARVED)
    assert probe_of(text["ring"]) == (loaded.devices["mp"].w + loaded.devices["mn"].w, "n2", "n0")
    assert [wave for *_, wave in points(text["loop"])] == [f"loop_{n:02d}_{tag}.dat" for n in range(3) for tag in "vi"]


def test_step_bench_centres_its_step_on_the_probe_point():
    loaded, text = benches()
    step = loaded.step
    assert f"VC vc 0 dc {step.vc:g} pwl(0 {step.vc - step.step_mv / 2000:g}" in text["step"]
    assert text["step"].index("alterparam run1=0\nalterparam run2=0") > text["step"].index("step_00_i.dat")


def test_emit_takes_no_band(tmp_path):
    loaded = design.load(DESIGN)
    with pytest.raises(ValueError, match="takes no band"):
        emit.emit(loaded, tmp_path / "out", with_layout=False, band=1)
    assert not (tmp_path / "out").exists()


def test_committed_views_equal_the_emitted_ones(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    written = emit.emit(design.load("designs/ringvco.toml"), tmp_path, with_layout=False)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in written) == sorted(
        ["cells/ringvco.spice"] + [f"benches/{name}.sp" for name in NAMES])
    for path in written:
        name = path.relative_to(tmp_path)
        assert path.read_text() == (ROOT / name).read_text(), name
