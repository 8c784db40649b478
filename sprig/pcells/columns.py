"""Gate columns on the NMOS and PMOS rows"""

import math

from dataclasses import dataclass

from sprig.draw import DrawError


@dataclass
class Gate:
    """One gate column; n and p name the gate net of each row's device, None where the row has none"""

    n: str | None
    p: str | None
    # poly run piece that a full column joins: "bottom" or "top"
    run: str | None = None
    # False where a run piece gives the gate its net
    tap: bool = True
    # x offset of the pad from the column, to keep it clear of a neighbour of another net
    hook: float = 0.0
    # the Activ of the row without a device ends on both sides of the column
    cut: bool = False
    # y of the pad's track where it differs from the net's own
    track: float | None = None


@dataclass
class Diffusion:
    """One diffusion column; a net starting with _ takes no contact here"""

    n: str | None
    p: str | None
    # y of each Via1, where they differ from the net's own track
    tracks: list | None = None


@dataclass
class Tap:
    """Poly from the bottom run up to one pad and from the top run down to another, between sections"""

    bottom: str | None
    bottom_y: float | None
    top: str | None = None
    top_y: float | None = None


@dataclass
class Post:
    """Metal1 from a net's track down or up to y, where a pin can take it"""

    net: str
    y: float
    # x on this pitch, so that the end at y is a track crossing
    pitch: float | None = None


@dataclass
class Space:
    width: float


@dataclass
class Section:
    """Columns on one pair of Activ strips: diffusion, gate, diffusion, ..., diffusion"""

    columns: list
    wn: float
    wp: float
    # highest PMOS Activ, below the default where a run above passes over foreign gates
    ptop: float | None = None


def contacted(net):
    return net is not None and not net.startswith("_")


class Shape:
    __slots__ = ("layer", "x0", "y0", "x1", "y1", "net")

    def __init__(self, layer, x0, y0, x1, y1, net=None):
        self.layer, self.x0, self.y0, self.x1, self.y1, self.net = layer, x0, y0, x1, y1, net

    def moved(self, x):
        return Shape(self.layer, self.x0 + x, self.y0, self.x1 + x, self.y1, self.net)


