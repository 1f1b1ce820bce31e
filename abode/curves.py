import csv
import re
import sys
import time as clock
from dataclasses import replace
from pathlib import Path

import numpy as np

from abode import design as design_file
from abode import kit, lut, predict
from abode import size as sizing

CSV_COLUMNS = ("corner", "vctrl_v", "f_ghz", "i_core_ma")


class CurveError(ValueError):
    pass


# EXTRACTED WIRING

def _farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    match = re.fullmatch(rf"({kit.NUMBER})([fpna]?)F?", text, re.I)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def ring_wiring(path, stages):
    """Capacitance of each ring node n0 .. n(stages-1) in an extracted netlist, in F.

    Every capacitor with one plate on a piece of the node (NODE or NODE__*) counts once, to ground
    or to another net. The devices' own capacitance is in their models, so these go with the
    post-layout delay table, whose devices are written as the extracted netlist holds them.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"extracted netlist {path}: {error.strerror}") from None
    lines = []  # (first line number, text with its continuations)
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    nodes = [f"n{k}" for k in range(stages)]
    totals = dict.fromkeys(nodes, 0.0)
    found = dict.fromkeys(nodes, 0)
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise CurveError(f"{path}: capacitor line {number} is not 'C a b value': {line.strip()}")
        try:
            value = _farads(fields[3])
        except ValueError:
            raise CurveError(f"{path}: capacitor line {number} has no value: {line.strip()}") from None
        bases = [fields[1].split("__")[0], fields[2].split("__")[0]]
        if bases[0] == bases[1]:
            continue
        for base in bases:
            if base in totals:
                totals[base] += value
                found[base] += 1
    missing = [node for node in nodes if not found[node]]
    if missing:
        raise CurveError(f"{path}: no capacitor on ring node {', '.join(missing)}, so it is not an extracted ring")
    return tuple(totals[node] for node in nodes)


# ONE DESIGN

def geometry_of(design, delay_table):
    """The delay table's geometry whose stage devices are the design's."""
    try:
        return delay_table.find(design.devices)
    except lut.LutError as error:
        raise CurveError(f"{design.path}: {error}") from None


def predicted(design, models, wiring=None):
    """Curve of every corner of models for a design file; wiring per ring node in F, or the models'."""
    geometry = geometry_of(design, next(iter(models.values())).tables.delay)
    vcs = design.control_points()
    curves = {}
    for name, model in models.items():
        try:
            curves[name] = predict.curve(model, design.devices, geometry, design.stages, vcs,
                                         design.f_ref_ghz * 1e9, wiring)
        except (predict.PredictError, lut.LutError) as error:
            raise CurveError(f"{design.name} at {name}: {error}") from None
    return geometry, curves


def write_csv(path, curves):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(CSV_COLUMNS)
        for name, found in curves.items():
            for point in found.points:
                out.writerow([name, f"{point.vc:.6g}", f"{point.f_hz * 1e-9:.6g}", f"{point.i_core_a * 1e3:.6g}"])
    return path


def plot(path, curves, title, f_ref_ghz=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for name, found in curves.items():
        axes.plot([p.vc for p in found.points], [p.f_hz * 1e-9 for p in found.points], marker="o", markersize=3,
                  label=name)
    if f_ref_ghz:
        axes.axhline(f_ref_ghz, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, metadata={"Software": None})
    pyplot.close(figure)
    return path


def row_lines(curves):
    """Rows per corner, and VDS minus the saturation voltage of MPV, MPS and MNS at the highest VCTRL."""
    lines = [f"{'corner':<8} {'f_low':>7} {'f_high':>7} {'lin %':>6} {'I mA':>6}   {'MPV':>6} {'MPS':>6} {'MNS':>6}"]
    for name, found in curves.items():
        cells = [found.rows[key] for key in predict.ROWS]
        margins = (found.mpv_margin_v, found.mps_margin_v, found.mns_margin_v)
        lines.append(f"{name:<8} " + " ".join("   none" if v is None else f"{v:7.3f}" for v in cells[:2])
                     + " " + " ".join("  none" if v is None else f"{v:6.3f}" for v in cells[2:])
                     + "   " + " ".join(f"{v:+6.3f}" for v in margins))
    return lines


# COMMAND

def open_models(spec_path, corners=None):
    try:
        spec = sizing.read_spec(spec_path)
        if spec.topology != "starved":
            raise sizing.SpecError(f"{spec.path}: the tables and the prediction cover the per-stage starved ring only, "
                                   f"not topology {spec.topology!r} (abode:rail:tool)")
        if corners:
            unknown = sorted(set(corners) - set(spec.corners))
            if unknown:
                raise sizing.SpecError(f"corners {unknown} are not among the spec's {', '.join(spec.corners)}")
            spec = replace(spec, corners=tuple(c for c in spec.corners if c in corners))
        return spec, sizing.open_models(spec)
    except sizing.SpecError as error:
        raise CurveError(str(error)) from None


def post_layout(models):
    """The same corners read from the delay tables of post-layout devices, for an extracted netlist."""
    try:
        return {name: predict.Model(model.tables, model.vdd, model.wiring_f, post_layout=True)
                for name, model in models.items()}
    except predict.PredictError as error:
        raise CurveError(str(error)) from None


def load_design(path):
    try:
        design = design_file.load(path)
    except (design_file.DesignError, kit.KitError) as error:
        raise CurveError(str(error)) from None
    if design.topology != "starved":
        raise CurveError(f"{path}: the prediction covers the per-stage starved ring only, not topology "
                         f"{design.topology!r} (abode:rail:tool)")
    return design


def command(design_path, spec_path, corners=None, extracted=None, out="build/predict", stream=None):
    """abode predict: returns the exit status."""
    stream = stream or sys.stdout
    try:
        design = load_design(design_path)
        spec, models = open_models(spec_path, corners)
        wiring = ring_wiring(extracted, design.stages) if extracted else None
        if extracted:
            models = post_layout(models)
        started = clock.perf_counter()
        geometry, curves = predicted(design, models, wiring)
        took = clock.perf_counter() - started
    except CurveError as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2
    if wiring is None:
        source = f"{spec.target['wiring_ff']:g} fF on every ring node, the spec's floorplan figure"
    else:
        source = ("extracted " + ", ".join(f"n{k} {c * 1e15:.2f} fF" for k, c in enumerate(wiring))
                  + ", devices as extracted")
    stem = design.name + ("_extracted" if extracted else "")
    table = write_csv(Path(out) / f"{stem}.csv", curves)
    picture = plot(Path(out) / f"{stem}.png", curves, f"{design.name}, geometry {geometry}, {source}",
                   design.f_ref_ghz)
    print(f"predict: {design.name}, geometry {geometry}, wiring {source}", file=stream)
    print(f"predict: {len(curves)} corners of {len(design.control_points())} points in {took * 1e3:.1f} ms",
          file=stream)
    print("predict: I at 1.47 GHz; saturation margins in V at the highest VCTRL", file=stream)
    for line in row_lines(curves):
        print(f"predict: {line}", file=stream)
    for name, found in curves.items():
        for reason in found.reasons:
            print(f"predict: {name}: {reason}", file=stream)
    print(f"wrote {table}\nwrote {picture}", file=stream)
    return 0
