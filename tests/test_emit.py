from pathlib import Path

from abode import design, emit
from abode.probe import probe_of

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ringvco.toml"


def benches():
    loaded = design.load(DESIGN)
    source = "designs/ringvco.toml"
    return loaded, {"start": emit.start_bench(loaded, source, [0]), "start_range": emit.start_bench(loaded, source, [1, 2]),
                    "loop": emit.probe_bench(loaded, source, "loop"),
                    "ring": emit.probe_bench(loaded, source, "ring"), "step": emit.step_bench(loaded, source)}


def test_start_benches_have_no_kick():
    loaded, text = benches()
    for name in ("start", "start_range"):
        lines = [line.lower() for line in text[name].splitlines() if not line.startswith("*")]
        assert not any(line.startswith(".ic") or "uic" in line for line in lines)
        assert sum(line.startswith("inoise") for line in lines) == loaded.stages
        assert all(f"xdut.n{k} " in text[name] for k in range(loaded.stages))
        assert "pwl(0 0 100n {vdd})" in text[name]


def test_vc_lo_runs_past_the_500_ns_limit():
    loaded, text = benches()
    low, middle, high = loaded.probe_points()
    assert f"alter vc dc={low:g}\ntran 10p 630n\nwrdata start_00.dat" in text["start"]
    assert f"alter vc dc={middle:g}\ntran 10p 250n\nwrdata start_01.dat" in text["start_range"]
    assert f"alter vc dc={high:g}\ntran 10p 250n\nwrdata start_02.dat" in text["start_range"]
    assert 630 - 0.9 * 100 > 500


def test_probe_benches_name_their_break_and_run_both_injections():
    loaded, text = benches()
    devices = loaded.devices
    assert probe_of(text["loop"]) == (devices["mi"].w, "vr", None)
    assert probe_of(text["ring"]) == (devices["mp"].w + devices["mn"].w, "n2", "n0")
    assert probe_of(text["step"]) == (devices["mi"].w, "vr", None)
    for name in ("loop", "ring"):
        for index in range(3):
            assert f"wrdata {name}_{index:02d}_v.dat" in text[name]
            assert f"wrdata {name}_{index:02d}_i.dat" in text[name]


def test_step_bench_centres_its_step_on_the_probe_point():
    loaded, text = benches()
    step = loaded.step
    assert f"VC vc 0 dc {step.vc:g} pwl(0 {step.vc - step.step_mv / 2000:g}" in text["step"]
    assert text["step"].index("alterparam run1=0\nalterparam run2=0") > text["step"].index("step_00_i.dat")


def test_committed_benches_equal_the_emitted_ones():
    loaded, text = benches()
    for name, emitted in text.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == emitted
