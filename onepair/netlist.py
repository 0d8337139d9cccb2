"""Schematic netlists, written from a cell's parameters and never from its layout."""

import os
import tempfile

from .primitives import CapArray, patterns
from .primitives.mirror import output_names, source_names


def _um(nm):
    return f"{nm / 1000:g}"


def mos_lines(kit, device, letter, count, nets, w_nm, l_nm, body):
    """One instance for each finger, so that no multiplier is needed."""
    model = kit.model(device)
    return [
        f"X{letter}{index} {nets['d']} {nets['g']} {nets['s']} {body} {model} w={kit.size(w_nm)} l={kit.size(l_nm)}"
        for index in range(1, count + 1)
    ]


def dummy_lines(kit, device, units, dummies, w_nm, l_nm, body, prefix=""):
    """The dummies at both ends of every row, every terminal on the body."""
    count = 2 * dummies * len(patterns.rows(units))
    model = kit.model(device)
    return [f"X{prefix}DUMMY{index} {body} {body} {body} {body} {model} w={kit.size(w_nm)} l={kit.size(l_nm)}"
            for index in range(1, count + 1)]


def mirror_lines(kit, ratio, w, l, pattern="ABBA", device="nmos", dummies=1, sources=None, net=str, prefix="",
                 body="b"):
    """Device lines of a mirror, its pin names passed through `net` and each instance name led by `prefix`."""
    ratio = patterns.parse_ratio(ratio)
    units = patterns.resolve(ratio, pattern)
    counts = patterns.counts(units)
    outputs = output_names(ratio)
    sources = source_names(ratio, sources)
    w_nm, l_nm = kit.mos_size(device, w, l)
    lines = []
    for index, letter in enumerate(patterns.LETTERS[: len(ratio)]):
        drain = "in" if index == 0 else outputs[index - 1]
        nets = {"d": net(drain), "g": net("in"), "s": net(sources[index])}
        lines += mos_lines(kit, device, prefix + letter, counts[letter], nets, w_nm, l_nm, body)
    return lines + dummy_lines(kit, device, units, dummies, w_nm, l_nm, body, prefix)


def mirror(kit, ratio, w, l, pattern="ABBA", device="nmos", name="mirror", dummies=1, sources=None):
    """Subcircuit of a mirror: unit A is the diode on pin in, B, C, ... drive out or out1, out2, ...

    Every source is on s, or on the pin that `sources` names for each device.
    """
    ratio = patterns.parse_ratio(ratio)
    ports = ["in"] + output_names(ratio) + list(dict.fromkeys(source_names(ratio, sources))) + ["b"]
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += mirror_lines(kit, ratio, w, l, pattern, device, dummies, sources)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(text, path, title):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(prefix=".onepair-", suffix=".spice", dir=folder)
    # mkstemp makes the file private; give it the mode that open() would
    mask = os.umask(0)
    os.umask(mask)
    try:
        with os.fdopen(handle, "w") as stream:
            os.fchmod(stream.fileno(), 0o666 & ~mask)
            stream.write(f"* {title}\n")
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path


def mos(kit, device, w, l, fingers, name="mos"):
    """Subcircuit of one multi-finger device, a line for each finger."""
    w_nm, l_nm = kit.mos_size(device, w, l)
    lines = [f".subckt {name} d g s b"]
    lines += mos_lines(kit, device, "M", fingers, {"d": "d", "g": "g", "s": "s"}, w_nm, l_nm, "b")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def pair(kit, device, w, l, fingers, name="pair", quad=False, dummies=1):
    """Subcircuit of a differential pair: device A on d1 and g1, device B on d2 and g2, common source s."""
    w_nm, l_nm = kit.mos_size(device, w, l)
    lines = [f".subckt {name} d1 d2 g1 g2 s b"]
    lines += mos_lines(kit, device, "A", fingers, {"d": "d1", "g": "g1", "s": "s"}, w_nm, l_nm, "b")
    lines += mos_lines(kit, device, "B", fingers, {"d": "d2", "g": "g2", "s": "s"}, w_nm, l_nm, "b")
    lines += dummy_lines(kit, device, "A/B" if quad else "A", dummies, w_nm, l_nm, "b")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def resistor_line(kit, w, l, instance, p, n, b):
    """One poly resistor instance: the fixed-width card with its body on b."""
    w_nm, l_nm = kit.nm(w, "W"), kit.nm(l, "L")
    kit.check_resistor(w_nm, l_nm)
    return f"{instance} {p} {n} {b} {kit.resistor_model(w_nm)} {kit.resistor_parameters(w_nm, l_nm)}"


