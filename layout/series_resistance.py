# ==============================================================================
# series_resistance.py : series resistance of the array's shared lines
# ==============================================================================

import os
import re
import sys

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg
import klayout.db as db

# Sheet and cut resistances come from the kit's Magic extraction deck, typical
# variant "(),(lvs)": metal1 110, metal2 to metal5 88, TopMetal1 (metal6) 18
# and TopMetal2 (metal7) 11 mOhm/sq, via1 to via4 9000, TopVia1 (via5) 2200
# and TopVia2 (via6) 1100 mOhm a cut. They are read from the file, not taken
# from this comment.
KIT_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7"]
CUTS   = ["via1", "via2", "via3", "via4", "via5", "via6"]
GDS_LAYER = {
    "metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67,
    "metal6": 126, "metal7": 134,
    "via1": 19, "via2": 29, "via3": 49, "via4": 66, "via5": 125, "via6": 133,
    "cont": 6, "activ": 1,
}
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25
STEP = 0.5           # largest raster square, um

# DAC loops of one path: reference, DAC net and the decision that closes it
DAC1_LOOPS = [("vrefn", "dac1p"), ("vrefp", "dac1n"), ("vrefp", "dac1p"), ("vrefn", "dac1n")]
DAC2_LOOPS = [("vrefn", "dac2p"), ("vrefp", "dac2n"), ("vrefp", "dac2p"), ("vrefn", "dac2n")]
SUPPLIES   = ["vdd", "vss"]
PATHS      = 8

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def kit_resistances(path=None):
    """Sheet resistance of every metal (ohm/sq) and resistance of every cut
    (ohm) from the default variant of Magic's extraction deck."""
    if path is None:
        path = os.path.join(os.environ["PDK_ROOT"], KIT_TECH)
    sheet, cut, default = {}, {}, False
    with open(path) as deck:
        for line in deck:
            words = line.split()
            if not words:
                continue
            if words[0] == "variants":
                default = words[1] == "*" or "()" in words[1].split(",")
                continue
            if not default:
                continue
            resist = re.fullmatch(r"\(allm(\d)\)/metal\d", words[1]) if words[0] == "resist" else None
            if resist and len(words) >= 3:
                sheet[f"metal{resist.group(1)}"] = float(words[2]) / 1000
            elif words[0] == "contact" and len(words) >= 3 and words[1] in CUTS:
                cut[words[1]] = float(words[2]) / 1000
    missing = [name for name in METALS if name not in sheet] + [name for name in CUTS if name not in cut]
    if missing:
        raise ValueError(f"{path}: no typical resistance for {', '.join(missing)}")
    return sheet, cut


