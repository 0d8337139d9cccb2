"""Manhattan wires on routing tracks, and via stacks, with a spacing check over every net."""

import klayout.db as db

from .kits.drawing import grown_to_area

# above this a net's wires are drawn at twice the minimum width
WIDE_CURRENT_UA = 100


class RouteError(ValueError):
    pass


class Track:
    """A wire's line across a channel.

    `side` is where its via landings grow past the wire's edge (-1 towards lower
    coordinates, +1 towards higher, 0 when the wire holds them).
    """

    def __init__(self, layer, horizontal, center, width, side, offset):
        self.layer = layer
        self.horizontal = horizontal
        self.center = center
        self.width = width
        self.side = side
        self.offset = offset

    @property
    def cut(self):
        """Across coordinate of every cut on this track."""
        return self.center + self.side * self.offset

    def __repr__(self):
        return f"Track({self.layer}, {self.center}, w={self.width}, side={self.side})"


class Router:
    """Draws the wires of a cell and records every shape with its net.

    Each layer has tracks at a pitch of its minimum width plus its minimum spacing,
    counted from the cell's origin.
    """

    def __init__(self, cell):
        self.cell = cell
        self.kit = cell.kit
        self.shapes = {}

    # layer rules

    def horizontal(self, layer):
        return self.kit.routing[layer][3] == "horizontal"

    def width(self, layer, current_ua=0):
        minimum = self.kit.rule(self.kit.routing[layer][0])
        return 2 * minimum if current_ua > WIDE_CURRENT_UA else minimum

    def spacing(self, layer):
        return self.kit.rule(self.kit.routing[layer][1])

    def pitch(self, layer):
        return self.width(layer) + self.spacing(layer)

    def area(self, layer):
        return self.kit.rule(self.kit.routing[layer][2])

    def track_at(self, layer, coordinate, direction=1):
        """Centre of the first track at or past `coordinate` in `direction`."""
        pitch = self.pitch(layer)
        if direction > 0:
            return -(-coordinate // pitch) * pitch
        return coordinate // pitch * pitch

    # via landings

    def _via(self, bottom, top):
        for (lower, upper), rule in self.kit.vias.items():
            if (lower, upper) == (bottom, top):
                return rule
        raise RouteError(f"no via between {bottom} and {top}")

    def ordered(self, first, second):
        """The two routing layers as (lower, upper)."""
        metals = list(self.kit.routing)
        return tuple(sorted((first, second), key=metals.index))

    def stack(self, bottom, top):
        """The routing layers from `bottom` to `top`, in order."""
        metals = list(self.kit.routing)
        low, high = metals.index(bottom), metals.index(top)
        if low >= high:
            raise RouteError(f"a via stack runs upwards, not from {bottom} to {top}")
        return metals[low : high + 1]

    def landing(self, layer, x, y, cut_size, enclosures):
        """Box of metal that encloses a cut centred on (x, y), longer along the layer's direction."""
        side, end = (self.kit.rule(name) for name in enclosures)
        minimum = self.kit.rule(self.kit.routing[layer][0])
        across = max(cut_size // 2 + side, minimum // 2)
        along = max(cut_size // 2 + max(side, end), minimum // 2)
        if self.horizontal(layer):
            return db.Box(x - along, y - across, x + along, y + across)
        return db.Box(x - across, y - along, x + across, y + along)

    def via_landing(self, layer, other, x, y):
        """Landing on `layer` of a via to the adjacent layer `other` centred on (x, y), as via draws it
        at either end of a stack off the tracks of `layer`."""
        lower, upper = self.ordered(layer, other)
        _, size_rule, below, above = self._via(lower, upper)
        return self.landing(layer, x, y, self.kit.rule(size_rule), below if layer == lower else above)

    def landing_width(self, layer):
        """Widest landing across the layer's direction, over the vias that touch it."""
        widest = 0
        for (lower, upper), (_, size_rule, below, above) in self.kit.vias.items():
            if layer in (lower, upper):
                side = self.kit.rule((below if layer == lower else above)[0])
                minimum = self.kit.rule(self.kit.routing[layer][0])
                widest = max(widest, self.kit.rule(size_rule) + 2 * side, minimum)
        return widest

    # tracks

    def channel(self, layer, nets, first, direction=1, currents=None):
        """Tracks for `nets` side by side, the first centred at `first` and the rest going in `direction`.

        Minimum-width wires go in pairs on adjacent tracks with their landings grown
        outwards, so the two wires of a pair face each other at exactly the minimum
        spacing. Pairs and wide wires are kept apart by enough empty tracks for the landings.
        """
        currents = currents or {}
        pitch = self.pitch(layer)
        width = self.width(layer)
        spacing = self.spacing(layer)
        landing = self.landing_width(layer)
        protrusion = max(0, landing - width)

        # reach of each wire and its landings behind and ahead, in channel order
        placed = []
        for net in nets:
            if any(net == other for other, *_ in placed):
                raise RouteError(f"net {net} listed twice in one channel")
            wide = currents.get(net, 0) > WIDE_CURRENT_UA
            previous = placed[-1] if placed else None
            if wide:
                half = max(2 * width, landing) // 2
                side, back, ahead = 0, half, half
            elif protrusion == 0:
                side, back, ahead = 0, max(width, landing) // 2, max(width, landing) // 2
            elif previous is not None and previous[2] == -1 and not previous[5]:
                side, back, ahead = 1, width // 2, width // 2 + protrusion
            else:
                side, back, ahead = -1, width // 2 + protrusion, width // 2
            if previous is None:
                index = 0
            else:
                index = previous[1] + 1
                while (index - previous[1]) * pitch - previous[4] - back < spacing:
                    index += 1
            placed.append((net, index, side, back, ahead, wide))

        horizontal = self.horizontal(layer)
        tracks = {}
        for net, index, side, _, _, wide in placed:
            center = first + direction * index * pitch
            tracks[net] = Track(layer, horizontal, center, 2 * width if wide else width, side * direction, protrusion // 2)
        return tracks

    def channel_past(self, layer, nets, edge, direction=1, currents=None):
        """A channel on the layer's tracks whose wires and landings all lie past `edge` in `direction`."""
        if not nets:
            return {}
        trial = self.channel(layer, nets, 0, direction, currents)
        low, high = self.extent(trial)
        behind = -low if direction > 0 else high
        first = self.track_at(layer, edge + direction * behind, direction)
        return self.channel(layer, nets, first, direction, currents)

    def extent(self, tracks):
        """Lowest and highest across coordinate that the tracks' wires and landings reach."""
        low = high = None
        for track in tracks.values():
            layer_landing = self.landing_width(track.layer)
            half = max(track.width, layer_landing) // 2
            if track.side == 0:
                edges = (track.center - half, track.center + half)
            else:
                edges = (track.cut - layer_landing // 2, track.cut + layer_landing // 2)
                edges = (min(edges[0], track.center - track.width // 2), max(edges[1], track.center + track.width // 2))
            low = edges[0] if low is None else min(low, edges[0])
            high = edges[1] if high is None else max(high, edges[1])
        return low, high

    # drawing

    def _record(self, net, layer, box):
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise RouteError(f"empty shape for net {net} on {layer}")
        self.cell.draw(layer, box)
        self.shapes.setdefault(layer, []).append((net, box))

    def block(self, net, layer, box):
        """Record a shape drawn elsewhere (a device terminal, a ring) so that wires keep clear of it."""
        self.shapes.setdefault(layer, []).append((net, box))

    def wire(self, net, track, start, stop):
        """A wire along `track` from `start` to `stop` (coordinates along it)."""
        low, high = min(start, stop), max(start, stop)
        half = track.width // 2
        if track.horizontal:
            box = db.Box(low, track.center - half, high, track.center + half)
        else:
            box = db.Box(track.center - half, low, track.center + half, high)
        self._record(net, track.layer, box)
        return box

    def stub(self, net, layer, box):
        """A short pin-access wire off the tracks, in either direction."""
        self._record(net, layer, box)
        return box

    def via(self, net, x, y, bottom, top, tracks=()):
        """Cuts and landings from `bottom` to `top` centred on (x, y), each landing grown to the layer's area.

        A landing on one of `tracks` is widened to the wire's far edge, so the two leave no step.
        """
        layers = self.stack(bottom, top)
        landings = {layer: db.Region() for layer in layers}
        for lower, upper in zip(layers, layers[1:]):
            cut, size_rule, below, above = self._via(lower, upper)
            size = self.kit.rule(size_rule)
            half = size // 2
            self.cell.draw(cut, db.Box(x - half, y - half, x + half, y + half))
            landings[lower].insert(self.landing(lower, x, y, size, below))
            landings[upper].insert(self.landing(upper, x, y, size, above))
        boxes = {}
        for index, layer in enumerate(layers):
            box = landings[layer].bbox()
            if 0 < index < len(layers) - 1:
                box = self._grown_to_area(layer, box)
            for track in tracks:
                if track.layer == layer:
                    half = track.width // 2
                    if track.horizontal:
                        box = box + db.Box(box.left, track.center - half, box.right, track.center + half)
                    else:
                        box = box + db.Box(track.center - half, box.bottom, track.center + half, box.top)
            self._record(net, layer, box)
            boxes[layer] = box
        return boxes

    def _grown_to_area(self, layer, box):
        """A landing between two cuts of a stack carries no wire, so it must meet the area rule alone."""
        return grown_to_area(box, self.area(layer), self.horizontal(layer), self.kit.grid)

    # check

    def check(self):
        """Raise RouteError where shapes of two nets on one layer are closer than its spacing."""
        problems = []
        for layer, shapes in self.shapes.items():
            spacing = self.spacing(layer)
            by_net = {}
            for net, box in shapes:
                by_net.setdefault(net, db.Region()).insert(box)
            nets = sorted(by_net)
            for index, first in enumerate(nets):
                for second in nets[index + 1 :]:
                    a, b = by_net[first].merged(), by_net[second].merged()
                    touching = a & b
                    if not touching.is_empty():
                        box = touching.bbox()
                        problems.append(f"{first} and {second} touch on {layer} at ({box.left / 1000:g}, {box.bottom / 1000:g}) um")
                        continue
                    pairs = a.separation_check(b, spacing)
                    if not pairs.is_empty():
                        box = pairs.bbox()
                        problems.append(f"{first} and {second} closer than {spacing} nm on {layer} at ({box.left / 1000:g}, {box.bottom / 1000:g}) um")
        if problems:
            raise RouteError("; ".join(problems))