def resistor(kit, w, l, name="resistor"):
    """Subcircuit of one poly resistor: the fixed-width card with its body on b."""
    lines = [f".subckt {name} p n b", resistor_line(kit, w, l, "XR1", "p", "n", "b"), f".ends {name}"]
    return "\n".join(lines) + "\n"


def mim(kit, w, l, name="mim"):
    """Subcircuit of one MIM capacitor, top plate first."""
    w_nm, l_nm = kit.nm(w, "W"), kit.nm(l, "L")
    kit.check_mim(w_nm, l_nm)
    lines = [f".subckt {name} top bot", f"XC1 top bot {kit.mim_model()} w={kit.size(w_nm)} l={kit.size(l_nm)}", f".ends {name}"]
    return "\n".join(lines) + "\n"


def caparray(array, name="caparray"):
    """Subcircuit of a unit-capacitor array: a line for each unit, top plate first, and the dummies shorted to bot."""
    kit = array.kit
    model = kit.mim_model()
    side = kit.size(array.side)
    lines = [f".subckt {name} {' '.join(array.ports)}"]
    counts = array.counts()
    for letter in array.letters:
        net = array.nets[letter]
        lines += [f"X{letter}{index} {net} bot {model} w={side} l={side}" for index in range(1, counts[letter] + 1)]
    lines += [f"XDUMMY{index} bot bot {model} w={side} l={side}" for index in range(1, array.dummy_count() + 1)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _part_lines(kit, part):
    """Device lines of one part of a block, on the block's nets, each name led by the part's."""
    parameters, net = part.parameters, part.net
    prefix = f"{part.name}_"
    if part.kind == "resistor":
        return [resistor_line(kit, parameters["w"], parameters["l"], f"X{prefix}R1", net("p"), net("n"), net("b"))]
    if part.kind == "caparray":
        array = CapArray(kit, **parameters)
        nets = {pin: net(pin) for pin in array.ports}
        lines = []
        for line in caparray(array).splitlines()[1:-1]:
            words = line.split()
            words[0] = f"X{prefix}{words[0][1:]}"
            words[1], words[2] = nets[words[1]], nets[words[2]]
            lines.append(" ".join(words))
        return lines
    if part.kind == "mirror":
        return mirror_lines(kit, parameters["ratio"], parameters["w"], parameters["l"], parameters.get("pattern", "ABBA"),
                            parameters["device"], parameters.get("dummies", 1), parameters.get("sources"), net, prefix,
                            net("b"))
    device = parameters["device"]
    w_nm, l_nm = kit.mos_size(device, parameters["w"], parameters["l"])
    body = net("b")
    if part.kind == "mos":
        nets = {terminal: net(terminal) for terminal in ("d", "g", "s")}
        return mos_lines(kit, device, f"{prefix}M", parameters["fingers"], nets, w_nm, l_nm, body)
    units = parameters["pattern"]
    counts = patterns.counts(units)
    lines = []
    for letter in sorted(counts):
        nets = {terminal: net(name) for terminal, name in parameters["nets"][letter].items()}
        lines += mos_lines(kit, device, prefix + letter, counts[letter], nets, w_nm, l_nm, body)
    return lines + dummy_lines(kit, device, units, parameters.get("dummies", 1), w_nm, l_nm, body, prefix)


def block(kit, name, ports, parts):
    """Flat subcircuit of a block: every part's devices on the block's nets, a line for each finger."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for part in parts:
        lines.append(f"* {part.name}")
        lines += _part_lines(kit, part)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def bias(reference):
    """Subcircuit of a bias reference (onepair.blocks.Bias), with the pins of its drawn cell."""
    return block(reference.kit, reference.name, reference.ports, reference.parts)


def opamp(amplifier):
    """The op-amp's subcircuit (onepair.blocks.Opamp) after the reference's, which it places."""
    reference = amplifier.bias
    text = bias(reference)
    body = block(amplifier.kit, amplifier.name, amplifier.ports, amplifier.parts)
    lines = body.splitlines()
    instance = f"Xbias {' '.join(amplifier.bias_nets())} {reference.name}"
    lines.insert(1, "* bias")
    lines.insert(2, instance)
    return text + "\n".join(lines) + "\n"
