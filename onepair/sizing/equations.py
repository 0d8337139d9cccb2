"""Hand equations of the op-amp at one corner, from the device tables.

The node voltages of the follower at VDD/2 are solved first, with every current scaled by the
reference's factor at the corner. Every gm, gds and capacitance is then read from the tables at
the device's own bias, and the figures follow from the usual two-stage expressions.
"""

import cmath
import math

from ..blocks.bias import has_cascode
from ..primitives import patterns
from ..primitives.caparray import unit_side
from . import corners as corner_table
from .tables import Table, TableError, path, read_rows, root

LOAD_F = 2e-12

# the reference's legs beside the output leg: both core branches, the sense copy of a quarter,
# and on SG13G2 the cascode leg of a quarter
CORE_LEGS = 2.0
SENSE_LEG = 0.25
CASCODE_LEG = 0.25


def _log_interpolated(points, l_um):
    """Linear interpolation in log L over (L, value) pairs, held at the ends."""
    points = sorted(points)
    if l_um <= points[0][0]:
        return points[0][1]
    if l_um >= points[-1][0]:
        return points[-1][1]
    for (l0, v0), (l1, v1) in zip(points, points[1:]):
        if l0 <= l_um <= l1:
            fraction = (math.log(l_um) - math.log(l0)) / (math.log(l1) - math.log(l0))
            return v0 + fraction * (v1 - v0)
    raise TableError(f"L {l_um:g} um falls between no two rows")


class Equations:
    """The tables of one kit, read once, and the op-amp's figures at any corner."""

    def __init__(self, kit_name, folder=None):
        from ..kits import KNOWN_KITS, Kit
        # the kit's own name (ihp-sg13g2) or its short one (sg13g2)
        names = {Kit(name).short_name: name for name in KNOWN_KITS}
        self.kit = Kit(names.get(kit_name, kit_name))
        short = self.kit.short_name
        self.table = Table(short, None if folder is None else f"{folder}/{short}.csv")
        self.corners = {corner["name"]: corner for corner in corner_table.read(self.kit.name)}
        missing = [name for name in self.corners if name not in self.table.corners]
        if missing:
            raise TableError(f"the {short} device table has no corner {', '.join(missing)}")
        self.mismatch = {}
        mismatch_path = path(short, "mismatch") if folder is None else f"{folder}/{short}_mismatch.csv"
        header = ("device", "l_um", "w_um", "samples", "sigma_weak_mv", "gm_id_weak", "sigma_strong_mv",
                  "gm_id_strong", "a_vt_mv_um", "a_beta_pct_um")
        for row in read_rows(mismatch_path, header):
            values = dict(zip(header, row))
            self.mismatch.setdefault(values["device"], []).append(
                (float(values["l_um"]), float(values["a_vt_mv_um"]), float(values["a_beta_pct_um"])))
        passives_path = path(short, "passives") if folder is None else f"{folder}/{short}_passives.csv"
        header = ("corner", "resistor_ohms", "resistor_factor", "capacitor_ff", "capacitor_factor")
        self.passives = {}
        for row in read_rows(passives_path, header):
            self.passives[row[0]] = (float(row[2]), float(row[4]))
        missing = [name for name in self.corners if name not in self.passives]
        if missing:
            raise TableError(f"the {short} passives table has no corner {', '.join(missing)}")

    def predict(self, amplifier, corner_name):
        """Every figure of the op-amp at one corner, keyed as the benches print them."""
        if corner_name not in self.corners:
            raise TableError(f"no corner {corner_name!r} in the {self.kit.name} tables (known: {', '.join(self.corners)})")
        return Point(self, amplifier, self.corners[corner_name]).figures()


