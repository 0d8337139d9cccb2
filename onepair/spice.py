"""ngspice runs of our own, outside signoff: model lines for a kit and corner, and one batch run."""

import os
import re
import subprocess

from .kits import KitError

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)

# resistor and capacitor corner names of each kit, by signoff's names
SKY130_RESCAP = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
SG13G2_RES = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
SG13G2_CAP = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(root):
        raise KitError("PDK_ROOT is not set to a folder")
    return root


def header(kit, process="tt", temp=27, vdd=None, res="typ", cap=None, mismatch=False):
    """Model lines, temperature and the vdd parameter, as signoff writes them for one corner, with the
    kit's MOS mismatch switched on where `mismatch` is set."""
    root = pdk_root()
    cap = cap or res
    lines = []
    if kit.short_name == "sky130":
        combined = os.path.join(root, "sky130A/libs.tech/combined")
        res_name, rescap = SKY130_RESCAP[res]
        cap_name, _ = SKY130_RESCAP[cap]
        lines += [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                  ".param process_mc_factor=1", ".param mismatch_factor=1"]
        lines += [f".include {combined}/continuous/parameters_fet_{process}.spice",
                  f".include {combined}/continuous/parameters_res_{res_name}.spice",
                  f".include {combined}/continuous/parameters_cap_{cap_name}.spice"]
        lines += [f".include {combined}/continuous/models_{part}.spice"
                  for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        lines += [f".include {combined}/corners/{process}.spice",
                  f".include {combined}/corners/{process}/specialized_cells.spice",
                  f".include {combined}/rescap/res_{rescap}__cap_{rescap}.spice",
                  f".include {combined}/rescap/res_{rescap}__cap_{rescap}__lin.spice"]
        vdd = 1.8 if vdd is None else vdd
    else:
        models = os.path.join(root, "ihp-sg13g2/libs.tech/ngspice/models")
        lines += [f".lib {models}/cornerMOSlv.lib mos_{process}{'_mismatch' if mismatch else ''}",
                  f".lib {models}/cornerRES.lib {SG13G2_RES[res]}",
                  f".lib {models}/cornerCAP.lib {SG13G2_CAP[cap]}"]
        vdd = 1.2 if vdd is None else vdd
    lines += [".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def environment(kit, folder):
    """Environment of one ngspice run: one thread, and on SG13G2 the compiled models in a spiceinit."""
    variables = dict(os.environ, OMP_NUM_THREADS="1")
    if kit.short_name == "sg13g2":
        compiled = os.path.join(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi")
        init = os.path.join(folder, "spiceinit")
        os.makedirs(init, exist_ok=True)
        with open(os.path.join(init, ".spiceinit"), "w") as stream:
            for name in ("psp103.osdi", "r3_cmc.osdi"):
                stream.write(f"osdi {os.path.join(compiled, name)}\n")
        variables["SPICE_USERINIT_DIR"] = init
    return variables


def figures(output):
    """The `name = value` lines that a deck printed."""
    return {name: float(value) for name, value in FIGURE.findall(output)}


def command_bench(kit, command, netlist, folder, timeout=900):
    """Run a signoff command bench (a list of arguments) outside signoff, on `netlist` at the typical corner.

    The bench gets the environment that signoff gives it: the model lines, the netlist and its
    own run folder.
    """
    os.makedirs(folder, exist_ok=True)
    models = os.path.join(folder, "typical.spice")
    with open(models, "w") as stream:
        stream.write(header(kit))
    variables = environment(kit, folder)
    variables.update(SIGNOFF_HEADER=models, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder)
    return subprocess.run(command, capture_output=True, text=True, env=variables, timeout=timeout)


# instance prefix of each kit's MOS inside its model subcircuit, and its names of the parameters
# that differ between the kits
DEVICE_PARAMETERS = {
    "sky130": ("m", {"id": "id", "vdsat": "vdsat", "junction": "capbd"}),
    "sg13g2": ("n", {"id": "ids", "vdsat": "vdss", "junction": "cjd"}),
}


def device_parameter(kit, kind, instance, name):
    """ngspice's vector of an operating-point parameter (gm, gds, cgg, cdd, id, vdsat, junction)
    of the MOS of `kind` placed as the subcircuit instance `instance` (xdut.xpair_a1)."""
    prefix, names = DEVICE_PARAMETERS[kit.short_name]
    return f"@{prefix}.{instance}.{prefix}{kit.model(kind)}[{names.get(name, name)}]"


def base_net(name):
    """The schematic net of an extracted piece (tail__3 is a piece of tail)."""
    return name.split("__")[0]


class DeckError(Exception):
    pass


def signoff_paths():
    """The header, netlist and run folder that signoff hands a command bench, each of which must be there."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        paths[name] = os.environ.get(name)
        if not paths[name]:
            raise DeckError(f"{name} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(paths[name]):
            raise DeckError(f"{name} {paths[name]} is not a file")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def run_deck(deck, folder, timeout=1800, environment=None):
    """Run one deck in batch mode in its folder with one thread, keep its output in ngspice.out, and return stdout.

    A run of our own outside signoff passes the kit's `environment(kit, folder)`, which loads the
    SG13G2 models; a bench under signoff already has it.

    A failed run raises DeckError with the deck's own reasons (lines such as "loop bench: ...")
    first, since ngspice's closing lines can push them out of the tail that follows.
    """
    environment = dict(environment or os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except FileNotFoundError:
        raise DeckError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice ran past {timeout} s") from None
    with open(os.path.join(folder, "ngspice.out"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        reasons = [line for line in result.stdout.splitlines() if re.match(r"^\w+ bench: ", line)]
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise DeckError(f"ngspice exited with status {result.returncode}:\n" + "\n".join(reasons + [tail]))
    return result.stdout
