import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from abode import design
from abode.layout import devices, geometry, rules, stage
from abode.layout import top as layout_top

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ringvco_starved.toml"
RAIL = ROOT / "designs" / "ringvco.toml"
CASES = ROOT / "tests" / "cases" / "layout"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def build_devices(design_path, out):
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "abode" / "layout" / "devices.py"),
                           "-rd", f"design={design_path}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=environment)


def entry(name, **sizes):
    return design.Device(name=name, **sizes)


def assemble(design_path, folder):
    cells = folder / "devices.gds"
    result = build_devices(design_path, cells)
    assert result.returncode == 0, result.stderr
    gds = folder / "ringvco.gds"
    run = subprocess.run([sys.executable, "-m", "abode.layout.top", str(design_path), str(cells), str(gds)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return cells, gds, run.stdout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return assemble(DESIGN, tmp_path_factory.mktemp("layout"))


@pytest.fixture(scope="module")
def rail_built(tmp_path_factory):
    return assemble(RAIL, tmp_path_factory.mktemp("rail"))


def top_cell(gds):
    return next(cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == layout_top.TOP)


# BUILD

def test_stage_is_placed_five_times_in_one_orientation(built):
    _, gds, _ = built
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.cells if cell.name == layout_top.TOP)
    stages = [ref for ref in top.references if ref.cell.name == stage.STAGE]
    assert len(stages) == 5
    assert {(ref.rotation, ref.x_reflection, ref.magnification) for ref in stages} == {(0, False, 1)}
    assert len({ref.origin for ref in stages}) == 5
    wires = [ref for ref in top.references if ref.cell.name == stage.STAGE_WIRES]
    ties = [ref for ref in top.references if ref.cell.name == stage.STAGE_TIES]
    xs = sorted(ref.origin[0] for ref in stages)
    assert sorted(ref.origin[0] for ref in wires) == xs[1:4]
    assert sorted(ref.origin[0] for ref in ties) == [xs[0], xs[4]]


def test_top_cell_labels_the_five_ports_on_metal(built):
    _, gds, _ = built
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.cells if cell.name == layout_top.TOP)
    labels = sorted(label.text for label in top.labels)
    assert labels == sorted(layout_top.PORTS)
    metals = {8, 10, 30, 50, 67}
    assert all(label.layer in metals and label.texttype == 25 for label in top.labels)


def test_ring_wires_have_one_length(built):
    _, _, summary = built
    lengths = [float(value) for value in re.findall(r"ring wire n\d: ([0-9.]+) um", summary)]
    assert len(lengths) == 3
    assert max(lengths) - min(lengths) < 1e-6


def test_ring_tracks_match_for_unequal_stage_widths():
    sizes = geometry.Sizes(rules.load())
    for width, shift in ((6100, -920), (9000, -920), (6100, -1500)):
        frame = stage.StageFrame(width, 0, 2000, 0, 2000 - shift, {})
        near, far = layout_top.ring_tracks(sizes, frame)
        longest = 2 * near + 2 * width + shift
        short = 2 * far + width - shift
        assert longest == short


@pytest.mark.parametrize("taller", ["mns", "mnd"])
def test_row_height_follows_the_tallest_transistor_of_each_kind(built, taller):
    cells, _, _ = built
    deck = rules.load()
    sizes = geometry.Sizes(deck)
    _, found = geometry.read_devices(cells, design.load(DESIGN).devices, deck)
    heights = geometry.row_heights(sizes, found)
    shorter = "mnd" if taller == "mns" else "mns"
    tallest = max(device.activ.height for device in found.values() if device.kind == "nmos")
    for name, extra in ((taller, 3000), (shorter, 1000)):
        box = found[name].activ
        found[name].activ = geometry.Box(box.x0, box.y0, box.x1, box.y0 + tallest + extra)
    grown = geometry.row_heights(sizes, found)
    assert grown.y_n - heights.y_n == 3000
    assert grown.y_p - grown.y_n == heights.y_p - heights.y_n


def test_ring_tracks_refuse_a_stage_too_narrow_to_match():
    sizes = geometry.Sizes(rules.load())
    frame = stage.StageFrame(2000, 0, 1000, 0, 1920, {})
    with pytest.raises(geometry.LayoutError, match="too narrow"):
        layout_top.ring_tracks(sizes, frame)


# REFUSED INPUTS

