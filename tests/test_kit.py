import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import kit  # noqa: E402
from abode.kit import KitError  # noqa: E402

RSH = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def by_hand(rsh, w_um, l_um, bends, temp):
    weff = w_um + 0.006
    leff = (bends + 1) * l_um + (2 / 1.85 * weff + 0.18) * bends
    delta = temp - 27.0
    body = rsh * leff / (weff + 0.006) * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    contacts = 2 * 35.0 / w_um * (1 - 950e-6 * delta)
    return body + contacts


# RPPD MODEL

@pytest.mark.parametrize("res", RSH)
def test_rppd_read_from_kit(res):
    model = kit.rppd(res)
    assert model.corner == res and model.rsh == RSH[res]
    assert model.width_offset_um == pytest.approx(0.006) and model.xw_um == pytest.approx(0.006)
    assert model.kappa == 1.85 and model.bend_um == pytest.approx(0.18)
    assert model.contact_ohm_um == pytest.approx(35.0)
    assert (model.tc1, model.tc2, model.tc1_contact) == (170e-6, 0.4e-6, -950e-6)


@pytest.mark.parametrize("res", RSH)
@pytest.mark.parametrize("w_um, l_um, bends, temp", [(1.0, 7.0, 0, 27.0), (1.0, 7.0, 0, -40.0),
                                                     (0.5, 15.0, 3, 125.0), (2.0, 3.0, 1, 80.0)])
def test_rppd_resistance_by_hand(res, w_um, l_um, bends, temp):
    found = kit.rppd(res).resistance(w_um, l_um, bends, temp)
    assert found == pytest.approx(by_hand(RSH[res], w_um, l_um, bends, temp), rel=1e-9)


@pytest.mark.parametrize("w_um, l_um, bends, temp, ohm, digit", [
    (1.0, 7.0, 0, 27.0, 1868.42, 0.01), (1.0, 7.0, 0, -40.0, 1855.62, 0.01),
    (1.0, 7.0, 0, 125.0, 1898.77, 0.01), (0.5, 15.0, 3, 27.0, 31716.3, 0.1)])
def test_rppd_against_kit_figures(w_um, l_um, bends, temp, ohm, digit):
    assert kit.rppd("typ").resistance(w_um, l_um, bends, temp) == pytest.approx(ohm, abs=digit / 2)


def test_rppd_corners_scale_with_sheet_resistance():
    typ, bcs, wcs = (kit.rppd(res).resistance(1.0, 7.0, 0, 27.0) for res in ("typ", "bcs", "wcs"))
    assert bcs < typ < wcs
    assert wcs - typ == pytest.approx(26.0 * 7 / 1.012, rel=1e-9)


def test_rppd_unknown_corner():
    with pytest.raises(KitError, match="resistor corner 'nom'"):
        kit.rppd("nom")


def test_rppd_wrong_kit():
    with pytest.raises(KitError, match="kit 'nokit'"):
        kit.rppd("typ", kit="nokit")


@pytest.mark.parametrize("w_um, l_um, bends", [(0.0, 7.0, 0), (-1.0, 7.0, 0), (1.0, 0.0, 0), (1.0, 7.0, -1)])
def test_rppd_not_a_resistor(w_um, l_um, bends):
    with pytest.raises(KitError, match="is not a resistor"):
        kit.rppd("typ").resistance(w_um, l_um, bends, 27.0)


# KIT FILE FAULTS

def copied_kit(tmp_path, monkeypatch, edit=None):
    source = Path(os.environ["PDK_ROOT"]) / kit.KIT / "libs.tech" / "ngspice" / "models"
    models = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(source / name, models / name)
    if edit:
        name, old, new = edit
        text = (models / name).read_text()
        start = text.find(".subckt rppd") if name == "resistors_mod.lib" else 0
        assert old in text[start:]
        (models / name).write_text(text[:start] + text[start:].replace(old, new, 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_rppd_from_a_copy_of_the_kit(tmp_path, monkeypatch):
    copied_kit(tmp_path, monkeypatch)
    assert kit.rppd("wcs").rsh == 286.0


@pytest.mark.parametrize("edit, message", [
    (("resistors_mod.lib", "+rzspec=35e-6", "+rz_spec=35e-6"), "sets no rzspec"),
    (("resistors_mod.lib", "+kappa=1.85", "+kappa=1.85x"), "'1.85x' is not a plain number"),
    (("resistors_mod.lib", "+weff=w+0.006e-6", "+weff=w*1.01"), "not w plus an offset"),
    (("resistors_mod.lib", ".subckt rppd ", ".subckt rppd_old "), "has no rppd subcircuit"),
    (("cornerRES.lib", ".LIB res_wcs\n", ".LIB res_worst\n"), "has no .LIB res_wcs")])
def test_rppd_garbled_kit(tmp_path, monkeypatch, edit, message):
    copied_kit(tmp_path, monkeypatch, edit)
    with pytest.raises(KitError, match=message):
        kit.rppd("wcs")


def test_rppd_missing_kit_files(tmp_path, monkeypatch):
    copied_kit(tmp_path, monkeypatch)
    (tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models" / "cornerRES.lib").unlink()
    with pytest.raises(KitError, match="cannot read the kit's resistor models"):
        kit.rppd("typ")
