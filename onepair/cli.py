"""Command line: onepair CELL --kit K ... [-o FILE.gds]"""

import argparse
import contextlib
import os
import sys

from . import netlist
from .blocks import Bias, Opamp
from .blocks.bias import has_cascode
from .blocks.opamp import SizesError
from .kits import Kit, KitError
from .primitives import CapArray, Mirror, Mos, Pair, Resistor
from .primitives.mim import Mim
from .primitives.patterns import PatternError


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def _output(arguments):
    """The GDS to write: -o as given, or build/CELL_KIT.gds in the current folder."""
    return _checked_output(arguments.output or os.path.join("build", f"{arguments.command}_{Kit(arguments.kit).short_name}.gds"),
                           ".gds")


def _checked_output(path, suffix):
    """The output path, once it ends in `suffix` and the folder above it can be made and written."""
    if not path.endswith(suffix):
        raise UsageError(f"output {path} must end in {suffix}")
    folder = os.path.dirname(os.path.abspath(path))
    existing = folder
    while not os.path.exists(existing):
        existing = os.path.dirname(existing)
    if not os.path.isdir(existing):
        raise UsageError(f"output folder {folder} cannot be made, since {existing} is a file")
    if not os.access(existing, os.W_OK):
        raise UsageError(f"output folder {existing} cannot be written")
    return path


def _cell_name(arguments):
    return arguments.name or os.path.splitext(os.path.basename(arguments.output))[0]


def _kit(arguments):
    return Kit(arguments.kit, devices=getattr(arguments, "devices", "own"))


def _made_folders(path):
    """Create the folders missing above `path`, returning them deepest first."""
    made = []
    folder = os.path.dirname(os.path.abspath(path))
    while not os.path.isdir(folder):
        made.append(folder)
        folder = os.path.dirname(folder)
    for folder in reversed(made):
        os.mkdir(folder)
    return made


def _write(output, files):
    """Write each (path, writer) in turn, making the folders above `output` first.

    A failure removes what was written and the folders made, so a refusal leaves no file.
    """
    made = []
    written = []
    try:
        made = _made_folders(output)
        for path, writer in files:
            writer(path)
            written.append(path)
    except BaseException as error:
        for path in reversed(written):
            with contextlib.suppress(OSError):
                os.unlink(path)
        for folder in made:
            with contextlib.suppress(OSError):
                os.rmdir(folder)
        if isinstance(error, OSError):
            raise UsageError(f"output {output} cannot be written: {error.strerror or error}") from None
        raise


def _mirror(arguments):
    kit = _kit(arguments)
    name = _cell_name(arguments)
    mirror = Mirror(kit, ratio=arguments.ratio, w=arguments.w, l=arguments.l, pattern=arguments.pattern,
                    dummies=arguments.dummies, device=arguments.device, name=name)
    schematic = netlist.mirror(kit, arguments.ratio, arguments.w, arguments.l, arguments.pattern, arguments.device, name,
                               arguments.dummies)
    cell = mirror.build()
    title = f"{name}: {arguments.device} mirror {arguments.ratio} on {kit.name}, written by onepair.netlist"
    return cell, schematic, title


def _mos(arguments):
    kit = _kit(arguments)
    name = _cell_name(arguments)
    cell = Mos(kit, device=arguments.device, w=arguments.w, l=arguments.l, fingers=arguments.fingers, name=name).build()
    schematic = netlist.mos(kit, arguments.device, arguments.w, arguments.l, arguments.fingers, name)
    title = f"{name}: {arguments.device} of {arguments.fingers} fingers on {kit.name}, written by onepair.netlist"
    return cell, schematic, title


def _pair(arguments):
    kit = _kit(arguments)
    name = _cell_name(arguments)
    pair = Pair(kit, device=arguments.device, w=arguments.w, l=arguments.l, fingers=arguments.fingers,
                quad=arguments.quad, ring=arguments.ring, dummies=arguments.dummies, name=name)
    schematic = netlist.pair(kit, arguments.device, arguments.w, arguments.l, arguments.fingers, name, arguments.quad,
                             arguments.dummies)
    cell = pair.build()
    layout = "cross-quad" if arguments.quad else "one-row"
    title = f"{name}: {arguments.device} {layout} pair of {arguments.fingers} fingers a device on {kit.name}, written by onepair.netlist"
    return cell, schematic, title


