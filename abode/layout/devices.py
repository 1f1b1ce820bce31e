import sys
from pathlib import Path

# KLayout's own Python runs this file, so the package is found from here.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from abode import design as design_file  # noqa: E402
from abode.layout import rules  # noqa: E402

KIT_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
FINGER_GRID_UM = 0.01
SMALL_FINGER_UM = 0.3
BENT_SPACE_LIMIT_UM = 0.4
POLY_SPACE_UM = 0.18  # rppd PCell default ps


class DeviceError(Exception):
    pass


def microns(value):
    return f"{value:.6g}u"


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def pcell_parameters(device, space=POLY_SPACE_UM):
    """PCell parameters of one design entry, refusing sizes for which the kit's PCells draw broken devices."""
    if device.kind == "rppd":
        if device.b > 0 and device.b % 2 == 0 and space >= BENT_SPACE_LIMIT_UM - 1e-9:
            raise DeviceError(f"device {device.name}: an even b ({device.b}) with ps {space} um gives a broken rppd")
        return {"w": microns(device.w), "l": microns(device.l), "b": str(device.b), "ps": microns(space)}
    if device.kind == "cmim":
        return {"w": microns(device.w), "l": microns(device.l)}
    finger = device.w / device.ng
    if finger < SMALL_FINGER_UM - 1e-9 and not on_grid(finger, FINGER_GRID_UM):
        raise DeviceError(f"device {device.name}: finger width {finger:.4g} um is under 0.3 um and off the 10 nm grid")
    return {"w": microns(device.w), "ws": microns(finger), "l": microns(device.l), "ng": str(device.ng)}


def frozen(layout, deck, name, pcell, parameters):
    """A plain cell with the PCell's shapes, without its texts and pin shapes."""
    import pya

    pin_datatype, text_layer = deck.layer("metal1_pin")[1], deck.layer("text_drw")[0]
    variant = layout.create_cell(pcell, KIT_LIBRARY, parameters)
    if variant is None:
        raise DeviceError(f"the kit library {KIT_LIBRARY} has no PCell {pcell}; is KLAYOUT_PATH set?")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == pin_datatype or info.layer == text_layer:
            cell.shapes(index).clear()
        else:
            cell.shapes(index).clear(pya.Shapes.STexts)
    if cell.bbox().empty():
        raise DeviceError(f"PCell {pcell} drew nothing for {name}")
    return cell


def contact_count(layout, deck, cell):
    import pya

    contact = layout.find_layer(*deck.layer("cont_drw"))
    return 0 if contact is None else pya.Region(cell.begin_shapes_rec(contact)).merged().count()


def build(design_path, out_path):
    import pya

    devices = design_file.load(design_path).devices
    deck = rules.load()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY

    # DEVICES
    for name in sorted(devices):
        device = devices[name]
        cell = frozen(layout, deck, name, device.kind, pcell_parameters(device))
        if device.kind in ("nmos", "pmos") and contact_count(layout, deck, cell) < device.ng + 1:
            raise DeviceError(f"device {name}: the PCell drew too few contacts")

    # TAPS
    # An ntap1 narrower than NBL.a draws an nBuLay that the deck refuses, so both taps are drawn that wide.
    side = microns(deck.um("NBL.a"))
    frozen(layout, deck, "ntap", "ntap1", {"w": side, "l": side})
    frozen(layout, deck, "ptap", "ptap1", {"w": side, "l": side})

    for cell in list(layout.each_cell()):
        if cell.name not in devices and cell.name not in ("ntap", "ptap"):
            layout.delete_cell(cell.cell_index())
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))


def main():
    given = globals()
    if "design" not in given or "out" not in given:
        sys.stderr.write("devices.py: give -rd design=FILE -rd out=FILE\n")
        sys.exit(2)
    try:
        build(given["design"], given["out"])
    except (DeviceError, design_file.DesignError, rules.RuleError, OSError) as error:
        sys.stderr.write(f"devices.py: {error}\n")
        sys.exit(2)


if __name__ == "__main__":
    main()
