import argparse
import subprocess
import sys

from abode import design as design_file
from abode import emit
from abode.kit import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abode", description="Ring oscillator sizing for IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    emit_command = commands.add_parser("emit", help="write the netlist, the testbenches and the layout of a design")
    emit_command.add_argument("design")
    emit_command.add_argument("--out", default=".", help="folder that receives cells/ and benches/")
    emit_command.add_argument("--build", default="build", help="folder that receives layout/ and gds/")
    emit_command.add_argument("--no-layout", action="store_true", help="write the netlist and benches only")
    args = parser.parse_args(argv)

    try:
        design = design_file.load(args.design)
        for path in emit.emit(design, args.out, args.build, with_layout=not args.no_layout):
            print(f"wrote {path}")
    except (design_file.DesignError, KitError) as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2
    except subprocess.CalledProcessError as error:
        print(f"abode: {error.cmd[0]} failed with status {error.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