def test_missing_design_exits_2(built, tmp_path, capsys):
    cells, _, _ = built
    assert layout_top.main([str(tmp_path / "none.toml"), str(cells), str(tmp_path / "out.gds")]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_garbled_design_exits_2(built, tmp_path, capsys):
    cells, _, _ = built
    assert layout_top.main([str(CASES / "garbled.toml"), str(cells), str(tmp_path / "out.gds")]) == 2
    assert "not valid TOML" in capsys.readouterr().err


def test_missing_devices_file_exits_2(tmp_path, capsys):
    assert layout_top.main([str(DESIGN), str(tmp_path / "none.gds"), str(tmp_path / "out.gds")]) == 2
    assert "can't read devices file" in capsys.readouterr().err


def test_garbled_devices_file_exits_2(tmp_path, capsys):
    cells = tmp_path / "devices.gds"
    cells.write_bytes(b"\x00\x06\x00\x02garbage that is no GDS stream")
    assert layout_top.main([str(DESIGN), str(cells), str(tmp_path / "out.gds")]) == 2
    assert "assemble:" in capsys.readouterr().err


def test_devices_built_from_another_design_exit_2(built, tmp_path, capsys):
    cells, _, _ = built
    text = DESIGN.read_text()
    start = text.index("[device.mn]")
    changed = text[:start] + text[start:].replace("w = ", "w = 1.5 #", 1)
    path = tmp_path / "changed.toml"
    path.write_text(changed)
    assert layout_top.main([str(path), str(cells), str(tmp_path / "out.gds")]) == 2
    assert "build the devices again" in capsys.readouterr().err


def test_wrong_usage_exits_2(capsys):
    assert layout_top.main([str(DESIGN)]) == 2
    assert "usage" in capsys.readouterr().err


def test_command_line_exits_2_on_a_missing_design(built, tmp_path):
    cells, _, _ = built
    run = subprocess.run([sys.executable, "-m", "abode.layout.top", str(tmp_path / "none.toml"), str(cells),
                          str(tmp_path / "out.gds")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "does not exist" in run.stderr


# KIT RULES

def test_rules_come_from_the_kit():
    deck = rules.load()
    assert deck.um("M1.b") == 0.18
    assert deck.um("M2.c1") == 0.05
    assert deck.layer("metal2_text") == (10, 25)
    with pytest.raises(rules.RuleError, match="no value for nokit.a"):
        deck.um("nokit.a")


def test_missing_kit_exits_2(built, tmp_path, capsys, monkeypatch):
    cells, _, _ = built
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert layout_top.main([str(DESIGN), str(cells), str(tmp_path / "out.gds")]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_garbled_rule_table_is_refused(tmp_path):
    folder = tmp_path / rules.DECK_FOLDER
    folder.mkdir(parents=True)
    (folder / rules.VALUES_FILE).write_text("{ not json")
    (folder / rules.EXTRA_DECK).write_text("")
    (folder / rules.LAYERS_FILE).write_text("metal1_drw = get_polygons(8, 0)\n")
    with pytest.raises(rules.RuleError, match="not the kit's rule table"):
        rules.load(tmp_path)
    (folder / rules.VALUES_FILE).write_text('{"drc_rules": {"grid": 0.001, "M1_b": 0.18}}')
    with pytest.raises(rules.RuleError, match="grid of 1.0 nm"):
        rules.load(tmp_path)
    (folder / rules.VALUES_FILE).write_text('{"drc_rules": {"grid": 0.005, "M1_b": 0.18}}')
    assert rules.load(tmp_path).um("M1.b") == 0.18
    (folder / rules.LAYERS_FILE).write_text("")
    with pytest.raises(rules.RuleError, match="no rules or layers"):
        rules.load(tmp_path)
    (folder / rules.EXTRA_DECK).unlink()
    with pytest.raises(rules.RuleError, match="can't read"):
        rules.load(tmp_path)


# PCELL TRAPS

@pytest.mark.parametrize("w, ng, refused", [
    (0.59, 2, True),    # 0.295 um fingers, under 0.3 um and off the 10 nm grid
    (0.58, 2, False),   # 0.29 um, on the grid
    (0.6, 2, False),    # 0.3 um
    (0.61, 2, False),   # 0.305 um, above 0.3 um
])
def test_narrow_fingers_off_the_grid_are_refused(w, ng, refused):
    device = entry("mn", kind="nmos", w=w, l=0.13, ng=ng)
    if refused:
        with pytest.raises(devices.DeviceError, match="off the 10 nm grid"):
            devices.pcell_parameters(device)
    else:
        assert devices.pcell_parameters(device)["ng"] == str(ng)


@pytest.mark.parametrize("bends, space, refused", [
    (2, 0.4, True),
    (2, 0.395, False),
    (3, 0.4, False),
    (0, 0.4, False),
])
def test_even_bends_with_wide_spacing_are_refused(bends, space, refused):
    device = entry("rb", kind="rppd", w=0.5, l=15.0, b=bends)
    if refused:
        with pytest.raises(devices.DeviceError, match="broken rppd"):
            devices.pcell_parameters(device, space)
    else:
        assert devices.pcell_parameters(device, space)["b"] == str(bends)


def test_device_script_exits_2_on_a_trap(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[device.mn]")
    end = text.index("[device.", start + 1)
    block = re.sub(r"w = \S+", "w = 0.59", text[start:end])
    block = re.sub(r"ng = \S+", "ng = 2", block)
    path = tmp_path / "trap.toml"
    path.write_text(text[:start] + block + text[end:])
    result = build_devices(path, tmp_path / "devices.gds")
    assert result.returncode == 2
    assert "off the 10 nm grid" in result.stderr
    assert not (tmp_path / "devices.gds").exists()


def test_device_script_exits_2_on_a_missing_design(tmp_path):
    result = build_devices(tmp_path / "none.toml", tmp_path / "devices.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stderr


def test_device_cells_cover_every_design_entry(built):
    cells, _, _ = built
    names = {cell.name for cell in gdstk.read_gds(str(cells)).cells}
    assert names == set(design.load(DESIGN).devices) | {"ntap", "ptap"}


# SHARED RAIL

def test_rail_stage_is_placed_five_times_in_one_orientation(rail_built):
    _, gds, _ = rail_built
    top = top_cell(gds)
    stages = [ref for ref in top.references if ref.cell.name == stage.RAIL_STAGE]
    assert len(stages) == 5
    assert {(ref.rotation, ref.x_reflection, ref.magnification) for ref in stages} == {(0, False, 1)}
    xs = sorted(ref.origin[0] for ref in stages)
    assert len(set(round(b - a, 6) for a, b in zip(xs, xs[1:]))) == 1
    wires = sorted(ref.origin[0] for ref in top.references if ref.cell.name == stage.RAIL_WIRES)
    ties = sorted(ref.origin[0] for ref in top.references if ref.cell.name == stage.RAIL_TIES)
    assert wires == xs[1:4]
    assert ties == [xs[0], xs[4]]


def test_rail_top_cell_labels_the_six_ports_on_metal(rail_built):
    _, gds, _ = rail_built
    labels = sorted(label.text for label in top_cell(gds).labels)
    assert labels == sorted(layout_top.RAIL_PORTS)


def test_rail_ring_wires_have_one_length(rail_built):
    _, _, summary = rail_built
    lengths = [float(value) for value in re.findall(r"ring wire n\d: ([0-9.]+) um", summary)]
    assert len(lengths) == 3
    assert max(lengths) - min(lengths) < 1e-6


def test_rail_tracks_match_for_unequal_stage_widths():
    sizes = geometry.Sizes(rules.load())
    for width, shift in ((11900, 920), (14000, 920), (11900, 1500)):
        frame = stage.RailFrame(width, 4000 + shift, 4000, 0, 0, 0, {})
        near, far = layout_top.rail_tracks(sizes, frame)
        assert 2 * near + 2 * width + shift == 2 * far + width - shift


def test_rail_tracks_refuse_an_output_column_at_the_input():
    sizes = geometry.Sizes(rules.load())
    frame = stage.RailFrame(11900, 4500, 4000, 0, 0, 0, {})
    with pytest.raises(geometry.LayoutError, match="too close"):
        layout_top.rail_tracks(sizes, frame)


def test_vring_well_and_rail_span_the_stage_cell(rail_built):
    cells, gds, _ = rail_built
    deck = rules.load()
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == stage.RAIL_STAGE)
    (x0, _), (x1, _) = cell.bounding_box()
    sizes = geometry.Sizes(deck)
    _, found = geometry.read_devices(cells, design.load(RAIL).devices, deck)
    heights = stage.rail_heights(sizes, found)
    width = stage.rail_columns(sizes, found)[0]
    wells = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == deck.layer("nwell_drw")]
    spans = [(round(a[0] * 1000), round(b[0] * 1000)) for a, b in wells
             if round(a[1] * 1000) == heights.vring_well[0] and round(b[1] * 1000) == heights.vring_well[1]]
    assert spans == [(0, width)]
    assert heights.well[0] - heights.vring_well[1] >= sizes.well_apart


def test_rail_layout_of_another_rail_option_exits_2(rail_built, tmp_path, capsys):
    cells, _, _ = rail_built
    path = tmp_path / "tap0.toml"
    path.write_text(RAIL.read_text().replace('loads = "every"', 'loads = "tap0"'))
    assert layout_top.main([str(path), str(cells), str(tmp_path / "out.gds")]) == 2
    assert "the layout draws the shared rail" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_capacitor_of_another_size_exits_2(rail_built, tmp_path, capsys):
    cells, _, _ = rail_built
    text = RAIL.read_text()
    start = text.index("[device.cc]")
    path = tmp_path / "cc.toml"
    path.write_text(text[:start] + text[start:].replace("w = 3.0", "w = 4.0", 1))
    assert layout_top.main([str(path), str(cells), str(tmp_path / "out.gds")]) == 2
    assert "build the devices again" in capsys.readouterr().err


def test_rail_device_cells_cover_every_design_entry(rail_built):
    cells, _, _ = rail_built
    names = {cell.name for cell in gdstk.read_gds(str(cells)).cells}
    assert names == set(design.load(RAIL).devices) | {"ntap", "ptap"}