class Transistor:
    """One device of the op-amp: its table slice, total W and finger count, and its bias once solved."""

    def __init__(self, table, kind, corner, l_um, fingers, finger_um, temperature_c=27.0):
        self.kind = kind
        self.l_um = l_um
        self.fingers = fingers
        self.w_um = fingers * finger_um
        self.temperature_c = temperature_c
        self.slice = table.device(kind, corner, l_um, temperature_c)
        self.values = None

    def copy(self):
        """The same device with no bias fixed, for a second operating point."""
        twin = Transistor.__new__(Transistor)
        twin.__dict__.update(self.__dict__, values=None)
        return twin

    def current(self, vgs, vds, vsb=0.0):
        return self.w_um * self.slice.current(vgs, vds, vsb)

    def vgs_for(self, current_ua, vds=None, vsb=0.0, diode=False, clamp=False):
        return self.slice.vgs_for(current_ua / self.w_um, vds=vds, vsb=vsb, diode=diode, clamp=clamp)

    def bias(self, vgs, vds, vsb=0.0):
        """Fix the operating point; every W-scaled column is then the device's total, in uA, uS and fF.
        A point outside the table fails, since its values would be those of the table's edge."""
        if not self.slice.inside(vgs, vds, vsb):
            raise TableError(f"{self.kind} of L {self.l_um:g} um at VGS {vgs:.3f} V, VDS {vds:.3f} V, VSB {vsb:.3f} V "
                             f"at {self.slice.corner} lies outside the table")
        values = self.slice.at(vgs, vds, vsb)
        self.values = {name: value * self.w_um if name.endswith("_um") else value for name, value in values.items()}
        self.values.update(vgs=vgs, vds=vds, vsb=vsb)
        return self

    def __getitem__(self, name):
        aliases = {"id": "id_ua_um", "gm": "gm_us_um", "gmb": "gmb_us_um", "gds": "gds_us_um", "cgg": "cgg_ff_um",
                   "cgd": "cgd_ff_um", "cgb": "cgb_ff_um", "cdd": "cdd_ff_um"}
        return self.values[aliases.get(name, name)]


def _count(part, letter):
    parameters = part.parameters
    units = parameters["pattern"]
    if part.kind == "mirror":
        units = patterns.resolve(parameters["ratio"], parameters["pattern"])
    return units.count(letter)


def _bisect(function, low, high, what):
    """Root of a function that rises from low to high."""
    try:
        return root(function, low, high)
    except TableError:
        raise TableError(f"{what} has no solution between {low:.3g} and {high:.3g} V") from None


