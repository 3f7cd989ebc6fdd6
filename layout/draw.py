# Drawing helpers for the layout scripts

import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Layers drawn outside the PCells
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Canvas:
    """One top cell, its Metal2 tracks and its port labels."""

    def __init__(self, name, wide_nets=(), wire=0.3, wide=0.6):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.wide_nets = set(wide_nets)
        self.wire = wire
        self.wide = wide
        self.points = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer == number and info.datatype == datatype:
                return index
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def width(self, net):
        return self.wide if net in self.wide_nets else self.wire

    def pcell(self, kind, x, y, **params):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, x, y, bottom, top_layer, columns=1, rows=1):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
        # Pad the stack's metals to their minimum area
        if bottom in METALS:
            for name in METALS[METALS.index(bottom):METALS.index(top_layer) + 1 if top_layer in METALS else None]:
                if name == "Metal2":
                    self.box(name, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
                elif name == "Metal3":
                    self.box(name, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
                elif name != "Metal1":
                    self.box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def device(self, kind, **params):
        return Device(self, kind, **params)

    def capacitor(self, size, x, y):
        """A square cmim of side size ("11.5u") with its corner at x, y; returns its outline."""
        self.pcell("cmim", x, y, w=size, l=size)
        side = float(size.rstrip("u"))
        return db.DBox(x, y, x + side, y + side)

    def riser(self, x, y_from, y_to):
        self.box("Metal1", x - 0.08, y_from, x + 0.08, y_to)
        self.via(x, y_to, "Metal1", "Metal2")

    def track(self, net, y, x):
        """Add a point to the Metal2 track of a net at height y."""
        self.points.setdefault((net, y), []).append(x)

    def draw_tracks(self):
        for (net, y), xs in self.points.items():
            half = self.width(net) / 2
            self.box("Metal2", min(xs) - 0.25, y - half, max(xs) + 0.25, y + half)

    def column(self, net, x, y1, y2):
        # Join two Metal2 tracks with a Metal3 column
        half = self.width(net) / 2
        self.box("Metal3", x - half, min(y1, y2) - 0.2, x + half, max(y1, y2) + 0.2)
        for y in (y1, y2):
            self.via(x, y, "Metal2", "Metal3")
            self.track(net, y, x)

    def label(self, net, x, y, metal="Metal2"):
        self.top.shapes(self.layer(metal + ".text")).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def write(self):
        """Write build/gds/NAME.gds and its picture layout/NAME.png."""
        gds = os.path.join(ROOT, "build", "gds", self.name + ".gds")
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        self.layout.write(gds)
        extent = self.top.dbbox()
        print("%s: wrote %s, %.1f x %.1f um" % (self.name, gds, extent.width(), extent.height()))

        import klayout.lay as lay

        png = os.path.join(ROOT, "layout", self.name + ".png")
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
        view.max_hier()
        view.zoom_fit()
        # Keep the longer side at 800 pixels
        scale = 800 / max(extent.width(), extent.height())
        view.save_image(png, max(200, round(scale * extent.width())), max(200, round(scale * extent.height())))
        print("%s: wrote %s" % (self.name, png))


class Device:
    """A PCell instance and the shapes it drew, in the top cell's coordinates."""

    def __init__(self, canvas, kind, **params):
        self.canvas = canvas
        self.cell = canvas.layout.create_cell(kind, "SG13_dev", params)
        self.trans = db.DTrans()
        self.turned = False

    def place(self, x, y, turns=0):
        """Place the device at x, y, turned by quarter turns counterclockwise."""
        self.trans = db.DTrans(turns, False, x, y)
        self.turned = turns % 2 == 1
        self.canvas.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        return self

    def boxes(self, name):
        found = set()
        iterator = self.cell.begin_shapes_rec(self.canvas.layer(name))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                found.add(shape.dbbox().transformed(db.DCplxTrans(self.trans) * iterator.dtrans()))
            iterator.next()
        if self.turned:
            return sorted(found, key=lambda item: (item.bottom, item.left))
        return sorted(found, key=lambda item: (item.left, item.bottom))

    def strips(self):
        # Source and drain strips, left to right, or bottom to top on a turned device
        if self.turned:
            return [item for item in self.boxes("Metal1") if item.width() > 0.2]
        return [item for item in self.boxes("Metal1") if item.height() > 0.2]

    def active(self):
        result = db.DBox()
        for item in self.boxes("Activ"):
            result += item
        return result

    def gate_contact(self):
        # Extend the gate to a contact above the active area
        gate = self.boxes("GatPoly")[0]
        top_edge = self.active().top
        x, y = gate.center().x, top_edge + 0.35
        self.canvas.box("GatPoly", gate.left, top_edge, gate.right, y)
        self.canvas.via(x, y, "GatPoly", "Metal1")
        return x, y
