import argparse
import subprocess
import sys

from abode import characterise, check, curves
from abode import design as design_file
from abode import emit
from abode import lut as lut_tables
from abode import size as sizing
from abode.kit import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abode", description="Ring oscillator sizing for IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    emit_command = commands.add_parser("emit", help="write the netlist, the testbenches and the layout of a design")
    emit_command.add_argument("design")
    emit_command.add_argument("--out", default=".", help="folder that receives cells/ and benches/")
    emit_command.add_argument("--build", default="build", help="folder that receives layout/ and gds/")
    emit_command.add_argument("--no-layout", action="store_true", help="write the netlist and benches only")
    lut_command = commands.add_parser("lut", help="build the gm/ID, delay and rppd tables of every corner")
    lut_command.add_argument("spec", nargs="?", default="specs/lut.toml")
    lut_command.add_argument("--out", default="build/lut", help="folder that receives one folder per corner")
    lut_command.add_argument("--corner", action="append", help="build this corner only (repeatable)")
    lut_command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    lut_command.add_argument("--keep-waves", action="store_true", help="keep the wrdata files of the table runs")
    size_command = commands.add_parser("size", help="size the ring from a spec and the lookup tables")
    size_command.add_argument("spec", nargs="?", default="specs/ringvco.toml")
    size_command.add_argument("--out", help="design file to write (default: designs/NAME.toml)")
    size_command.add_argument("--stages", type=int, help="stage count in place of the spec's, for the stage-count study")
    predict_command = commands.add_parser("predict", help="frequency and core current against VCTRL from the tables")
    predict_command.add_argument("design")
    predict_command.add_argument("--spec", default="specs/ringvco_starved.toml", help="sizing spec that names the tables")
    predict_command.add_argument("--corner", action="append", help="this corner only (repeatable)")
    predict_command.add_argument("--extracted", help="extracted netlist whose ring node capacitances replace the spec's wiring")
    predict_command.add_argument("--out", default="build/predict", help="folder for NAME.csv and NAME.png")
    check_command = commands.add_parser("check", help="the prediction against ngspice's tune bench, within 10 %")
    check_command.add_argument("design")
    check_command.add_argument("--spec", default="specs/ringvco_starved.toml", help="sizing spec of the tables and the search")
    check_command.add_argument("--candidates", type=int, default=2, help="candidates of other width ratios (0 to 2)")
    check_command.add_argument("--extracted", help="extracted netlist of the design, also checked")
    check_command.add_argument("--extracted-runs", help="folder of CORNER/tune_NN.dat already run on that netlist")
    check_command.add_argument("--corner", action="append", help="this corner only (repeatable), while working")
    check_command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    check_command.add_argument("--out", default="build/check")
    check_command.add_argument("--pending", default="signoff/pending")
    check_command.add_argument("--report", help="markdown summary to write, for doc/")
    slice_command = commands.add_parser("slice", help="copy a small part of a table, for unit tests")
    slice_command.add_argument("table")
    slice_command.add_argument("out")
    for name, text in (("l", "lengths in um"), ("vgs", "VGS in V"), ("vds", "VDS in V"), ("vsb", "VSB in V"),
                       ("geometry", "geometry names"), ("current_ua", "starving currents in uA"),
                       ("cap_ff", "added capacitances in fF")):
        slice_command.add_argument(f"--{name.replace('_', '-')}", dest=name, help=f"{text}, as a,b,c or a:b")
    args = parser.parse_args(argv)

    if args.command == "lut":
        return lut(args)
    if args.command == "size":
        return sizing.size(args.spec, args.out, stages=args.stages)
    if args.command == "predict":
        return curves.command(args.design, args.spec, args.corner, args.extracted, args.out)
    if args.command == "check":
        return check.check(args.design, args.spec, args.extracted, args.extracted_runs, args.candidates, args.jobs,
                           args.out, args.pending, args.corner, args.report,
                           "abode " + " ".join(sys.argv[1:] if argv is None else argv))
    if args.command == "slice":
        return table_slice(args, argv)
    try:
        design = design_file.load(args.design)
        for path in emit.emit(design, args.out, args.build, with_layout=not args.no_layout):
            print(f"wrote {path}")
    except (design_file.DesignError, KitError, ValueError) as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2
    except subprocess.CalledProcessError as error:
        print(f"abode: {error.cmd[0]} failed with status {error.returncode}", file=sys.stderr)
        return 1
    return 0


def table_slice(args, argv):
    picks = {name: getattr(args, name) for name in ("l", "vgs", "vds", "vsb", "geometry", "current_ua", "cap_ff")
             if getattr(args, name) is not None}
    command = "abode " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        print(f"wrote {lut_tables.slice_table(args.table, args.out, command, picks)}")
    except lut_tables.LutError as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2
    return 0


def lut(args):
    if args.jobs is not None and args.jobs < 1:
        print("abode: --jobs must be 1 or more", file=sys.stderr)
        return 2
    try:
        spec = characterise.read_spec(args.spec)
    except characterise.CharacteriseError as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2
    try:
        passed = characterise.build(spec, args.out, args.jobs, args.corner, args.keep_waves)
    except (characterise.CharacteriseError, KitError) as error:
        print(f"abode: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
