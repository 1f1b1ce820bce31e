import subprocess
import sys
from pathlib import Path

import pytest

from abode import design, kit
from abode.__main__ import main
from support import variant as support_variant

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ringvco_starved.toml"
BLOCK = ROOT / "designs" / "ringvco.toml"


def variant(tmp_path, old, new):
    return support_variant(tmp_path, old, new, source=DESIGN)


def test_reads_the_block_design():
    loaded = design.load(BLOCK)
    assert (loaded.name, loaded.topology, loaded.bands) == ("ringvco", "rail", 2)
    assert sorted(loaded.devices) == sorted(design.rail_devices(loaded.rail))


def test_reads_the_starved_design():
    loaded = design.load(DESIGN)
    assert loaded.name == "ringvco_starved" and loaded.topology == "starved"
    assert loaded.kit == "ihp-sg13g2"
    assert loaded.stages == 3
    assert loaded.devices["mps"].kind == "pmos"
    assert loaded.devices["rdeg"].kind == "rppd"
    points = loaded.control_points()
    assert len(points) == loaded.tune.points
    assert points[0] == loaded.vc_lo and points[-1] == loaded.vc_hi


@pytest.mark.parametrize("old, new, says", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
    ('topology = "starved"', 'topology = "differential"', "not built"),
    ("stages = 3", "stages = 4", "odd"),
    ("vc_lo = 0.12", "vc_lo = 0.09", "not inside"),
    ("vc_lo = 0.12", "vc_lo = 0.15", "3.0 times"),
    ('kind = "pmos"\nw = 16.0', 'kind = "nmos"\nw = 16.0', "must be pmos"),
    ("l = 0.13", "l = 0.12", "below the 0.13"),
    ("ng = 2", "ng = 2.5", "whole number"),
    ("w = 16.0", 'w = "16"', "must be a number"),
    ("[device.mop]", "[device.extra]\nkind = \"nmos\"\nw = 1.0\nl = 1.0\nng = 1\n\n[device.mop]", "unknown ['extra']"),
])
def test_bad_design_is_refused(tmp_path, old, new, says):
    with pytest.raises(design.DesignError, match=r".*" + says.replace("[", r"\[").replace("]", r"\]")):
        design.load(variant(tmp_path, old, new))


def test_control_range_just_inside_bounds(tmp_path):
    path = variant(tmp_path, "vc_lo = 0.12", "vc_lo = 0.1")
    path.write_text(path.read_text().replace("vc_hi = 0.42", "vc_hi = 0.4"))
    loaded = design.load(path)
    assert (loaded.vc_lo, loaded.vc_hi) == (0.1, 0.4)


def test_control_range_just_too_narrow(tmp_path):
    path = variant(tmp_path, "vc_lo = 0.12", "vc_lo = 0.1")
    path.write_text(path.read_text().replace("vc_hi = 0.42", "vc_hi = 0.399"))
    with pytest.raises(design.DesignError, match="0.3 V wide"):
        design.load(path)


def test_missing_device_is_refused(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[device.rb]")
    end = text.index("[device.", start + 1)
    path = tmp_path / "missing.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(design.DesignError, match=r"missing \['rb'\]"):
        design.load(path)


@pytest.mark.parametrize("content", [None, "", "name = \n", "\x00\x01garbage", "name = 'ringvco'\n"])
def test_missing_or_garbled_file_exits_2(tmp_path, capsys, content):
    path = tmp_path / "design.toml"
    if content is not None:
        path.write_text(content)
    assert main(["emit", str(path), "--out", str(tmp_path / "out"), "--no-layout"]) == 2
    assert "abode:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_nokit_exits_2_from_the_command_line(tmp_path):
    path = variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    result = subprocess.run([sys.executable, "-m", "abode", "emit", str(path), "--out", str(tmp_path / "out"),
                             "--no-layout"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "nokit" in result.stderr


def test_kit_corners_come_from_the_locked_limits():
    corners = kit.corners(ROOT / "signoff" / "ringvco.limits.toml")
    names = [corner.name for corner in corners]
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    ss_hot = corners[1]
    assert (ss_hot.process, ss_hot.vdd, ss_hot.temp, ss_hot.res) == ("ss", 1.08, 125.0, "wcs")


def test_kit_refuses_nokit_and_a_missing_limits_file(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.corners(tmp_path / "none.toml")
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "ringvco.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corners(limits)


def test_kit_paths_exist():
    assert (kit.model_dir() / "cornerMOSlv.lib").is_file()
    assert kit.spiceinit().is_file()
    assert (kit.klayout_dir() / "tech" / "sg13g2.lyt").is_file()


# BENCH SECTIONS

def test_start_and_step_sections():
    loaded = design.load(DESIGN)
    assert loaded.start.ramp_ns == 100.0 and loaded.start.periods == 10
    assert loaded.probe_points() == [loaded.vc_lo, round((loaded.vc_lo + loaded.vc_hi) / 2, 6), loaded.vc_hi]
    assert loaded.vc_lo < loaded.step.vc < loaded.vc_hi


@pytest.mark.parametrize("old, new, says", [
    ("ramp_ns = 100.0", "ramp_ns = -100.0", "must be positive"),
    ("periods = 10\nnoise_ua", "periods = 10.5\nnoise_ua", "whole number"),
    ("noise_ua = 0.1", "noise_ua = 0.1\nseed = 3", "unknown keys"),
    ("vc = 0.27", "vc = 0.42", "not inside the control range"),
    ("vc = 0.27", "vc = 0.12", "not inside the control range"),
])
def test_bad_bench_sections_are_refused(tmp_path, old, new, says):
    with pytest.raises(design.DesignError, match=says):
        design.load(variant(tmp_path, old, new))
