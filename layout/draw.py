# Layout drawing from the kit's PCells

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "psd": (14, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

# Wiring pitch: 0.29 um wires (a via with 0.05 um enclosure) on a 0.52 um track grid
WIRE = 0.29
HALF = WIRE / 2
TRACK0 = 0.45
PITCH = 0.52


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.m2 = {}
        self.m3 = {}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))

    # Label a port on the middle of one of its Metal2 tracks
    def label_track(self, net, y, group=""):
        xs = self.m2[(net, round(y, 3), group)]
        self.label("m2", net, (min(xs) + max(xs)) / 2, y)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda b: b.left)

    # Connect a point on Metal1 to the Metal2 track of a net
    def via1(self, net, x, y, group=""):
        self.square("via1", x, y, 0.19)
        self.square("m1", x, y, WIRE)
        self.m2.setdefault((net, round(y, 3), group), []).append(x)

    # Run a Metal3 riser of a net through Metal2 tracks at the given heights
    def riser(self, net, x, heights, group=""):
        for height in heights:
            y, part = height if isinstance(height, tuple) else (height, group)
            self.square("via2", x, y, 0.19)
            self.m2.setdefault((net, round(y, 3), part), []).append(x)
            self.m3.setdefault((net, x), []).append(y)

    # Place one MOS unit, its gate bar on one side, and tie its strips to tracks
    def mos(self, kind, finger, length, fingers, x, y, source, drain, gate, side, tracks, dummy=False, groups=None):
        groups = groups or {}
        cell = self.pcell(kind, {"w": f"{finger * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}, x, y)
        strips = [b.moved(db.DVector(x, y)) for b in self.shapes_of(cell, "m1")]
        gates = [b.moved(db.DVector(x, y)) for b in self.shapes_of(cell, "poly")]
        height = finger

        # Draw the gate bar below or above the fingers
        sign = -1 if side == "bottom" else 1
        edge = y if side == "bottom" else y + height
        bar_y = edge + sign * 0.48
        left = min(gates[0].left, gates[0].center().x - 0.15)
        right = max(gates[-1].right, gates[-1].center().x + 0.15)
        for gate_box in gates:
            self.box("poly", gate_box.left, edge + sign * 0.17, gate_box.right, edge + sign * 0.31)
        self.box("poly", left, edge + sign * 0.30, right, edge + sign * 0.66)

        # Contact the bar once in its middle, since Metal1 along the bar only adds gate capacitance
        first, last = gates[0].center().x, gates[-1].center().x
        middle = (first + last) / 2
        self.square("cont", middle, bar_y, 0.16)
        self.box("m1", middle - 0.18, bar_y - 0.13, middle + 0.18, bar_y + 0.13)
        if dummy:
            self.box("m1", strips[0].left, bar_y - 0.13, middle, bar_y + 0.13)
            self.box("m1", strips[0].left, bar_y, strips[0].right, edge)
        else:
            self.via1(gate, middle, bar_y, groups.get(gate, ""))

        # Tie source and drain strips to their tracks
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            for track in tracks[net]:
                if not strip.bottom <= track <= strip.top:
                    self.box("m1", strip.left, min(strip.bottom, track), strip.right, max(strip.top, track))
                self.via1(net, strip.center().x, track, groups.get(net, ""))
        return cell

    def tap(self, kind, x, y, width, height, net, heights, xs=None, group=""):
        self.pcell(kind, {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x, y)
        for track in heights:
            for point in xs or [x + width / 2]:
                self.via1(net, point, track, group)

    # Draw every Metal2 track and Metal3 riser, then refuse shorts between nets
    def finish(self):
        for (net, y, _), xs in self.m2.items():
            middle = (min(xs) + max(xs)) / 2
            self.box("m2", min(min(xs) - HALF, middle - 0.26), y - HALF, max(max(xs) + HALF, middle + 0.26), y + HALF)
        for (net, x), ys in self.m3.items():
            self.box("m3", x - HALF, min(ys) - HALF, x + HALF, max(ys) + HALF)
        for layer, wires in (("m2", self.m2), ("m3", self.m3)):
            pieces = {}
            for key, points in wires.items():
                net = key[0]
                if layer == "m2":
                    box = db.DBox(min(points) - 0.26, key[1] - HALF, max(points) + 0.26, key[1] + HALF)
                else:
                    box = db.DBox(key[1] - HALF, min(points) - HALF, key[1] + HALF, max(points) + HALF)
                pieces.setdefault(net, db.Region()).insert(box.to_itype(self.layout.dbu))
            nets = sorted(pieces)
            for i, one in enumerate(nets):
                for other in nets[i + 1:]:
                    near = pieces[one].sized(105) & pieces[other].sized(105)
                    if not near.is_empty():
                        raise SystemExit(f"{self.name}: {layer} of {one} and {other} come too close at {near.bbox().to_dtype(0.001)}")


    # Draw the wires, write the GDS and print the block's size
    def write(self, path):
        self.finish()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: wrote {path}, {box.width():.2f} x {box.height():.2f} um")


def tracks(y, **nets):
    return {net: [round(y + TRACK0 + PITCH * k, 3) for k in ks] for net, ks in nets.items()}


def at(y, k):
    return round(y + TRACK0 + PITCH * k, 3)

