"""Placement and wiring of a block from its parts.

PMOS parts stand in a top row and every other part in a bottom row, with one routing channel
between the rows. Each block net has one horizontal track in the channel on the second metal
above the trunks, and every pin reaches its track by a vertical wire on the metal between.
"""

import klayout.db as db

from ..cell import Cell
from ..kits.drawing import grown_to_area
from ..route import RouteError, Router, Track

# step of the search for a free column
STEP_NM = 50

# columns tried on each side before a pin is given up
SEARCH_STEPS = 400


def assemble(kit, name, parts, ports):
    """The block's cell: every part placed as a child cell, the nets wired, the ports labelled."""
    return Assembly(kit, name, parts, ports).build()


class Access:
    """One part pin that the block wires, in block coordinates.

    `outer` is the part's guard ring, `row` is "top" or "bottom", and `left` is the right edge
    of the part beside it in the row, the limit of the fan-out on the left.
    """

    def __init__(self, part, pin, net, layer, box, outer, row, left):
        self.part = part
        self.pin = pin
        self.net = net
        self.layer = layer
        self.box = box
        self.outer = outer
        self.row = row
        self.left = left

    def __repr__(self):
        return f"Access({self.part.name}.{self.pin} on {self.net})"


class Assembly:
    # Between parts and between a row and the channel. Well to well (nwell.2a on SKY130)
    # and well to diffusion need far less; the fan-out of a part comes on top of it.
    part_gap = 2000

    def __init__(self, kit, name, parts, ports):
        self.kit = kit
        self.name = name
        self.parts = list(parts)
        self.ports = list(ports)
        self.pad = kit.role("metal1")
        self.trunk = kit.role("metal2")
        metals = list(kit.routing)
        above = metals[metals.index(self.trunk) + 1 :]
        if len(above) < 2:
            raise RouteError(f"kit {kit.name} has no two metals above {self.trunk} for block wiring")
        self.riser, self.channel_layer = above[0], above[1]

    def build(self):
        kit = self.kit
        cell = Cell(kit, self.name)
        router = Router(cell)
        self.cell, self.router = cell, router
        if router.horizontal(self.riser) or not router.horizontal(self.channel_layer):
            raise RouteError(f"block wiring needs {self.riser} vertical and {self.channel_layer} horizontal")
        self.riser_width = router.width(self.riser)
        self.riser_pitch = router.landing_width(self.riser) + router.spacing(self.riser)

        built = [(part, part.primitive(kit).build()) for part in self.parts]
        nets = self._wired_nets(built)

        # rows and channel
        bottom = [(part, part_cell) for part, part_cell in built if part.device != "pmos"]
        top = [(part, part_cell) for part, part_cell in built if part.device == "pmos"]
        order = self._channel_order(built, nets)
        placed = self._place_row(bottom, nets, lambda box: -box.top)
        self.tracks = router.channel_past(self.channel_layer, order, self.part_gap, 1)
        channel_top = router.extent(self.tracks)[1]
        placed += self._place_row(top, nets, lambda box: channel_top + self.part_gap - box.bottom)

        # parts
        accesses = []
        for part, part_cell, trans, row, left in placed:
            child = cell.layout.create_cell(part.name)
            child.copy_tree(part_cell.top)
            cell.top.insert(db.CellInstArray(child.cell_index(), trans))
            for layer, shapes in part_cell.routed.items():
                for net, box in shapes:
                    router.block(part.net(net), layer, box.transformed(trans))
            accesses += self._accesses(part, part_cell, trans, row, left, nets)
        self._strip_labels()

        # wiring
        columns = {}
        trunks = [access for access in accesses if access.layer == self.trunk]
        pads = [access for access in accesses if access.layer != self.trunk]
        for row in ("bottom", "top"):
            for part, _, _, part_row, _ in placed:
                if part_row == row:
                    self._staircase([access for access in trunks if access.part is part], columns)
        for access in sorted(pads, key=lambda access: access.box.width()):
            self._pad(access, columns)

        # channel and pins
        for net in order:
            if net not in columns:
                raise RouteError(f"net {net} has no pin in any part")
            box = self._channel_wire(net, columns[net])
            if net in self.ports:
                cell.add_pin(net, self.channel_layer, box)
        router.check()
        return cell

    # nets and floorplan

    def _wired_nets(self, built):
        """Block nets on two or more part pins, and the ports."""
        count = {}
        for part, part_cell in built:
            for pin in part_cell.pins:
                if pin.name in part.nets:
                    net = part.net(pin.name)
                    count[net] = count.get(net, 0) + 1
        missing = [port for port in self.ports if port not in count]
        if missing:
            raise RouteError(f"ports {', '.join(missing)} are on no part pin")
        return {net for net, number in count.items() if number > 1} | set(self.ports)

    def _channel_order(self, built, nets):
        """Nets of the bottom row's pins low in the channel and those of the top row high, so few risers cross."""
        share = {}
        for part, part_cell in built:
            for pin in part_cell.pins:
                net = part.net(pin.name)
                if pin.name in part.nets and net in nets:
                    above, total = share.get(net, (0, 0))
                    share[net] = (above + (part.device == "pmos"), total + 1)
        return sorted(share, key=lambda net: share[net][0] / share[net][1])

    def _place_row(self, row_parts, nets, lift):
        """Parts side by side from x = 0, each after room for the fan-out of its trunks."""
        placed = []
        x = 0
        left = None
        for part, part_cell in row_parts:
            box = part_cell.bbox()
            trunks = sum(1 for pin in part_cell.pins
                         if pin.layer == self.trunk and pin.name in part.nets and part.net(pin.name) in nets)
            fan_out = (trunks + 1) * self.riser_pitch if trunks else 0
            trans = db.Trans(x + fan_out - box.left, lift(box))
            row = "top" if part.device == "pmos" else "bottom"
            placed.append((part, part_cell, trans, row, left))
            left = box.transformed(trans).right
            x = left + self.part_gap
        return placed

    def _accesses(self, part, part_cell, trans, row, left, nets):
        ring = [segment.transformed(trans) for segment in part_cell.ring]
        outer = db.Box()
        for segment in ring:
            outer += segment
        if outer.empty():
            outer = part_cell.bbox().transformed(trans)
        found = []
        for pin in part_cell.pins:
            net = part.net(pin.name)
            if pin.name not in part.nets or net not in nets:
                continue
            box = pin.box.transformed(trans)
            if ring and box == ring[0]:
                # the ring on its side towards the channel
                box = ring[1] if row == "bottom" else ring[0]
            found.append(Access(part, pin.name, net, pin.layer, box, outer, row, left))
        return found

    def _strip_labels(self):
        """Pin shapes and labels of the parts go, so that only the block's own name its nets."""
        layout = self.cell.layout
        for pin_layer, label_layer in self.kit.pin_layers.values():
            for layer in (pin_layer, label_layer):
                index = layout.find_layer(*layer)
                if index is not None:
                    layout.clear_layer(index)

    # pin access

    def _column(self, x):
        return Track(self.riser, False, x, self.riser_width, 0, 0)

    def _rise(self, router, access, x, y):
        """Vertical wire from a landing at (x, y) to the net's track, and the via onto it."""
        column = self._column(x)
        track = self.tracks[access.net]
        router.wire(access.net, column, y, track.cut)
        router.via(access.net, x, track.cut, self.riser, self.channel_layer, [column, track])

    def _landing(self, layer, lower, upper):
        """Size of the via landing on `layer` for the cut between `lower` and `upper`."""
        _, size_rule, below, above = self.kit.vias[(lower, upper)]
        box = self.router.landing(layer, 0, 0, self.kit.rule(size_rule), below if layer == lower else above)
        return box.width(), box.height()

    def _staircase(self, accesses, columns):
        """Trunks out past the left of the ring, each dropping to its riser left of the one below it.

        A drop's landing is wider than the trunk, so it is kept flush with the trunk's top edge and
        grows downwards only, where the trunk below has already ended further right.
        """
        _, height = self._landing(self.trunk, self.trunk, self.riser)
        start = None
        for access in sorted(accesses, key=lambda access: access.box.center().y):
            box = access.box
            width = box.height()
            center = box.center().y
            drop = center + width // 2 - height // 2
            trunk = Track(self.trunk, True, center, width, 0, 0)

            def draw(router, x):
                router.wire(access.net, trunk, x, box.right)
                router.via(access.net, x, drop, self.trunk, self.riser, [trunk, self._column(x)])
                self._rise(router, access, x, drop)

            first = access.outer.left - self.riser_pitch // 2
            if start is not None:
                first = min(first, start - self.riser_pitch)
            first = first // self.kit.grid * self.kit.grid
            limit = access.left if access.left is not None else first - SEARCH_STEPS * STEP_NM
            for x in range(first, limit, -STEP_NM):
                if self._try(access, lambda router: draw(router, x)):
                    start = x
                    columns.setdefault(access.net, []).append(x)
                    break
            else:
                raise RouteError(f"no room left of part {access.part.name} for the drop of pin {access.pin}")

    def _pad(self, access, columns):
        """A first-metal pin: a via on it, a lead on the trunk metal when the riser stands aside, and the riser."""
        box = access.box
        grid = self.kit.grid
        width, height = self._landing(self.pad, self.pad, self.trunk)
        low = -(-(box.left + width // 2) // grid) * grid
        high = (box.right - width // 2) // grid * grid
        if low > high:
            low = high = box.center().x // grid * grid
        if box.height() >= height:
            rows = [box.center().y // grid * grid]
        else:
            # the landing overhangs the pin on the channel's side first
            toward = box.bottom + height // 2 if access.row == "bottom" else box.top - height // 2
            away = box.top - height // 2 if access.row == "bottom" else box.bottom + height // 2
            rows = [toward, box.center().y // grid * grid, away]
        half_lead = self.router.width(self.trunk) // 2
        area = self.router.area(self.trunk)

        def draw(router, x_riser, x_pin, y):
            if x_riser == x_pin:
                router.via(access.net, x_pin, y, self.pad, self.riser, [self._column(x_riser)])
            else:
                router.via(access.net, x_pin, y, self.pad, self.trunk)
                lead = db.Box(min(x_pin, x_riser), y - half_lead, max(x_pin, x_riser), y + half_lead)
                router.stub(access.net, self.trunk, grown_to_area(lead, area, True, grid))
                router.via(access.net, x_riser, y, self.trunk, self.riser, [self._column(x_riser)])
            self._rise(router, access, x_riser, y)

        middle = min(max(box.center().x // grid * grid, low), high)
        reach = access.outer
        for step in range(2 * SEARCH_STEPS + 1):
            offset = (step + 1) // 2 * STEP_NM * (1 if step % 2 else -1)
            x_riser = middle + offset
            if not reach.left <= x_riser <= reach.right:
                continue
            x_pin = min(max(x_riser, low), high)
            for y in rows:
                if self._try(access, lambda router: draw(router, x_riser, x_pin, y)):
                    columns.setdefault(access.net, []).append(x_riser)
                    return
        raise RouteError(f"no free riser for pin {access.pin} of part {access.part.name}")

    def _try(self, access, draw):
        """Draw on a sketch first, and on the block only when nothing comes closer than a layer's spacing."""
        sketch = Router(Cell(self.kit, "sketch"))
        try:
            draw(sketch)
        except RouteError:
            return False
        for layer, shapes in sketch.shapes.items():
            spacing = self.router.spacing(layer)
            boxes = [box for _, box in shapes]
            for net, other in self.router.shapes.get(layer, ()):
                if not any(box.enlarged(spacing, spacing).overlaps(other) for box in boxes):
                    continue
                # A shape of the same net may join the new ones, but not stand closer than the spacing
                # apart. Two risers of one net never join, or their cuts onto the track would crowd.
                if net != access.net or layer == self.riser or not any(box.touches(other) for box in boxes):
                    return False
        draw(self.router)
        return True

    # channel

    def _channel_wire(self, net, xs):
        """The net's track from its first riser to its last, long enough for the layer's area rule.

        Its length is an even number of grid steps, so that a label at its centre is on the grid.
        """
        grid = self.kit.grid
        track = self.tracks[net]
        low, high = min(xs), max(xs)
        shortest = -(-self.router.area(self.channel_layer) // track.width)
        if high - low < shortest:
            grow = -(-(shortest - (high - low)) // (2 * grid)) * grid
            low, high = low - grow, high + grow
        if (high - low) % (2 * grid):
            high += grid
        return self.router.wire(net, track, low, high)