class Point:
    """The op-amp at one corner: node voltages, small-signal values and figures."""

    def __init__(self, equations, amplifier, corner):
        self.equations = equations
        self.amplifier = amplifier
        self.kit = equations.kit
        self.corner = corner
        self.vdd = corner["vdd"]
        self.vcm = self.vdd / 2
        self.iref = amplifier.sizes["ibias_ua"] * corner["factor"]
        self.cascode = has_cascode(self.kit)
        table, name = equations.table, corner["name"]

        def device(part_name, letter="A", kind=None, l_um=None):
            part = amplifier.part(part_name)
            kind = kind or (amplifier.pair_device if part_name == "pair" else part.parameters["device"])
            return Transistor(table, kind, name, l_um or part.parameters["l"], _count(part, letter), part.parameters["w"],
                              corner["temp"])

        self.m1, self.m2 = device("pair", "A"), device("pair", "B")
        self.m3, self.m4 = device("load", "A"), device("load", "B")
        self.m8, self.m5 = device("tail", "A"), device("tail", "B")
        self.m6, self.m7 = device("driver"), device("sink")
        if self.cascode:
            self.m7c = device("cascode")
            bias = amplifier.bias
            # the diode is drawn narrow, where the threshold moves, so its own sweep is read
            diode_kind = "nmos_narrow" if "nmos_narrow" in table.grid["devices"] else "nmos"
            self.diode = Transistor(table, diode_kind, name, bias.cascode_l, 1, bias.cascode_w, corner["temp"])
        resistor_factor, capacitor_factor = equations.passives[name]
        self.rz = resistor_factor * sum(
            self.kit.resistor_ohms(self.kit.nm(part.parameters["w"]), self.kit.nm(part.parameters["l"]))
            for part in amplifier.parts if part.kind == "resistor")
        cc = amplifier.part("cc").parameters
        side = unit_side(self.kit, cc["unit"])
        self.cc_design_ff = sum(cc["groups"]) * self.kit.mim_capacitance(side, side)
        self.cc_ff = capacitor_factor * self.cc_design_ff
        self.solve()

    # operating point

    def solve(self):
        vdd, vcm = self.vdd, self.vcm
        m1, m2, m3, m4, m5, m6, m7, m8 = self.m1, self.m2, self.m3, self.m4, self.m5, self.m6, self.m7, self.m8
        self.vgs8 = m8.vgs_for(self.iref, diode=True)
        if self.cascode:
            self.vcas = self.diode.vgs_for(self.iref * CASCODE_LEG, diode=True)
        point = self.balance(vcm)
        self.__dict__.update(point)
        self.vmirror = vdd - self.vsg3
        vout, vtail = vcm, self.vtail

        # small-signal values at the solved bias
        m1.bias(vcm + self.vos - vtail, self.vmirror - vtail, vtail)
        m2.bias(vcm - vtail, self.vstage1 - vtail, vtail)
        m3.bias(self.vsg3, self.vsg3)
        m4.bias(self.vsg3, vdd - self.vstage1)
        m5.bias(self.vgs8, vtail)
        m8.bias(self.vgs8, self.vgs8)
        m6.bias(self.vsg6, vdd - vout)
        if self.cascode:
            m7.bias(self.vgs8, self.vsink)
            self.m7c.bias(self.vcas - self.vsink, vout - self.vsink, self.vsink)
            self.diode.bias(self.vcas, self.vcas)
        else:
            m7.bias(self.vgs8, vout)
        self.i5 = m5["id"]

    def balance(self, vcm, offset=None):
        """The follower settled with its input at vcm: second stage, tail, mirror and the offset
        that balances stage1 (or the given offset), as a dict of node voltages and currents."""
        vdd = self.vdd
        m1, m2, m4, m5, m6 = self.m1, self.m2, self.m4, self.m5, self.m6
        point = {}

        # second stage
        vout = vcm
        if self.cascode:
            point["vsink"] = self.sink_node(vout)
            point["i7"] = self.m7.current(self.vgs8, point["vsink"])
        else:
            point["i7"] = self.m7.current(self.vgs8, vout)
        point["vsg6"] = m6.vgs_for(point["i7"], vds=vdd - vout)
        stage1 = point["vstage1"] = vdd - point["vsg6"]

        # first stage
        def first_stage(vos):
            def tail_excess(vtail):
                vsg3 = self.load_vsg(vcm, vos, vtail)
                i1 = m1.current(vcm + vos - vtail, vdd - vsg3 - vtail, vtail)
                i2 = m2.current(vcm - vtail, stage1 - vtail, vtail)
                return m5.current(self.vgs8, vtail) - i1 - i2
            vtail = _bisect(tail_excess, 1e-4, vcm - 0.02, "the tail node")
            vsg3 = self.load_vsg(vcm, vos, vtail)
            i2 = m2.current(vcm - vtail, stage1 - vtail, vtail)
            i4 = m4.current(vsg3, vdd - stage1)
            return vtail, vsg3, i2, i4

        def imbalance(vos):
            _, _, i2, i4 = first_stage(vos)
            return i4 - i2

        point["vos"] = _bisect(imbalance, -0.1, 0.1, "the systematic offset") if offset is None else offset
        point["vtail"], point["vsg3"], _, _ = first_stage(point["vos"])
        return point

    def load_vsg(self, vcm, vos, vtail):
        """VSG of the diode M3 that carries M1's current, which itself depends on M1's drain."""
        m1, m3 = self.m1, self.m3
        vsg3 = m3.vgs_for(m1.current(vcm + vos - vtail, 0.5 * self.vdd - vtail, vtail), diode=True, clamp=True)
        for _ in range(4):
            vds1 = max(self.vdd - vsg3 - vtail, 0.0)
            vsg3 = m3.vgs_for(m1.current(vcm + vos - vtail, vds1, vtail), diode=True, clamp=True)
        return vsg3

    def pair_gm_id(self, vcm):
        """gm/ID of M1 in 1/V with the follower settled at vcm, where its tail or drain may run short of headroom."""
        try:
            point = self.balance(vcm)
        except TableError:
            # a follower that cannot balance at this level is taken at zero offset
            point = self.balance(vcm, offset=0.0)
        vtail = point["vtail"]
        vmirror = self.vdd - point["vsg3"]
        values = self.m1.slice.at(vcm + point["vos"] - vtail, max(vmirror - vtail, 0.0), vtail)
        return values["gm_us_um"] / values["id_ua_um"]

    # small-signal figures

    def output_conductance(self, m7=None, m7c=None):
        """Conductance of the sink at the output in uS, through the cascode on SG13G2."""
        m7 = m7 or self.m7
        if not self.cascode:
            return m7["gds"]
        m7c = m7c or self.m7c
        return m7c["gds"] * m7["gds"] / (m7c["gm"] + m7c["gmb"] + m7c["gds"] + m7["gds"])

    def capacitances(self):
        """C1, C2, the node of the mirror and Cc in F, with M6's gate-drain capacitance moved to Cc."""
        m1, m2, m3, m4, m6, m7 = self.m1, self.m2, self.m3, self.m4, self.m6, self.m7
        sink = self.m7c if self.cascode else m7
        c1 = m6["cgg"] - m6["cgd"] + m2["cdd"] + m4["cdd"]
        c2 = 1e15 * LOAD_F + m6["cdd"] - m6["cgd"] + sink["cdd"] + self.input_capacitance()
        cm = m3["cgg"] + m3["cdd"] - 2 * m3["cgd"] + m4["cgg"] + m1["cdd"]
        cc = self.cc_ff + m6["cgd"]
        return c1 * 1e-15, c2 * 1e-15, cm * 1e-15, cc * 1e-15

    def pair_transconductance(self):
        """The first stage's transconductance in uS: M2's gm, and M1's through the mirror, which
        loses the share of M1's current that the mirror node's own conductances take."""
        m1, m2, m3, m4 = self.m1, self.m2, self.m3, self.m4
        mirror = m4["gm"] / (m3["gm"] + m3["gds"] + m1["gds"])
        return 0.5 * (m1["gm"] * mirror + m2["gm"])

    def input_capacitance(self):
        """M1's gate as the follower's output sees it, in fF. The tail follows the gate by the share k
        of M1's gm in the tail's conductance, so only 1 - k of the gate-source capacitance is charged."""
        m1, m2, m5 = self.m1, self.m2, self.m5
        share = m1["gm"] / (m1["gm"] + m1["gmb"] + m1["gds"] + m2["gm"] + m2["gmb"] + m2["gds"] + m5["gds"])
        source = m1["cgg"] - m1["cgd"] - m1["cgb"]
        return m1["cgd"] + m1["cgb"] + (1 - share) * source

    def roots(self):
        """DC gain and the poles and zeros of the loop gain in rad/s.

        The second stage with Cc and Rz is the cubic 1 + a1 s + a2 s^2 + a3 s^3 of the two-stage
        Miller amplifier. Its roots p1, p2 and p_rz approach the closed forms (the Miller pole,
        gm6 Cc / (C1 C2 + Cc (C1 + C2)) and 1/(Rz C1)) while they lie far apart, and are solved
        exactly, since a long M6 brings p2 and p_rz within a factor of 3 of each other. They are
        solved once, at the point's bias.
        """
        if hasattr(self, "_roots"):
            return self._roots
        m2, m3, m4, m6 = self.m2, self.m3, self.m4, self.m6
        gain1 = self.pair_transconductance() / (m2["gds"] + m4["gds"])
        gain2 = m6["gm"] / (m6["gds"] + self.output_conductance())
        a0 = gain1 * gain2
        c1, c2, cm, cc = self.capacitances()
        gm3, gm6, rz = 1e-6 * m3["gm"], 1e-6 * m6["gm"], self.rz
        r1 = 1e6 / (m2["gds"] + m4["gds"])
        r2 = 1e6 / (m6["gds"] + self.output_conductance())
        a1 = r1 * (c1 + cc) + r2 * (c2 + cc) + gm6 * r1 * r2 * cc + rz * cc
        a2 = r1 * r2 * (c1 * c2 + cc * (c1 + c2)) + rz * cc * (r1 * c1 + r2 * c2)
        a3 = r1 * r2 * rz * c1 * c2 * cc
        first, second, third = _cubic_poles(a1, a2, a3)
        roots = {"p1": first, "p2": second, "p_rz": third, "p_mirror": gm3 / cm}
        roots["z_mirror"] = 2 * roots["p_mirror"]
        roots["z_rz"] = 1 / (cc * (1 / gm6 - rz))
        self._roots = a0, roots
        return self._roots

    def mirror(self, frequency):
        """The first stage's response over its DC value: half the signal direct through M2, half
        through the mirror's pole and M4's own transit phase. Without that phase it is the pole
        p_mirror with its zero at twice it."""
        a0, roots = self.roots()
        s = 2j * math.pi * frequency
        return (1 + cmath.exp(1j * self.transit(frequency, self.m4)) / (1 + s / roots["p_mirror"])) / 2

    def loop(self, frequency):
        """Loop gain of the follower at one frequency, the transit phases of M1 and M6 included."""
        a0, roots = self.roots()
        s = 2j * math.pi * frequency
        poles = math.prod(1 + s / roots[name] for name in ("p1", "p2", "p_rz"))
        gain = a0 * self.mirror(frequency) * (1 - s / roots["z_rz"]) / poles
        return gain * cmath.exp(1j * (self.transit(frequency, self.m1) + self.transit(frequency, self.m6)))

    def phase(self, frequency):
        """Continuous phase of the loop gain in rad. Every pole lies in the left half-plane, so the
        phase of each factor stays within (-180, 180) deg and the sum needs no unwrapping."""
        a0, roots = self.roots()
        s = 2j * math.pi * frequency
        lag = sum(cmath.phase(1 + s / roots[name]) for name in ("p1", "p2", "p_rz"))
        return cmath.phase(self.mirror(frequency)) + cmath.phase(1 - s / roots["z_rz"]) - lag \
            + self.transit(frequency, self.m1) + self.transit(frequency, self.m6)

    def transit(self, frequency, device):
        """Phase of a device's y21 in rad, from its value at the table's frequency, tan(phase) growing with f."""
        reference = self.equations.table.grid["frequency_hz"]
        return math.atan(math.tan(math.radians(device["y21_deg"])) * frequency / reference)

    def crossing(self):
        low, high = 1e3, 1e10
        if abs(self.loop(low)) < 1:
            raise TableError("the loop gain is under 1 at 1 kHz")
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def network(self, frequency, fixed):
        """Node voltages of the op-amp's small-signal network at one frequency.

        Every MOS is its gm, gmb and gds with the table's capacitances (gate to source, drain and
        bulk, drain to bulk), Rz and Cc join stage1 to out, and CL loads out. `fixed` gives the AC
        voltage of vdd, inp and inn (or "out" for the follower); the reference's nets stay still.
        """
        s = 2j * math.pi * frequency
        nodes = ["tail", "mirror", "stage1", "zero", "out"] + (["sink"] if self.cascode else [])
        index = {name: position for position, name in enumerate(nodes)}
        inn = fixed["inn"]
        known = {"vdd": fixed["vdd"], "inp": fixed["inp"], "vss": 0.0, "nbias": 0.0, "cas": 0.0}
        if inn != "out":
            known["inn"] = inn
        size = len(nodes)
        matrix = [[0j] * size for _ in range(size)]
        vector = [0j] * size

        def net(name):
            return "out" if name == "inn" and inn == "out" else name

        def stamp(row, column, value):
            row, column = net(row), net(column)
            if row not in index:
                return
            if column in index:
                matrix[index[row]][index[column]] += value
            else:
                vector[index[row]] -= value * known[column]

        def admittance(a, b, value):
            stamp(a, a, value)
            stamp(a, b, -value)
            stamp(b, b, value)
            stamp(b, a, -value)

        def transistor(device, d, g, source, b):
            gm, gmb, gds = (1e-6 * device[name] for name in ("gm", "gmb", "gds"))
            for row, sign in ((d, 1), (source, -1)):
                stamp(row, g, sign * gm)
                stamp(row, b, sign * gmb)
                stamp(row, d, sign * gds)
                stamp(row, source, -sign * (gm + gmb + gds))
            cgd, cgb = 1e-15 * device["cgd"], 1e-15 * device["cgb"]
            admittance(g, source, s * (1e-15 * device["cgg"] - cgd - cgb))
            admittance(g, d, s * cgd)
            admittance(g, b, s * cgb)
            admittance(d, b, s * (1e-15 * device["cdd"] - cgd))

        transistor(self.m1, "mirror", "inn", "tail", "vss")
        transistor(self.m2, "stage1", "inp", "tail", "vss")
        transistor(self.m3, "mirror", "mirror", "vdd", "vdd")
        transistor(self.m4, "stage1", "mirror", "vdd", "vdd")
        transistor(self.m5, "tail", "nbias", "vss", "vss")
        transistor(self.m6, "out", "stage1", "vdd", "vdd")
        if self.cascode:
            transistor(self.m7, "sink", "nbias", "vss", "vss")
            transistor(self.m7c, "out", "cas", "sink", "vss")
        else:
            transistor(self.m7, "out", "nbias", "vss", "vss")
        admittance("stage1", "zero", 1 / self.rz)
        admittance("zero", "out", s * 1e-15 * self.cc_ff)
        admittance("out", "vss", s * LOAD_F)
        voltages = _solve(matrix, vector)
        return {name: voltages[position] for name, position in index.items()}

    def psrr(self, frequency=10e3):
        """Supply over output of the follower at 10 kHz, from the small-signal network."""
        vout = self.network(frequency, {"vdd": 1.0, "inp": 0.0, "inn": "out"})["out"]
        return -20 * math.log10(abs(vout))

    def cmrr(self, frequency=10.0):
        """Differential over common-mode gain at 10 Hz, open loop, from the small-signal network,
        which keeps the pair's unequal drain voltages."""
        differential = self.network(frequency, {"vdd": 0.0, "inp": 0.5, "inn": -0.5})["out"]
        common = self.network(frequency, {"vdd": 0.0, "inp": 1.0, "inn": 1.0})["out"]
        return 20 * math.log10(abs(differential / common))

    def slew(self):
        """Slower of the two edges in V/us."""
        return min(self.edges())

    def edges(self):
        """Rising and falling edge in V/us, each averaged over the bench's window from 35 % to 65 % of VDD.

        The step runs from VDD/4 to 3 VDD/4. On the rising edge M2 carries the tail into Cc with its
        gate at 3 VDD/4, and on the falling edge M1 does with its gate on the output, unless M7's
        current over Cc and the load is the smaller rate, where M6 turns off. At each output level
        the tail node is solved from the tables, so a tail or pair pushed toward triode by the
        input's level slows the edge.
        """
        c1, c2, cm, cc = self.capacitances()
        cc_f = 1e-15 * self.cc_ff
        vdd, low, high = self.vdd, 0.25 * self.vdd, 0.75 * self.vdd
        # Toward each end of the step the pair leaves slewing: it steers tanh(dV gm/ID / 2) of the
        # tail into Cc, dV being the input's lead over the output, with gm/ID of the follower
        # settled at the output's level.
        levels = [vdd * (0.35 + 0.3 * (index + 0.5) / 12) for index in range(12)]
        steering = {level: 0.5 * self.pair_gm_id(level) for level in levels}

        def rising(vout):
            def excess(vt):
                current = self.m5.current(self.vgs8, vt)
                driver = current * (1 + c2 / cc_f) + self.sink_current(vout)
                stage1 = vdd - self.m6.vgs_for(driver, vds=vdd - vout, clamp=True)
                return self.m2.current(high - vt, max(stage1 - vt, 0.0), vt) - current
            vt = _bisect(lambda vt: -excess(vt), 1e-3, high - 0.02, "the tail on the rising edge")
            return 1e-6 * self.m5.current(self.vgs8, vt) / cc_f * math.tanh((high - vout) * steering[vout])

        def falling(vout):
            def excess(vt):
                current = self.m5.current(self.vgs8, vt)
                mirror = vdd - self.m3.vgs_for(current, diode=True, clamp=True)
                return self.m1.current(vout - vt, max(mirror - vt, 0.0), vt) - current
            vt = _bisect(lambda vt: -excess(vt), 1e-4, vout - 0.02, "the tail on the falling edge")
            tail = self.m5.current(self.vgs8, vt)
            return min(1e-6 * tail / cc_f * math.tanh((vout - low) * steering[vout]),
                       1e-6 * self.sink_current(vout) / (cc_f + c2))

        def average(rate):
            return 1e-6 * 0.3 * vdd / sum(0.3 * vdd / len(levels) / rate(level) for level in levels)

        return average(rising), average(falling)

    def sink_node(self, vout):
        """The cascode's source with the output at vout, where M7 and M7c carry the same current."""
        return _bisect(lambda vs: self.m7.current(self.vgs8, vs) - self.m7c.current(self.vcas - vs, vout - vs, vs),
                       1e-4, max(min(vout, self.vcas) - 1e-4, 2e-4), "the cascode's source")

    def sink_current(self, vout):
        """M7's current in uA with the output at vout, through the cascode on SG13G2."""
        return self.m7.current(self.vgs8, self.sink_node(vout) if self.cascode else vout)

    def offset(self):
        """Mean and three sigma of the input offset in mV: the systematic term and the mismatch of
        the pair and of the load, each device's VGS spread holding its threshold and current-factor terms."""
        m1, m3 = self.m1, self.m3

        def sigma_vgs(device):
            rows = self.equations.mismatch[device.kind]
            a_vt = _log_interpolated([(l, vt) for l, vt, _ in rows], device.l_um)
            a_beta = _log_interpolated([(l, beta) for l, _, beta in rows], device.l_um)
            gm_id = device["gm"] / device["id"]
            area = device.w_um * device.l_um
            return math.sqrt(a_vt ** 2 + (10 * a_beta / gm_id) ** 2) / math.sqrt(area)

        pair = 2 * sigma_vgs(m1) ** 2
        load = 2 * sigma_vgs(m3) ** 2 * (m3["gm"] / m1["gm"]) ** 2
        return 1000 * self.vos, math.sqrt(pair + load)

    def headroom(self, side):
        """VDD less the highest output, or the lowest output, at which the open-loop gain is within
        6 dB of its value at VDD/2, in 5 mV steps with M7's current and M6's VSG solved at each."""
        middle = self.gain_at(self.vcm)
        step = 0.005 if side == "high" else -0.005
        vout, last = self.vcm, middle
        while 0.01 < vout + step < self.vdd - 0.01:
            try:
                gain = self.gain_at(vout + step)
            except TableError:
                gain = 0.0
            if gain < middle / 2:
                edge = vout + step * (last - middle / 2) / (last - gain)
                return self.vdd - edge if side == "high" else edge
            vout, last = vout + step, gain
        raise TableError(f"the open-loop gain stays within 6 dB up to the {side} end of the output")

    def gain_at(self, vout):
        """Open-loop gain with the output held at vout and the first stage's tail and mirror fixed."""
        vdd = self.vdd
        m2, m4, m6 = self.m2, self.m4, self.m6
        m7 = self.m7.copy()
        if self.cascode:
            m7c = self.m7c.copy()
            vsink = self.sink_node(vout)
            m7.bias(self.vgs8, vsink)
            m7c.bias(self.vcas - vsink, vout - vsink, vsink)
        else:
            m7c = None
            m7.bias(self.vgs8, vout)
        driver = m6.copy()
        vsg6 = driver.vgs_for(m7["id"], vds=vdd - vout)
        driver.bias(vsg6, vdd - vout)
        stage1 = vdd - vsg6
        second = m2.copy()
        second.bias(self.vcm - self.vtail, stage1 - self.vtail, self.vtail)
        load = m4.copy()
        load.bias(self.vsg3, vdd - stage1)
        return (second["gm"] / (second["gds"] + load["gds"])
                * driver["gm"] / (driver["gds"] + self.output_conductance(m7, m7c)))

    def area(self):
        """W L of every MOS of the op-amp and its reference, dummies included, plus Cc at the MIM density."""
        from .. import netlist
        kit = self.kit
        models = {kit.model(kind) for kind in kit.devices if "model" in kit.devices[kind]}
        total = 0.0
        for line in netlist.opamp(self.amplifier).splitlines():
            words = line.split()
            if len(words) > 5 and words[0].lower().startswith("x") and words[5] in models:
                sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                total += _microns(sizes["w"]) * _microns(sizes["l"])
        return total + self.cc_design_ff / kit.module.MIM["area_ff_um2"]

    def figures(self):
        a0, roots = self.roots()
        ugf = self.crossing()
        mean, sigma = self.offset()
        figures = {
            "iref_ua": self.iref,
            "dc_gain_db": 20 * math.log10(abs(self.loop(10.0))),
            "ugf_mhz": ugf / 1e6,
            "pm_deg": 180 + math.degrees(self.phase(ugf)),
            "gbw_mhz": 1e-6 * a0 * roots["p1"] / (2 * math.pi),
            "idd_ua": self.iref * (1 + CORE_LEGS + SENSE_LEG + (CASCODE_LEG if self.cascode else 0.0))
            + self.i5 + self.i7,
            "i5_ua": self.i5,
            "i7_ua": self.i7,
            "vmirror_v": self.vmirror,
            "vstage1_v": self.vstage1,
            "vos_low_mv": mean - 3 * sigma,
            "vos_high_mv": mean + 3 * sigma,
            "psrr_10k_db": self.psrr(),
            "cmrr_db": self.cmrr(),
            "sr_v_us": self.slew(),
            "headroom_high_v": self.headroom("high"),
            "headroom_low_v": self.headroom("low"),
            "area_um2": self.area(),
        }
        if self.cascode:
            figures["m7_sat_margin_mv"] = 1000 * (self.vsink - self.m7["vdsat_v"])
            figures["m7c_sat_margin_mv"] = 1000 * (self.vcm - self.vsink - self.m7c["vdsat_v"])
        return figures


