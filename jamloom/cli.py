import argparse
import sys
from pathlib import Path

from jamloom import kit

BUILD = Path("build")


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """Bad input ends in one line and exit code 2, with no usage block before it."""

    def error(self, message):
        raise InputError(message)


def number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def outputs(args, default):
    gds = Path(args.output) if args.output else BUILD / f"{default}.gds"
    if gds.suffix != ".gds":
        raise InputError(f"-o {gds}: the layout is written as a .gds file")
    return gds, gds.with_suffix(".spice")


def write(canvas, gds, spice, text):
    canvas.write(gds)
    spice.write_text(text)
    box = canvas.cell.dbbox()
    print(f"wrote {gds} ({canvas.cell.name}, {box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2)")
    print(f"wrote {spice}")


# COMMANDS
def pair(args):
    from jamloom import prims
    from jamloom.prims import netlist

    gds, spice = outputs(args, "pair")
    prims.pair_check(args.dev, args.w, args.l, args.nf, args.pattern, args.dummies, args.unbalanced)
    canvas, _ = prims.pair(args.dev, args.w, args.l, args.nf, args.pattern, args.dummies,
                           unbalanced=args.unbalanced, name=gds.stem)
    write(canvas, gds, spice, netlist.pair(gds.stem, args.dev, args.w, args.l, args.pattern, args.dummies))


def mirror(args):
    from jamloom import prims
    from jamloom.prims import netlist

    gds, spice = outputs(args, "mirror")
    _, pattern = prims.mirror_check(args.dev, args.ratio, args.w, args.l, args.dummies, args.centroid)
    canvas, _ = prims.mirror(args.dev, args.ratio, args.centroid, args.w, args.l, args.dummies, name=gds.stem)
    write(canvas, gds, spice, netlist.mirror(gds.stem, args.dev, args.ratio, args.w, args.l, pattern, args.dummies))


def caparray(args):
    from jamloom import prims
    from jamloom.prims import netlist

    gds, spice = outputs(args, "caparray")
    pattern = prims.caparray_check(args.dev, args.units, args.centroid, args.w, args.l)
    canvas, _ = prims.caparray(args.dev, args.units, args.centroid, args.shield, args.w, args.l, name=gds.stem)
    write(canvas, gds, spice, netlist.caparray(gds.stem, args.dev, args.units, args.w, args.l, pattern, args.shield))


def ring(args):
    from jamloom import prims
    from jamloom.prims import netlist

    gds, spice = outputs(args, "ring")
    prims.ring_check(args.kind)
    around = Path(args.around)
    if not around.is_file():
        raise InputError(f"--around {around}: no such GDS file")
    if around.resolve() == gds.resolve():
        raise InputError(f"-o {gds}: the ringed cell must not overwrite the GDS it rings")
    inner = around.with_suffix(".spice")
    if not inner.is_file():
        raise InputError(f"--around {around}: no netlist {inner} beside it, which the ring's netlist is made from")
    net = args.net or ("vss" if args.kind == "ptap" else "vdd")
    try:
        text = netlist.ring(gds.stem, inner.read_text(), args.kind, net)
    except ValueError as error:
        raise InputError(f"{inner}: {error}") from None
    canvas, _ = prims.ring_canvas(around, args.kind, net, gds.stem)
    write(canvas, gds, spice, text)


def cell(args):
    from jamloom import characterise

    config = characterise.load(args.config)
    return characterise.run(characterise.plan(config, args.name, args.corner, args.mc, args.signoff, args.out))


# ARGUMENTS
def sizes(command, width, default_width, length, default_length):
    """--w and --l in um, required where there is no default."""
    for flag, what, default in (("--w", width, default_width), ("--l", length, default_length)):
        if default is None:
            command.add_argument(flag, type=number, required=True, help=f"{what}, um")
        else:
            command.add_argument(flag, type=number, default=default, help=f"{what}, um, {default:g} unless given")


def parser():
    from jamloom.prims.caparray import SIDE
    from jamloom.prims.mirror import LENGTH, WIDTH

    top = Parser(prog="jamloom", description="Matched primitives of SG13G2 3.3 V devices, and the characterisation of a cell.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("pair", help="two matched devices, fingers in a pattern such as ABBA")
    command.add_argument("--dev", required=True)
    sizes(command, "finger width", None, "length", None)
    command.add_argument("--nf", type=whole, required=True, help="fingers of A and B together")
    command.add_argument("--pattern", required=True)
    command.add_argument("--dummies", type=whole, default=1, help="dummy fingers at each end")
    command.add_argument("--unbalanced", action="store_true", help="draw a pattern whose centroids differ")
    command.add_argument("-o", "--output")
    command.set_defaults(run=pair)

    command = commands.add_parser("mirror", help="a diode device and ratioed outputs")
    command.add_argument("--dev", required=True)
    command.add_argument("--ratio", required=True, help="diode first, such as 1:1:2")
    command.add_argument("--centroid", action="store_true")
    sizes(command, "unit width", WIDTH, "length", LENGTH)
    command.add_argument("--dummies", type=whole, default=1, help="dummy fingers at each end")
    command.add_argument("-o", "--output")
    command.set_defaults(run=mirror)

    command = commands.add_parser("caparray", help="capacitor units in two halves on a common plate")
    command.add_argument("--dev", required=True)
    command.add_argument("--units", type=whole, required=True)
    command.add_argument("--centroid", action="store_true")
    command.add_argument("--shield", action="store_true", help="vss ring and Metal4 plane")
    sizes(command, "unit width", SIDE, "unit length", SIDE)
    command.add_argument("-o", "--output")
    command.set_defaults(run=caparray)

    command = commands.add_parser("ring", help="a ptap or ntap ring around the cell of a GDS file")
    command.add_argument("--kind", required=True)
    command.add_argument("--around", required=True, help="GDS file with its netlist beside it")
    command.add_argument("--net", help="net of the ring: vss for ptap, vdd for ntap unless given")
    command.add_argument("-o", "--output")
    command.set_defaults(run=ring)

    command = commands.add_parser("cell", help="a cell's benches through signoff sim, at its corners")
    command.add_argument("name", metavar="CELL")
    command.add_argument("--corner", default="all", help="one corner of the configuration, or all")
    command.add_argument("--mc", type=whole, help="mismatch samples of the sampled bench, at the typical corner")
    command.add_argument("--signoff", action="store_true", help="then signoff run on the whole configuration")
    command.add_argument("--config", default="signoff/pe.toml")
    command.add_argument("--out", help="folder of the runs, default build/signoff/NAME.cell.CELL")
    command.set_defaults(run=cell)
    return top


def main(argv=None):
    from jamloom.characterise import CellError
    from jamloom.layout.draw import LayoutError
    from jamloom.prims import PrimitiveError, RingError

    try:
        args = parser().parse_args(argv)
        status = args.run(args)
    except (InputError, PrimitiveError, RingError, CellError, LayoutError, kit.KitError) as error:
        name = f"jamloom {args.command}" if "args" in locals() else "jamloom"
        print(f"{name}: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