def rppd_resistance(spice, device):
    """Resistance of an rppd instance from its length and the cell's own
    statement of R = a + b * l for its width."""
    with open(spice) as netlist:
        text = netlist.read()
    laws = {float(w): (float(a), float(b)) for w, a, b in re.findall(
        r"w = ([\d.]+) um (?:with|has) R = ([\d.]+) \+ ([\d.]+) ohm/um \* l", text)}
    line = re.search(rf"^{device}\s+\S+\s+\S+\s+\S+\s+rppd\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M)
    if line is None:
        raise ValueError(f"{spice}: no rppd instance {device}")
    width, length = float(line.group(1)), float(line.group(2))
    if width not in laws:
        raise ValueError(f"{spice}: no R = a + b * l statement for w = {width} um")
    a, b = laws[width]
    return a + b * length

# ------------------------------------------------------------------------------
# Raster network of one net
# ------------------------------------------------------------------------------

def rectangles(region):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if piece.area() != box.area():
                raise ValueError(f"non-rectilinear shape at {box}")
            boxes.append(box)
    return boxes


def grid_lines(edges, step):
    lines = np.unique(np.round(np.array(sorted(edges)), 4))
    keep = np.concatenate(([True], np.diff(lines) > 0.005))
    lines = lines[keep]
    refined = [lines[:1]]
    for low, high in zip(lines[:-1], lines[1:]):
        count = int(np.ceil((high - low) / step - 1e-9))
        refined.append(np.linspace(low, high, count + 1)[1:])
    return np.concatenate(refined)


class Net:
    """Resistive raster of one net: every metal layer cut into rectangles no
    larger than the step, joined to its neighbours by sheet resistance and
    to the layers above and below by its cuts."""

    def __init__(self, metals, cuts, kit, extra_edges=(), step=STEP):
        sheet, cut_resistance = kit
        self.layers = {}
        offset = 0
        for name, boxes in metals.items():
            if not boxes:
                continue
            xs = [v for b in boxes for v in (b[0], b[2])] + [v for m, b in extra_edges if m == name for v in (b[0], b[2])]
            ys = [v for b in boxes for v in (b[1], b[3])] + [v for m, b in extra_edges if m == name for v in (b[1], b[3])]
            gx, gy = grid_lines(xs, step), grid_lines(ys, step)
            cx, cy = (gx[:-1] + gx[1:]) / 2, (gy[:-1] + gy[1:]) / 2
            filled = np.zeros((len(cx), len(cy)), bool)
            for x1, y1, x2, y2 in boxes:
                filled[np.searchsorted(cx, x1):np.searchsorted(cx, x2, "right"),
                       np.searchsorted(cy, y1):np.searchsorted(cy, y2, "right")] = True
            index = np.full(filled.shape, -1)
            count = int(filled.sum())
            index[filled] = np.arange(offset, offset + count)
            self.layers[name] = (gx, gy, cx, cy, index, sheet[name])
            offset += count
        self.size = offset

        # Sheet links, as half squares on each side
        self.links, self.kinds = [], []
        for gx, gy, cx, cy, index, rs in self.layers.values():
            dx, dy = np.diff(gx), np.diff(gy)
            a, b = index[:-1, :], index[1:, :]
            both = (a >= 0) & (b >= 0)
            i, j = np.nonzero(both)
            self.links.append((a[both], b[both], rs * dx[i] / 2 / dy[j], rs * dx[i + 1] / 2 / dy[j]))
            self.kinds.append(None)
            a, b = index[:, :-1], index[:, 1:]
            both = (a >= 0) & (b >= 0)
            i, j = np.nonzero(both)
            self.links.append((a[both], b[both], rs * dy[j] / 2 / dx[i], rs * dy[j + 1] / 2 / dx[i]))
            self.kinds.append(None)

        # Cuts, one resistance each from the centre of the cut
        for level, name in enumerate(CUTS):
            for x1, y1, x2, y2 in cuts.get(name, []):
                x, y = (x1 + x2) / 2, (y1 + y2) / 2
                below = self.cell(METALS[level], x, y)
                above = self.cell(METALS[level + 1], x, y)
                if below < 0 or above < 0:
                    raise ValueError(f"{name} cut at ({x:.3f}, {y:.3f}) lands on no metal")
                half = cut_resistance[name] / 2
                self.links.append((np.array([below]), np.array([above]), np.array([half]), np.array([half])))
                self.kinds.append(name)
        if not self.links:
            raise ValueError("net has no links")
        self.first = np.concatenate([link[0] for link in self.links])
        self.second = np.concatenate([link[1] for link in self.links])
        self.half_first = np.concatenate([link[2] for link in self.links])
        self.half_second = np.concatenate([link[3] for link in self.links])
        self.sheet = np.concatenate([np.full(len(link[0]), level is None) for link, level in zip(self.links, self.kinds)])

    def cell(self, metal, x, y):
        if metal not in self.layers:
            return -1
        gx, gy, cx, cy, index, rs = self.layers[metal]
        i, j = np.searchsorted(gx, x) - 1, np.searchsorted(gy, y) - 1
        if not (0 <= i < len(cx) and 0 <= j < len(cy)):
            return -1
        return index[i, j]

    def cells(self, metal, boxes):
        """Raster cells of metal whose centres lie in any of the boxes."""
        if metal not in self.layers:
            return np.zeros(0, int)
        gx, gy, cx, cy, index, rs = self.layers[metal]
        found = []
        for x1, y1, x2, y2 in boxes:
            block = index[np.searchsorted(cx, x1):np.searchsorted(cx, x2, "right"),
                          np.searchsorted(cy, y1):np.searchsorted(cy, y2, "right")]
            found.append(block[block >= 0])
        return np.unique(np.concatenate(found)) if found else np.zeros(0, int)

    def resistance(self, ground, port):
        """Two-terminal resistance between two cell sets, each taken as one
        equipotential node up to its boundary."""
        ground, port = np.asarray(ground), np.asarray(port)
        if len(ground) == 0 or len(port) == 0:
            raise ValueError("empty terminal")
        if np.intersect1d(ground, port).size:
            raise ValueError("terminals overlap")

        # Node 0 is the port, the ground is dropped, others follow
        role = np.zeros(self.size, int)
        role[ground], role[port] = -1, 1
        node = np.full(self.size, -1)
        node[port] = 0
        rest = np.nonzero(role == 0)[0]
        node[rest] = np.arange(1, len(rest) + 1)
        first, second = node[self.first], node[self.second]
        # A terminal reaches its own boundary, so its half squares drop out; cuts keep their resistance
        half_first = np.where(self.sheet & (role[self.first] != 0), 0.0, self.half_first)
        half_second = np.where(self.sheet & (role[self.second] != 0), 0.0, self.half_second)
        total = half_first + half_second
        keep = ((role[self.first] != role[self.second]) | (role[self.first] == 0)) & (first != second)
        keep &= total > 0
        first, second, conductance = first[keep], second[keep], 1 / total[keep]
        size = len(rest) + 1
        rows, cols, values, diagonal = [], [], [], np.zeros(size)
        for a, b in ((first, second), (second, first)):
            live = (a >= 0) & (b >= 0)
            rows.append(a[live])
            cols.append(b[live])
            values.append(-conductance[live])
            np.add.at(diagonal, a[a >= 0], conductance[a >= 0])
        rows.append(np.arange(size))
        cols.append(np.arange(size))
        values.append(diagonal)
        matrix = sparse.csc_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(cols))),
                                   shape=(size, size))
        current = np.zeros(size)
        current[0] = 1.0
        voltage = linalg.spsolve(matrix, current)
        if not np.isfinite(voltage[0]) or voltage[0] <= 0:
            raise ValueError("port not connected to ground")
        return float(voltage[0])

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def dbox(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


class Layout:
    """Nets of a GDS by their labels, flattened, with the unit of every path."""

    def __init__(self, gds, kit=None):
        if not os.path.isfile(gds):
            raise FileNotFoundError(gds)
        self.kit = kit if kit is not None else kit_resistances()
        self.layout = db.Layout()
        self.layout.read(gds)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds}: {len(tops)} top cells")
        top = tops[0]
        self.dbu = self.layout.dbu

        # Unit of every path, the top instance holding its ck label
        self.texts = {}
        for name in METALS:
            shapes = top.begin_shapes_rec(self.layer(name, TEXT_DATATYPE))
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                self.texts.setdefault(text.string, []).append((name, text.x * self.dbu, text.y * self.dbu))
                shapes.next()
        self.units = {}
        for instance in top.each_inst():
            box = dbox(instance.bbox(), self.dbu)
            for path in range(PATHS):
                for metal, x, y in self.texts.get(f"ck{path}", []):
                    if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                        self.units[path] = box
        top.flatten(True)
        self.top = top

        # Connectivity from the contacts to TopMetal2
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.regions = {}
        for name in ["cont"] + METALS + CUTS:
            self.regions[name] = self.l2n.make_layer(self.layer(name), name)
        self.l2n.connect(self.regions["cont"])
        self.l2n.connect(self.regions["cont"], self.regions["metal1"])
        for level, name in enumerate(CUTS):
            below, above = self.regions[METALS[level]], self.regions[METALS[level + 1]]
            self.l2n.connect(below)
            self.l2n.connect(self.regions[name])
            self.l2n.connect(below, self.regions[name])
            self.l2n.connect(self.regions[name], above)
        self.l2n.connect(self.regions["metal7"])
        for name in METALS:
            text = self.l2n.make_text_layer(self.layer(name, TEXT_DATATYPE), name + "_text")
            self.l2n.connect(self.regions[name], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.active = db.Region(top.begin_shapes_rec(self.layer("activ"))).merged()
        self.nets = {}

    def layer(self, name, datatype=0):
        return self.layout.layer(GDS_LAYER[name], datatype)

    def shapes(self, name, net):
        return self.l2n.shapes_of_net(net, self.regions[name], True)

    def pin_boxes(self, metal):
        pins = db.Region(self.top.begin_shapes_rec(self.layer(metal, PIN_DATATYPE)))
        return [dbox(polygon.bbox(), self.dbu) for polygon in pins.each()]

    def pin(self, name):
        """Metal and box of the pin that carries the net's label."""
        found = []
        for metal, x, y in self.texts.get(name, []):
            pins = db.Region(self.top.begin_shapes_rec(self.layer(metal, PIN_DATATYPE)))
            point = db.Box(round(x / self.dbu) - 1, round(y / self.dbu) - 1,
                           round(x / self.dbu) + 1, round(y / self.dbu) + 1)
            for polygon in pins.interacting(db.Region(point)).each():
                found.append((metal, dbox(polygon.bbox(), self.dbu)))
        if len(found) != 1:
            raise ValueError(f"net {name}: {len(found)} pins")
        return found[0]

    def net(self, name):
        if name in self.nets:
            return self.nets[name]
        # A net with two labels is named by both, joined by commas
        found = [net for net in self.circuit.each_net() if name in net.name.split(",")] if name else []
        if len(found) != 1:
            raise ValueError(f"{len(found)} nets named {name}")
        net = found[0]
        metal, pin = self.pin(name)
        contacts = self.shapes("cont", net)
        metals = {m: [dbox(b, self.dbu) for b in rectangles(self.shapes(m, net))] for m in METALS}
        cuts = {c: [dbox(p.bbox(), self.dbu) for p in self.shapes(c, net).each()] for c in CUTS}
        edges = [(m, box) for m in METALS for box in self.pin_boxes(m)]
        edges += [("metal1", dbox(p.bbox(), self.dbu)) for p in contacts.each()]
        raster = Net(metals, cuts, self.kit, edges)
        self.nets[name] = (net, raster, raster.cells(metal, [pin]), contacts)
        return self.nets[name]

    def unit_box(self, path):
        if path not in self.units:
            raise ValueError(f"no unit for path {path}")
        x1, y1, x2, y2 = self.units[path]
        return db.Region(db.Box(round(x1 / self.dbu), round(y1 / self.dbu), round(x2 / self.dbu), round(y2 / self.dbu)))

    def switch_terminals(self, path, first, second):
        """Contacts of each net on the diffusions that join the two nets in
        the unit of the path, that is the terminals of one transmission gate."""
        _, _, _, contacts_first = self.net(first)
        _, _, _, contacts_second = self.net(second)
        unit = self.unit_box(path)
        joined = self.active.interacting(contacts_first).interacting(contacts_second) & unit
        terminals = []
        for contacts in (contacts_first, contacts_second):
            boxes = [dbox(p.bbox(), self.dbu) for p in (contacts & joined).each()]
            if not boxes:
                raise ValueError(f"path {path}: no switch between {first} and {second}")
            terminals.append(boxes)
        return terminals

    def loop(self, path, reference, dac):
        """Reference pin to the switch and switch to the DAC pin, in ohms."""
        near, far = self.switch_terminals(path, reference, dac)
        total = 0.0
        for name, boxes in ((reference, near), (dac, far)):
            _, raster, pin, _ = self.net(name)
            total += raster.resistance(pin, raster.cells("metal1", boxes))
        return total

    def supply(self, path, name):
        """Supply pin to every contact of the net in the unit of the path."""
        _, raster, pin, contacts = self.net(name)
        boxes = [dbox(p.bbox(), self.dbu) for p in (contacts & self.unit_box(path)).each()]
        if not boxes:
            raise ValueError(f"path {path}: no {name} contact")
        return raster.resistance(pin, raster.cells("metal1", boxes))

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def spread(values):
    """Largest minus smallest."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values) - min(values)


def measure(gds, kit=None):
    """Every DAC loop and supply resistance of every path, in ohms."""
    layout = Layout(gds, kit)
    result = {"dac1": {}, "dac2": {}, "vdd": {}, "vss": {}}
    for path in range(PATHS):
        result["dac1"][path] = [layout.loop(path, r, d) for r, d in DAC1_LOOPS]
        result["dac2"][path] = [layout.loop(path, r, d) for r, d in DAC2_LOOPS]
        for name in SUPPLIES:
            result[name][path] = layout.supply(path, name)
    return result


def loop_spread(loops):
    """Worst, over the four loops of a path, of the spread of that loop over
    the paths. Differences between the loops of one path are common to
    every path and are left out."""
    paths = sorted(loops)
    return max(spread(loops[path][index] for path in paths) for index in range(len(loops[paths[0]])))


def weights(loops, rd):
    """Weight of every path, rd / (rd + R) with R the mean of its loops,
    scaled so that the mean weight over the paths is exactly 1."""
    raw = np.array([rd / (rd + np.mean(loops[path])) for path in sorted(loops)])
    return list(raw / raw.mean())


def cell_resistances(root="."):
    rd1 = rppd_resistance(os.path.join(root, "cells/kpath_integrator1.spice"), "xrd1p")
    rd2 = rppd_resistance(os.path.join(root, "cells/kpath_integrator2.spice"), "xrd2p")
    return rd1, rd2


def dac_weights(gds, root=".", kit=None):
    """DAC1 and DAC2 weight of every path (lists of eight, mean 1 each),
    from the drawn shapes and the DAC resistors of the integrator cells."""
    rd1, rd2 = cell_resistances(root)
    result = measure(gds, kit)
    return weights(result["dac1"], rd1), weights(result["dac2"], rd2)


def report(gds, root="."):
    rd1, rd2 = cell_resistances(root)
    result = measure(gds)
    lines = []
    for path in range(PATHS):
        lines.append(f"r_dac1_{path}_ohm = {np.mean(result['dac1'][path]):.3f}")
        lines.append(f"r_dac2_{path}_ohm = {np.mean(result['dac2'][path]):.3f}")
        for index, (reference, dac) in enumerate(DAC1_LOOPS + DAC2_LOOPS):
            kind = "dac1" if index < 4 else "dac2"
            lines.append(f"r_{reference}_{dac}_{path}_ohm = {result[kind][path][index % 4]:.3f}")
        for name in SUPPLIES:
            lines.append(f"r_{name}_{path}_ohm = {result[name][path]:.3f}")
    for kind, resistor, rd in (("dac1", "rd1", rd1), ("dac2", "rd2", rd2)):
        width = loop_spread(result[kind])
        lines.append(f"{kind}_spread_ohm = {width:.4f}")
        lines.append(f"{resistor}_ohm = {rd:.1f}")
        lines.append(f"{kind}_weight_spread_pct = {100 * width / rd:.5f}")
    for name in SUPPLIES:
        lines.append(f"r_{name}_farthest_ohm = {max(result[name].values()):.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: series_resistance.py GDS")
    print(report(sys.argv[1]))