def _resistor(arguments):
    kit = Kit(arguments.kit)
    name = _cell_name(arguments)
    cell = Resistor(kit, w=arguments.w, l=arguments.l, name=name).build()
    schematic = netlist.resistor(kit, arguments.w, arguments.l, name)
    title = f"{name}: poly resistor W {arguments.w:g} um L {arguments.l:g} um on {kit.name}, written by onepair.netlist"
    return cell, schematic, title


def _caparray(arguments):
    kit = _kit(arguments)
    name = _cell_name(arguments)
    array = CapArray(kit, unit=arguments.unit, groups=arguments.groups, dummies=arguments.dummies, name=name)
    cell = array.build()
    schematic = netlist.caparray(array, name)
    title = (f"{name}: MIM array {array.label()} of {arguments.unit:g} fF units with {arguments.dummies} dummy ring(s) "
             f"on {kit.name}, written by onepair.netlist")
    return cell, schematic, title


def _mim(arguments):
    kit = _kit(arguments)
    name = _cell_name(arguments)
    cell = Mim(kit, w=arguments.w, l=arguments.l, name=name).build()
    schematic = netlist.mim(kit, arguments.w, arguments.l, name)
    title = f"{name}: MIM capacitor W {arguments.w:g} um L {arguments.l:g} um on {kit.name}, written by onepair.netlist"
    return cell, schematic, title


def _bias(arguments):
    kit = Kit(arguments.kit)
    name = _cell_name(arguments)
    for option, value in (("--cascode-w", arguments.cascode_w), ("--cascode-l", arguments.cascode_l)):
        if value is not None and not has_cascode(kit):
            raise UsageError(f"{option}: the bias reference on {kit.name} has no cascode leg")
    reference = Bias(kit, i_ua=arguments.i, cascode_w=arguments.cascode_w, cascode_l=arguments.cascode_l,
                     resistor=arguments.resistor, name=name)
    schematic = netlist.bias(reference)
    cell = reference.build()
    title = (f"{name}: beta-multiplier reference of {arguments.i:g} uA at the typical corner on {kit.name}, "
             f"written by onepair.netlist")
    return cell, schematic, title


def _opamp(arguments):
    """Write the op-amp's schematic alone, since its layout is not drawn yet."""
    kit = Kit(arguments.kit)
    output = _checked_output(arguments.output or os.path.join("build", f"opamp_{kit.short_name}.spice"), ".spice")
    amplifier = Opamp.from_file(arguments.sizes, arguments.kit)
    text = netlist.opamp(amplifier)
    title = (f"opamp: two-stage Miller op-amp from {arguments.sizes} on {kit.name}, Rz {amplifier.rz_ohm:.0f} ohm, "
             f"written by onepair.netlist")
    _write(output, [(output, lambda path: netlist.write(text, path, title))])
    print(f"onepair: wrote {output}")
    return 0


COMMANDS = {"mirror": _mirror, "mos": _mos, "pair": _pair, "resistor": _resistor, "caparray": _caparray, "mim": _mim, "bias": _bias}


