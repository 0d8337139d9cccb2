"""A drawn cell with its pins, written to GDS under a temporary name."""

import os
import tempfile

import klayout.db as db


class Pin:
    def __init__(self, name, layer, box):
        self.name = name
        self.layer = layer
        self.box = box

    def __repr__(self):
        return f"Pin({self.name!r}, {self.layer!r}, {self.box})"


class Cell:
    def __init__(self, kit, name, parameters=None):
        self.kit = kit
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pins = []
        self.parameters = dict(parameters or {})
        # metal shapes by layer with their nets, and the guard ring's segments, for a block that places the cell
        self.routed = {}
        self.ring = []

    def layer(self, name):
        return self.layout.layer(*self.kit.layers[name])

    def draw(self, layer, box):
        self.top.shapes(self.layer(layer)).insert(box)

    def cut(self, layer, rule, x, y):
        """A square cut of the rule's size centred on (x, y)."""
        half = self.kit.rule(rule) // 2
        self.draw(layer, db.Box(x - half, y - half, x + half, y + half))

    def add_pin(self, name, layer, box):
        """Pin shape and label on metal in the top cell."""
        pin_layer, label_layer = self.kit.pin_layers[layer]
        self.top.shapes(self.layout.layer(*pin_layer)).insert(box)
        text = db.Text(name, db.Trans(box.center().x, box.center().y))
        self.top.shapes(self.layout.layer(*label_layer)).insert(text)
        self.pins.append(Pin(name, layer, box))

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)

    def bbox(self):
        return self.top.bbox()

    def write(self, path):
        """Write the GDS through a temporary file in the same folder, so a failure leaves no partial file."""
        folder = os.path.dirname(os.path.abspath(path))
        handle, temporary = tempfile.mkstemp(prefix=".onepair-", suffix=".gds", dir=folder)
        os.close(handle)
        try:
            self.layout.write(temporary)
            os.replace(temporary, path)
        except BaseException:
            if os.path.exists(temporary):
                os.unlink(temporary)
            raise
        return path
