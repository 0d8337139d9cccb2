"""Process kits: layer maps, rule tables and device drawing."""

import math

from .errors import KitError
from . import sg13g2, sg13g2_pcell, sky130

_KITS = {module.NAME: module for module in (sky130, sg13g2)}
KNOWN_KITS = tuple(sorted(_KITS))

# kit modules whose devices can also be placed from the kit's own PCell library
_PCELL_DRAWING = {module.KIT: module for module in (sg13g2_pcell,)}
DEVICE_DRAWINGS = ("own", "pcell")

# klayout.db holds coordinates in 32 bits
LARGEST_NM = 2**31 - 1


class Kit:
    """A process kit by name, such as Kit("sky130").

    `devices` is "own" for MOS and MIM devices of our own drawing, or "pcell" for the
    kit's PCells, which only a kit with a PCell library offers.
    """

    def __init__(self, name, devices="own"):
        if name not in _KITS:
            raise KitError(f"unknown kit '{name}' (known kits: {', '.join(KNOWN_KITS)})")
        self.module = _KITS[name]
        self.name = name
        if devices not in DEVICE_DRAWINGS:
            raise KitError(f"devices must be one of {', '.join(DEVICE_DRAWINGS)}, not {devices!r}")
        self.drawing = devices
        self.drawer = self.module
        if devices == "pcell":
            if self.module not in _PCELL_DRAWING:
                raise KitError(f"kit '{name}' has no PCell library, so it cannot place PCell devices")
            self.drawer = _PCELL_DRAWING[self.module]
            self.drawer.library()
        self.short_name = self.module.__name__.rsplit(".", 1)[-1]
        self.grid = self.module.GRID
        self.layers = self.module.LAYERS
        self.pin_layers = self.module.PIN_LAYERS
        self.rules = self.module.RULES
        self.devices = self.module.DEVICES
        self.taps = self.module.TAPS
        self.routing = self.module.ROUTING
        self.vias = self.module.VIAS
        self.cut_rules = self.module.CUT_RULES
        self.cuts = self.module.CUTS
        self.metals = self.module.METALS
        self.connections = self.module.CONNECTIONS
        self.mos_layers = self.module.MOS_LAYERS
        self.gate_layers = self.module.GATE_LAYERS
        self.ring_devices = self.module.RING_DEVICES
        self.tap_width = self.module.TAP_WIDTH
        self.ring_layers = self.module.RING_LAYERS
        self.roles = self.module.ROLES
        self.role_rules = self.module.ROLE_RULES

    def __repr__(self):
        return f"Kit({self.name!r})"

    def rule(self, name):
        return self.rules[name]

    def role(self, name):
        """The kit's layer for a part that the primitives name (metal1, metal2, spine, local, well)."""
        return self.roles[name]

    def role_rule(self, name):
        """The rule value for a quantity that the primitives name, or 0 where the kit has none."""
        rule = self.role_rules[name]
        return 0 if rule is None else self.rules[rule]

    def model(self, kind):
        return self.devices[kind]["model"]

    def size(self, nm):
        """A size in nm as the kit's model cards take it on an instance line."""
        return f"{nm / 1000:g}{self.module.SIZE_SUFFIX}"

    def nm(self, microns, what="value"):
        """Microns to integer nm, which must land on the manufacturing grid."""
        if isinstance(microns, bool) or not isinstance(microns, (int, float)):
            raise KitError(f"{what} {microns!r} is not a number of um")
        if not math.isfinite(microns):
            raise KitError(f"{what} {microns:g} um is not a finite size")
        if abs(microns) * 1000 > LARGEST_NM:
            raise KitError(f"{what} {microns:g} um does not fit the layout's 32-bit coordinates (at most {LARGEST_NM / 1000:g} um)")
        value = round(microns * 1000)
        if abs(value - microns * 1000) > 1e-6 or value % self.grid:
            raise KitError(f"{what} {microns} um is not on the {self.grid} nm grid")
        return value

    def model_range(self, kind, label):
        """Smallest and largest W of one finger, or L, in nm that the device's model cards cover (holes aside)."""
        return self.module.MODEL_RANGES[self.model(kind)][label.lower()]

    def _card_text(self, kind, label):
        low, high = self.model_range(kind, label)
        finger = " a finger" if label == "W" else ""
        return f"the {self.model(kind)} card covers {label} {low / 1000:g} to {high / 1000:g} um{finger}"

    def mos_size(self, kind, w, l):
        """W of one finger and L in um, as nm, once they meet the kit's rules and its model card."""
        self._known(kind)
        for label, value in (("W", w), ("L", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KitError(f"{label} {value!r} is not a number of um")
            _, high = self.model_range(kind, label)
            if not math.isfinite(value) or abs(value) * 1000 > high:
                raise KitError(f"{label} {value:g} um is out of range ({self._card_text(kind, label)})")
        w_nm, l_nm = self.nm(w, "W"), self.nm(l, "L")
        self.check_size(kind, w_nm, l_nm)
        return w_nm, l_nm

    def _known(self, kind):
        if kind not in self.devices:
            raise KitError(f"unknown device '{kind}' (known: {', '.join(sorted(self.devices))})")

    def check_size(self, kind, w_nm, l_nm):
        self._known(kind)
        for label, value, (rule, minimum) in (("W", w_nm, self.devices[kind]["w_min"]), ("L", l_nm, self.devices[kind]["l_min"])):
            if value < minimum:
                raise KitError(f"{label} {value / 1000:g} um is under the {self.name} minimum of {minimum / 1000:g} um "
                               f"(rule {rule}; {self._card_text(kind, label)})")
            low, high = self.model_range(kind, label)
            if not low <= value <= high:
                raise KitError(f"{label} {value / 1000:g} um is out of range ({self._card_text(kind, label)})")
        for w_low, w_high, l_low, l_high, reason in self.module.MODEL_RANGES[self.model(kind)]["holes"]:
            if w_low <= w_nm <= w_high and l_low <= l_nm <= l_high:
                raise KitError(f"W {w_nm / 1000:g} um with L {l_nm / 1000:g} um falls in a hole of the {self.model(kind)} card, "
                               f"W {w_low / 1000:g} to {w_high / 1000:g} um by L {l_low / 1000:g} to {l_high / 1000:g} um, "
                               f"where ngspice stops on the {reason}")

    def mos(self, layout, kind, w_nm, l_nm, fingers=1, name=None):
        self.check_size(kind, w_nm, l_nm)
        return self.drawer.draw_mos(layout, kind, w_nm, l_nm, fingers, name)

    def check_resistor(self, w_nm, l_nm):
        self.module.check_resistor(w_nm, l_nm)

    def resistor_model(self, w_nm):
        return self.module.resistor_model(w_nm)

    def resistor_parameters(self, w_nm, l_nm):
        """Instance parameters of one resistor in the schematic, after its model name."""
        return self.module.resistor_parameters(w_nm, l_nm)

    def resistor_ohms(self, w_nm, l_nm):
        """Hand value of a resistor at the typical corner, from the sheet and head values of the kit's card."""
        self.check_resistor(w_nm, l_nm)
        return self.module.resistor_ohms(w_nm, l_nm)

    def resistor_length(self, w_um, ohms):
        """Length in um, on the grid, of a resistor of W `w_um` whose hand value is `ohms`."""
        w_nm = self.nm(w_um, "W")
        per_um = self.module.resistor_ohms(w_nm, 2000) - self.module.resistor_ohms(w_nm, 1000)
        heads = self.module.resistor_ohms(w_nm, 1000) - per_um
        length = round(1000 * (ohms - heads) / per_um / self.grid) * self.grid
        self.check_resistor(w_nm, length)
        return length / 1000

    def resistor(self, layout, w_nm, l_nm, name=None):
        self.check_resistor(w_nm, l_nm)
        return self.module.draw_resistor(layout, w_nm, l_nm, name)

    def mim_minimum(self):
        """Smallest MIM side in nm, with the rule that sets it."""
        return self.module.MIM["w_min"]

    def mim_minimum_area(self):
        """Smallest MIM area in nm2 with the rule that sets it, or None where the kit has no such rule."""
        return self.module.MIM["area_min"]

    def mim_smallest_square(self):
        """Side in nm of the smallest square MIM on the grid, with the rule that sets it."""
        rule, side = self.mim_minimum()
        if self.mim_minimum_area():
            area_rule, area = self.mim_minimum_area()
            root = math.isqrt(area - 1) + 1
            by_area = -(-root // self.grid) * self.grid
            if by_area > side:
                rule, side = area_rule, by_area
        return rule, side

    def mim_maximum(self):
        """Largest MIM area in nm2, with the rule that sets it, or None where the kit sets none."""
        return self.module.MIM["area_max"]

    def check_mim(self, w_nm, l_nm):
        rule, minimum = self.mim_minimum()
        for label, value in (("W", w_nm), ("L", l_nm)):
            if isinstance(value, bool) or not isinstance(value, int) or value % self.grid:
                raise KitError(f"MIM {label} {value!r} nm is not a whole number on the {self.grid} nm grid")
            if value < minimum:
                raise KitError(f"MIM {label} {value / 1000:g} um is under the {self.name} minimum of {minimum / 1000:g} um ({rule})")
        if self.mim_minimum_area():
            rule, area = self.mim_minimum_area()
            if w_nm * l_nm < area:
                raise KitError(f"MIM of {w_nm / 1000:g} by {l_nm / 1000:g} um has an area of {w_nm * l_nm / 1e6:g} um2, "
                               f"under the {self.name} minimum of {area / 1e6:g} um2 ({rule})")
        largest = self.mim_maximum()
        if largest and w_nm * l_nm > largest[1]:
            raise KitError(f"MIM of {w_nm / 1000:g} by {l_nm / 1000:g} um is over the {self.name} largest area of "
                           f"{largest[1] / 1e6:g} um2 ({largest[0]})")

    def mim(self, layout, w_nm, l_nm, name=None):
        self.check_mim(w_nm, l_nm)
        return self.drawer.draw_mim(layout, w_nm, l_nm, name)

    def mim_layer(self, plate):
        """Routing layer of the MIM's bottom or top plate."""
        return self.module.MIM_ARRAY[plate]

    def mim_rule(self, name):
        """Largest of the rules (or values in nm) that the kit lists for one MIM array quantity, 0 where it lists none."""
        values = [entry if isinstance(entry, int) else self.rules[entry] for entry in self.module.MIM_ARRAY[name]]
        return max(values, default=0)

    def mim_model(self):
        return self.module.MIM["model"]

    def mim_capacitance(self, w_nm, l_nm):
        """MIM capacitance in fF at the typical corner, from the kit's model card."""
        return self.module.mim_capacitance(w_nm, l_nm)

    def tap(self, layout, cell, kind, box):
        return self.module.draw_tap(layout, cell, kind, box)