def parser():
    top = Parser(prog="onepair", description="Analog layout primitives on klayout.db.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    mirror = commands.add_parser("mirror", help="ratioed current mirror")
    _device_arguments(mirror)
    mirror.add_argument("--ratio", required=True, help="input to outputs, such as 1:4 or 1:4:12")
    mirror.add_argument("--pattern", default="ABBA", help="ABBA, ABAB or a unit string such as BBABB")
    mirror.add_argument("--dummies", type=int, default=1, help="dummy units at each end of every row")

    mos = commands.add_parser("mos", help="one multi-finger device in its guard ring")
    _device_arguments(mos)
    mos.add_argument("--fingers", type=int, default=1)

    pair = commands.add_parser("pair", help="differential pair, one row or cross-quad")
    _device_arguments(pair)
    pair.add_argument("--fingers", type=int, required=True, help="fingers of each device, even")
    pair.add_argument("--quad", action="store_true", help="cross-coupled quad in two rows")
    pair.add_argument("--ring", help="guard ring, ptap for nmos and ntap for pmos (the default)")
    pair.add_argument("--dummies", type=int, default=1, help="dummy units at each end of every row")

    resistor = commands.add_parser("resistor", help="poly resistor of a fixed width in its guard ring")
    resistor.add_argument("--kit", required=True)
    resistor.add_argument("--w", type=float, required=True, help="W in um, one of the kit's fixed widths")
    resistor.add_argument("--l", type=float, required=True, help="L of the resistor body in um")
    _output_arguments(resistor)

    caparray = commands.add_parser("caparray", help="unit MIM capacitors about a common centroid")
    caparray.add_argument("--kit", required=True)
    caparray.add_argument("--unit", type=float, required=True, help="capacitance of one unit in fF")
    caparray.add_argument("--groups", required=True, help="units of each top plate, such as 4:4 or 2:4:2")
    caparray.add_argument("--dummies", type=int, default=1, help="rings of dummy units around the array")
    _devices_argument(caparray)
    _output_arguments(caparray)

    mim = commands.add_parser("mim", help="one MIM capacitor")
    mim.add_argument("--kit", required=True)
    mim.add_argument("--w", type=float, required=True, help="W of the MIM in um")
    mim.add_argument("--l", type=float, required=True, help="L of the MIM in um")
    _devices_argument(mim)
    _output_arguments(mim)

    opamp = commands.add_parser("opamp", help="two-stage Miller op-amp from a sizes file (schematic only, no layout yet)")
    opamp.add_argument("--kit", required=True)
    opamp.add_argument("--sizes", required=True, help="TOML file of the decision variables and operating-point estimates")
    opamp.add_argument("-o", "--output", help="schematic to write (default: build/opamp_KIT.spice)")
    size = commands.add_parser("size", help="sizing of the op-amp: --compare SIZES puts its hand equations beside ngspice")
    size.add_argument("--kit", required=True)
    size.add_argument("--compare", metavar="SIZES",
                      help="sizes file to simulate through signoff's benches at every corner and to compare with the equations")
    size.add_argument("--figures", metavar="FOLDER",
                      help="read the runs of an earlier --compare in FOLDER (build/size/STEM) instead of running signoff")
    size.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff (default 2)")
    size.add_argument("-o", "--output", help="Markdown file to write (default: print the tables)")
    bias = commands.add_parser("bias", help="beta-multiplier bias reference with its start-up")
    bias.add_argument("--kit", required=True)
    bias.add_argument("--i", type=float, required=True, help="reference current in uA at the typical corner, 2 to 20")
    bias.add_argument("--cascode-w", type=float, help="W of the cascode leg's diode in um (SG13G2 only, 0.3 unless given)")
    bias.add_argument("--cascode-l", type=float, help="L of the cascode leg's diode in um (SG13G2 only, 3.5 unless given)")
    bias.add_argument("--resistor", help="poly resistor of the core: res_high_po on SKY130, rppd on SG13G2 (rhigh is refused)")
    _output_arguments(bias)
    return top


def _devices_argument(command):
    command.add_argument("--devices", choices=["own", "pcell"], default="own",
                         help="devices of our own drawing or the kit's PCells")


def _output_arguments(command):
    command.add_argument("--name", help="top cell and subcircuit name (default: the output's stem)")
    command.add_argument("-o", "--output", help="GDS to write (default: build/CELL_KIT.gds); the schematic goes beside it as .spice")


def _device_arguments(command):
    command.add_argument("--kit", required=True)
    command.add_argument("--device", choices=["nmos", "pmos"], default="nmos")
    command.add_argument("--w", type=float, required=True, help="W of one finger in um")
    command.add_argument("--l", type=float, required=True, help="L in um")
    _devices_argument(command)
    _output_arguments(command)


def _join_values(argv):
    """Keep a value such as '-1:4' with its option, which argparse would take for an option itself."""
    joined = []
    for item in argv:
        if joined and joined[-1] in VALUE_OPTIONS and item.startswith("-"):
            joined[-1] = f"{joined[-1]}={item}"
        else:
            joined.append(item)
    return joined


VALUE_OPTIONS = ("--ratio", "--w", "--l", "--dummies", "--fingers", "--unit", "--groups", "--i", "--cascode-w", "--cascode-l", "-j")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:
        from .checks.__main__ import main as check
        return check(argv[1:])
    try:
        arguments = parser().parse_args(_join_values(argv))
        if arguments.command == "opamp":
            return _opamp(arguments)
        if arguments.command == "size":
            from .sizing import compare
            return compare.command(arguments)
        output = arguments.output = _output(arguments)
        cell, schematic, title = COMMANDS[arguments.command](arguments)
        spice = os.path.splitext(output)[0] + ".spice"
        _write(output, [(output, cell.write), (spice, lambda path: netlist.write(schematic, path, title))])
    except (UsageError, KitError, PatternError, SizesError, ValueError, OSError) as error:
        print(f"onepair: error: {error}", file=sys.stderr)
        return 2
    print(f"onepair: wrote {output} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