def _cubic_poles(a1, a2, a3):
    """Poles (the negated roots, in rad/s) of 1 + a1 s + a2 s^2 + a3 s^3, lowest first.

    The lowest root, near -1/a1, is refined by Newton's method, and the other two follow from the
    quadratic left after dividing it out; they may be a complex pair.
    """
    def value(s):
        return 1 + s * (a1 + s * (a2 + s * a3))

    def slope(s):
        return a1 + s * (2 * a2 + 3 * s * a3)

    root = -1 / a1
    for _ in range(50):
        step = value(root) / slope(root)
        root -= step
        if abs(step) < 1e-12 * abs(root):
            break
    b = a2 + a3 * root
    c = a1 + b * root
    discriminant = cmath.sqrt(b * b - 4 * a3 * c)
    others = sorted(((-b + discriminant) / (2 * a3), (-b - discriminant) / (2 * a3)), key=abs)
    poles = [-root] + [-other for other in others]
    for pole in poles:
        if pole.real <= 0:
            raise TableError(f"the second stage has a pole at {pole / (2 * math.pi):.4g} Hz in the right half-plane")
    return [pole.real if abs(pole.imag) < 1e-9 * abs(pole) else pole for pole in poles]


def _microns(text):
    return float(text.rstrip("u"))


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if rows[column][column] == 0:
            raise TableError("the nodal equations are singular")
        for index in range(column + 1, size):
            factor = rows[index][column] / rows[column][column]
            for position in range(column, size + 1):
                rows[index][position] -= factor * rows[column][position]
    result = [0.0] * size
    for index in reversed(range(size)):
        result[index] = (rows[index][size] - sum(rows[index][k] * result[k] for k in range(index + 1, size))) \
            / rows[index][index]
    return result