class Bit:
    """Sections placed left to right, each column as close as the kit's rules let its Metal1 and poly be

    tracks maps each local net to the y of its Metal2 track (None: a strap with no track); globals maps
    a net to the y of its Metal3 line, reached by stacked Via1 and Via2 on a pad.
    """

    def __init__(self, canvas, parts, tracks, globals_y, n0, p1):
        self.c = canvas
        self.r = r = canvas.rules
        self.parts = parts
        self.tracks = tracks
        self.globals_y = globals_y
        self.n0, self.p1 = n0, p1
        self.half_gate = r["Gat_a"] / 2
        self.half_cut = r["Cnt_a"] / 2
        self.half_pad = self.half_cut + r["Cnt_d"]
        self.half_via = r["V1_a"] / 2
        self.landing = (self.half_via + r["V1_c"], self.half_via + r["V1_c1"])
        self.contact_gap = r["Cnt_f"] + self.half_cut + self.half_gate
        self.series_gap = (r["Gat_a"] + r["Gat_b"]) / 2
        self.activ_end = self.half_cut + r["Cnt_c"]
        # Metal2 under a stacked Via2: long enough in x for the minimum area, thin enough in y for the
        # tracks on either side
        self.stack_half = (round(r["Mn_d"] / r["Mn_a"] / 2, 3), r["Mn_a"] / 2)

    def stacked(self, net, y):
        return net in self.globals_y and abs(self.globals_y[net] - y) < 1e-6

    def track(self, net):
        if net in self.globals_y:
            return self.globals_y[net]
        if net not in self.tracks:
            raise DrawError(f"net {net} has no Metal2 track")
        return self.tracks[net]

    def rows(self, section):
        ptop = section.ptop or self.p1
        return round(self.n0 + section.wn, 3), round(ptop - section.wp, 3), ptop

    # shapes of each column, with x relative to the column
    def riser(self, net, dx, y, track):
        """Metal1 from a contact at y to the Via1 on the net's track, and the via with its upper metal"""
        wide, tall = self.landing
        if abs(y - track) < 1e-6:
            # a lone pad and via: the landing lies along x, and grows away from the nearer Activ row to the
            # minimum Metal1 area
            tall, wide = wide, tall
        low, high = min(y, track) - tall, max(y, track) + tall
        short = self.r["M1_d"] / (2 * wide) - (high - low)
        if short > 0:
            if y < (self.n0 + self.p1) / 2:
                high = math.ceil((high + short) / 0.005) * 0.005
            else:
                low = math.floor((low - short) / 0.005) * 0.005
        shapes = [Shape("metal1", dx - wide, low, dx + wide, high, net),
                  Shape("via1", dx - self.half_via, track - self.half_via, dx + self.half_via, track + self.half_via,
                        net)]
        if self.stacked(net, track):
            half_x, half_y = self.stack_half
            shapes.append(Shape("metal2", dx - half_x, track - half_y, dx + half_x, track + half_y, net))
            shapes.append(Shape("via2", dx - self.half_via, track - self.half_via, dx + self.half_via,
                                track + self.half_via, net))
        return shapes

    def pad(self, net, dx, y, track):
        shapes = [Shape("gatpoly", min(0.0, dx) - self.half_pad, y - self.half_pad, max(0.0, dx) + self.half_pad,
                        y + self.half_pad, net),
                  Shape("cont", dx - self.half_cut, y - self.half_cut, dx + self.half_cut, y + self.half_cut)]
        if track is None:
            wide, tall = self.half_cut, self.half_cut + self.r["M1_c1"]
            return shapes + [Shape("metal1", dx - wide, y - tall, dx + wide, y + tall, net)]
        return shapes + self.riser(net, dx, y, track)

    def gate_shapes(self, section, gate):
        r = self.r
        ntop, pbot, ptop = self.rows(section)
        clear = r["Cnt_e"] + self.half_cut
        low, high = round(ntop + clear, 3), round(pbot - clear, 3)
        bottom, top = self.n0 - r["Gat_c"], ptop + r["Gat_c"]
        if gate.run == "bottom":
            bottom = self.c.poly_runs()[0][0]
        if gate.run == "top":
            top = self.c.poly_runs()[1][1]
        shapes = []
        if gate.n is not None and gate.n == gate.p:
            shapes.append(Shape("gatpoly", -self.half_gate, bottom, self.half_gate, top, gate.n))
            if gate.tap:
                track = gate.track if gate.track is not None else self.track(gate.n)
                y = min(max(track, low), high)
                shapes += self.pad(gate.n, gate.hook, y, track)
            return shapes
        ys = {row: min(max(self.track(net), low), high) for net, row in ((gate.n, "n"), (gate.p, "p")) if net}
        if len(ys) == 2 and ys["p"] - ys["n"] < 2 * self.half_pad + r["Gat_b"] - 1e-9:
            raise DrawError(f"split gate {gate.n}/{gate.p}: pads at {ys['n']} and {ys['p']} are too close")
        for net, row in ((gate.n, "n"), (gate.p, "p")):
            if net is None:
                continue
            y = ys[row]
            if row == "n":
                shapes.append(Shape("gatpoly", -self.half_gate, bottom, self.half_gate, y, net))
            else:
                shapes.append(Shape("gatpoly", -self.half_gate, y, self.half_gate, top, net))
            shapes += self.pad(net, gate.hook, y, self.track(net))
        return shapes

    def diffusion_shapes(self, section, column):
        r = self.r
        ntop, pbot, ptop = self.rows(section)
        shapes = []
        strips = {}
        pitch = r["Cnt_a"] + r["Cnt_b"]
        for row, net, y0, y1 in (("n", column.n, self.n0, ntop), ("p", column.p, pbot, ptop)):
            if not contacted(net):
                continue
            count = int((y1 - y0 - 2 * r["Cnt_c"] - r["Cnt_a"]) / pitch + 1e-9) + 1
            first = (y0 + y1) / 2 - (count - 1) * pitch / 2
            for index in range(count):
                y = first + index * pitch
                shapes.append(Shape("cont", -self.half_cut, y - self.half_cut, self.half_cut, y + self.half_cut))
            strips[row] = (net, first - self.half_cut - r["M1_c1"], first + (count - 1) * pitch + self.half_cut
                           + r["M1_c1"])
        rails = self.c.template["rails"]
        if column.n == column.p and "n" in strips:
            net = column.n
            shapes.append(Shape("metal1", -self.half_cut, strips["n"][1], self.half_cut, strips["p"][2], net))
            tracks = column.tracks if column.tracks is not None else [self.track(net)]
            for track in tracks:
                if track is not None:
                    shapes += self.riser(net, 0.0, track, track)
            return shapes
        for row, (net, low, high) in strips.items():
            if net == "VSS":
                shapes.append(Shape("metal1", -self.half_cut, sum(rails["vss_y"]) / 2, self.half_cut, high, net))
            elif net == "VDD":
                shapes.append(Shape("metal1", -self.half_cut, low, self.half_cut, sum(rails["vdd_y"]) / 2, net))
            else:
                shapes.append(Shape("metal1", -self.half_cut, low, self.half_cut, high, net))
                tracks = column.tracks if column.tracks is not None else [self.track(net)]
                for track in tracks:
                    shapes += self.riser(net, 0.0, high if row == "n" else low, track)
        return shapes

    def tap_shapes(self, tap):
        bottom, top = self.c.poly_runs()
        shapes = []
        if tap.bottom:
            shapes.append(Shape("gatpoly", -self.half_gate, bottom[0], self.half_gate, tap.bottom_y, tap.bottom))
            shapes += self.pad(tap.bottom, 0.0, tap.bottom_y, self.track(tap.bottom))
        if tap.top:
            shapes.append(Shape("gatpoly", -self.half_gate, tap.top_y, self.half_gate, top[1], tap.top))
            shapes += self.pad(tap.top, 0.0, tap.top_y, self.track(tap.top))
        return shapes

    # placement
    def least_gap(self, left, right):
        """Least distance between two columns so that their Metal1, poly and Metal2 keep the kit's spacing"""
        rules = {"metal1": self.r["M1_b"], "gatpoly": self.r["Gat_b"], "metal2": self.r["Mn_b"]}
        need = 0.0
        for a in left:
            for b in right:
                layers = {a.layer, b.layer} - {"keepout2"} | ({"metal2"} if "keepout2" in (a.layer, b.layer) else set())
                if len(layers) != 1 or next(iter(layers)) not in rules:
                    continue
                if a.net is not None and a.net == b.net:
                    continue
                space = rules[next(iter(layers))]
                if a.y1 + space <= b.y0 + 1e-9 or b.y1 + space <= a.y0 + 1e-9:
                    continue
                need = max(need, a.x1 - b.x0 + space)
        return need

    def place(self, x0):
        placed = []
        x = x0
        device = None
        for part in self.parts:
            if isinstance(part, Space):
                x += part.width
                continue
            if isinstance(part, Post):
                shapes = self.riser(part.net, 0.0, part.y, self.track(part.net))
                # room for the router's Metal2 from the pin to the cell's edge
                edge = 0.0 if part.y < self.track(part.net) else self.c.template["row"]["height"]
                shapes.append(Shape("keepout2", -self.r["Mn_a"] / 2, min(edge, part.y), self.r["Mn_a"] / 2,
                                    max(edge, part.y), part.net))
                for back in placed[-4:]:
                    x = max(x, back[1] + self.least_gap(back[2], shapes))
                x = round(x / 0.005) * 0.005
                if part.pitch:
                    x = round(math.ceil(x / part.pitch - 1e-6) * part.pitch, 3)
                placed.append((part, x, shapes, None))
                x += self.landing[0]
                device = None
                continue
            if isinstance(part, Tap):
                shapes = self.tap_shapes(part)
                # pads clear of the Activ on both sides by the poly contact spacing
                clear = self.activ_end + self.r["Cnt_e"] + self.half_cut
                x = max(x + clear, *(p[1] + self.least_gap(p[2], shapes) for p in placed[-4:]))
                x = round(x / 0.005) * 0.005
                placed.append((part, x, shapes, None))
                x += clear
                device = None
                continue
            if device is not None:
                x += 2 * self.activ_end + self.r["Act_b"]
                device = None
            for column in part.columns:
                if isinstance(column, Gate):
                    shapes = self.gate_shapes(part, column)
                else:
                    shapes = self.diffusion_shapes(part, column)
                if device is not None:
                    previous = device
                    pair = column if isinstance(column, Diffusion) else previous
                    step = self.contact_gap if contacted(pair.n) or contacted(pair.p) else self.series_gap
                    x = max(x, placed[-1][1] + step)
                for back in placed[-4:]:
                    x = max(x, back[1] + self.least_gap(back[2], shapes))
                x = round(x / 0.005) * 0.005
                placed.append((column, x, shapes, part))
                device = column
        return placed

    # drawing
    def draw(self, x0, mirror=None, dry=False):
        """Draws the parts from x0; mirror reflects them about that x; dry only lists the shapes"""
        placed = self.place(x0)
        c = self.c
        drawn = []

        def put(layer, left, bottom, right, top, net=None):
            if mirror is not None:
                left, right = 2 * mirror - right, 2 * mirror - left
            if not dry:
                c.box(layer, left, bottom, right, top)
            drawn.append((layer, net, (left, bottom, right, top)))

        vias = {}
        runs = {}
        for column, x, shapes, section in placed:
            for shape in shapes:
                if shape.layer == "keepout2":
                    continue
                put(shape.layer, x + shape.x0, shape.y0, x + shape.x1, shape.y1, shape.net)
                y = round((shape.y0 + shape.y1) / 2, 3)
                if shape.layer == "via1" and not self.stacked(shape.net, y):
                    vias.setdefault((shape.net, y), []).append(x + (shape.x0 + shape.x1) / 2)
            if isinstance(column, Gate) and column.run:
                runs.setdefault((column.run, column.n), []).append(x)
            if isinstance(column, Tap):
                if column.bottom:
                    runs.setdefault(("bottom", column.bottom), []).append(x)
                if column.top:
                    runs.setdefault(("top", column.top), []).append(x)

        # Activ strips, ended at cut gates
        for row in ("n", "p"):
            start = None
            last = None
            for column, x, _, section in placed:
                if isinstance(column, (Tap, Post)):
                    continue
                ntop, pbot, ptop = self.rows(section)
                y0, y1 = (self.n0, ntop) if row == "n" else (pbot, ptop)
                if isinstance(column, Gate):
                    if column.cut and getattr(column, row) is None and start is not None:
                        put("activ", start - self.activ_end, y0, last + self.activ_end, y1)
                        start = None
                    continue
                if start is not None and section is not current:
                    put("activ", start - self.activ_end, bounds[0], last + self.activ_end, bounds[1])
                    start = None
                if getattr(column, row) is None:
                    continue
                if start is None:
                    start = x
                    current = section
                    bounds = (y0, y1)
                last = x
            if start is not None:
                put("activ", start - self.activ_end, bounds[0], last + self.activ_end, bounds[1])

        # poly run pieces
        bottom, top = c.poly_runs()
        for (run, net), xs in runs.items():
            y0, y1 = bottom if run == "bottom" else top
            put("gatpoly", min(xs) - self.half_gate, y0, max(xs) + self.half_gate, y1, net)

        # Metal2 along each track, at least the minimum area
        reach = self.half_via + 0.05
        half = self.r["Mn_a"] / 2
        least = self.r["Mn_d"] / self.r["Mn_a"]
        for (net, y), xs in vias.items():
            left, right = min(xs) - reach, max(xs) + reach
            if right - left < least:
                middle = (left + right) / 2
                left, right = middle - least / 2, middle + least / 2
            put("metal2", left, y - half, right, y + half, net)
        return placed, drawn
