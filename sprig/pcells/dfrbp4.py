"""sp_dfrbp4_1 layout"""

import itertools
import math

from sprig.draw import DrawError
from sprig.pcells.base import SprigCell
from sprig.pcells.columns import Bit, Diffusion, Gate, Post, Section, Space, Tap

BITS = 4

# Metal2 tracks of the local nets, and Metal3 lines of the nets that every bit shares
TRACKS = {"a": 1.37, "b": 1.78, "c": 2.19, "d": 2.60}
GLOBALS = {"CKN": 0.84, "RESET_B": 1.37, "CKP": 3.02}
# Activ to the cell's side, as the kit's cells keep it
MARGIN = 0.11
SITE = 0.48
# Activ beyond the middle of a diffusion column's contacts
ACTIV_END = 0.15


def bit_parts():
    """One bit, D side on the left: master latch, clock tap, slave latch, outputs"""
    master = Section([
        Diffusion("VSS", "M"),
        Gate("RESET_B", "RESET_B"),
        Diffusion("_n1", "VDD"),
        Gate(None, "S"),
        Diffusion("_n1", "_pm"),
        Gate("D", None),
        Diffusion("Db", "_pm"),
        Gate("CKN", "CKN", run="bottom", tap=False),
        Diffusion("M", "M"),
        Gate("CKP", "CKP", run="top", tap=False),
        Diffusion("_nm", "Db"),
        Gate(None, "D"),
        Diffusion("_nm", "_VDD"),
        Gate("S", None),
        Diffusion("_nr", "VDD"),
        Gate("RESET_B", "RESET_B"),
        Diffusion("VSS", "Db"),
    ], wn=0.42, wp=0.42, ptop=2.99)
    slave = Section([
        Diffusion("VSS", "S"),
        Gate("M", "M"),
        Diffusion("S", "VDD"),
        Gate(None, "F"),
        Diffusion("_S", "_pt"),
        Gate("CKP", "CKP", run="top", tap=False),
        Diffusion("T", "T"),
        Gate("CKN", "CKN", run="bottom", tap=False),
        Diffusion("_nt", "S"),
        Gate("F", None, cut=True),
        Diffusion("VSS", "VDD"),
        Gate("T", "T", run="top"),
        # F leaves the Metal2 track of the slave on the NAND, because its NMOS output cannot reach that track
        # past the PMOS contacts above it
        Diffusion("_nf", "F", tracks=[TRACKS["c"], TRACKS["b"]]),
        Gate("RESET_B", "RESET_B", run="bottom", tap=False),
        Diffusion("F", "VDD", tracks=[TRACKS["b"]]),
    ], wn=0.50, wp=0.70, ptop=2.99)
    output = Section([
        Diffusion("Q_N", "Q_N"),
        Gate("T", "T", run="top", tap=False),
        Diffusion("VSS", "VDD"),
        Gate("F", "F"),
        Diffusion("Q", "Q"),
    ], wn=0.70, wp=1.12)
    return [Space(MARGIN + ACTIV_END), master, Tap("CKN", GLOBALS["CKN"], "CKP", GLOBALS["CKP"]), slave,
            Tap("RESET_B", GLOBALS["RESET_B"]), output, Space(MARGIN)]


def clock_parts():
    """CKN = !CLK, then CKP = !CKN, each inverter in two fingers on one pair of Activ strips"""
    chain = Section([
        Diffusion("VSS", "VDD"),
        Gate("CLK", "CLK", run="top"),
        Diffusion("CKN", "CKN", tracks=[GLOBALS["CKN"], TRACKS["c"]]),
        Gate("CLK", "CLK", run="top", tap=False),
        Diffusion("VSS", "VDD"),
        Gate("CKN", "CKN", run="bottom", track=TRACKS["c"]),
        Diffusion("CKP", "CKP", tracks=[GLOBALS["CKP"]]),
        Gate("CKN", "CKN", run="bottom", tap=False),
        Diffusion("VSS", "VDD"),
    ], wn=0.50, wp=0.75)
    return [Space(MARGIN), Post("CLK", 2.94, SITE), chain, Space(MARGIN)]


class Dfrbp4(SprigCell):
    """Four D flip-flops with active-low asynchronous reset, sharing one clock stage in the middle"""

    NAME = "sp_dfrbp4_1"
    SITES = 109
    PINS = dict(
        [(f"D{bit}", "INPUT") for bit in range(BITS)]
        + [("CLK", "INPUT"), ("RESET_B", "INPUT")]
        + [(f"Q{bit}", "OUTPUT") for bit in range(BITS)]
        + [(f"Q_N{bit}", "OUTPUT") for bit in range(BITS)]
        + [("VDD", "INOUT"), ("VSS", "INOUT")]
    )
    # each bit stores D on the rising edge of CLK and clears while RESET_B is low
    SEQUENTIAL = {
        "clock": "CLK",
        "clear": "RESET_B",
        "bits": [(f"D{bit}", f"Q{bit}", f"Q_N{bit}") for bit in range(BITS)],
    }
    FUNCTIONS = {}

    def draw_cell(self, c):
        n0, p1 = c.device_rows()
        tracks = {"D": TRACKS["a"], "S": TRACKS["b"], "M": TRACKS["c"], "Db": TRACKS["d"], "F": TRACKS["c"],
                  "T": TRACKS["a"], "Q_N": None, "Q": None, "CLK": TRACKS["b"]}
        bit = Bit(c, bit_parts(), tracks, GLOBALS, n0, p1)
        clock = Bit(c, clock_parts(), tracks, GLOBALS, n0, p1)

        # widths from a trial placement
        # whole sites, so that every bit sits alike against the routing grid
        site = self._template["row"]["site_width"]
        bit_width = self.sites(bit.place(0.0)[-1][1] + bit.activ_end + MARGIN, site)
        clock_width = self.sites(clock.place(0.0)[-1][1] + clock.activ_end + MARGIN, site)
        width = 4 * bit_width + clock_width
        if width > self.width + 1e-6:
            raise DrawError(f"{self.NAME}: the bits and clock stage need {width:.2f} um, the cell is {self.width:.2f}")

        def middle_of(left):
            return left + 2 * bit_width

        # bits 0 and 1 mirrored on the left, the clock stage, bits 2 and 3 on the right; the whole set shifts
        # until every pin finds a Via1 landing on a track crossing
        tabs = None
        for shift in range(0, int((self.width - width + site) / 0.005)):
            left = shift * 0.005
            shapes = self.place_all(c, bit, clock, left, bit_width, clock_width, dry=True)
            activ = [box for layer, _, box in shapes if layer == "activ"]
            if max(box[2] for box in activ) > self.width - MARGIN + 1e-6:
                break
            window = (middle_of(left), middle_of(left) + clock_width)
            tabs = self.pin_tabs(c, shapes, window)
            if tabs:
                break
        if not tabs:
            raise DrawError(f"{self.NAME}: no placement inside the cell gives every pin a Via1 landing")
        shapes = self.place_all(c, bit, clock, left, bit_width, clock_width, dry=False)

        # Metal3 lines of the shared nets across the whole cell, so that every bit has them above it alike
        half = c.rules["Mn_a"] / 2
        end = c.rules["Mn_b"] / 2 + 0.005
        for net, y in GLOBALS.items():
            c.box("metal3", end, y - half, self.width - end, y + half)

        # pins, each with Metal1 out to its landing
        for net, (riser, across) in tabs.items():
            c.metal(*riser)
            c.pin(net, *across)

    def place_all(self, c, bit, clock, left, bit_width, clock_width, dry):
        middle = left + 2 * bit_width
        shapes = []
        for number, (x0, mirror) in enumerate([(left + bit_width, left + bit_width), (middle, middle),
                                               (middle + clock_width, None),
                                               (middle + clock_width + bit_width, None)]):
            _, drawn = bit.draw(x0, mirror=mirror, dry=dry)
            shapes += [(layer, self.bit_net(net, number), box) for layer, net, box in drawn]
        _, drawn = clock.draw(middle, dry=dry)
        return shapes + drawn

    def pin_tabs(self, c, shapes, window):
        """A tab for every signal pin, each clear of the tabs before it; None where one has no room"""
        shapes = list(shapes)
        tabs = {}
        for net in self.signal_pins():
            tab = self.pin_tab(c, shapes, net, window)
            if tab is None:
                return None
            tabs[net] = tab
            shapes += [("metal1", net, box) for box in tab] + [("via1", net, tab[1])]
        return tabs

    def signal_pins(self):
        return [pin for pin, direction in self.PINS.items() if direction != "INOUT"]

    @staticmethod
    def bit_net(net, number):
        if net in ("D", "Q", "Q_N"):
            return f"{net}{number}"
        if net is None or net in GLOBALS or net in ("VDD", "VSS"):
            return net
        return f"{net}.{number}"

    def pin_tab(self, c, shapes, net, window):
        """Metal1 from the net to a Via1 landing on a track crossing, with Metal2 free above or below it

        Returns the riser and the landing row, or None where there is no room. The pins of nets that every
        clock is taken in the clock stage, between the x of window.
        """
        rules = c.rules
        space = rules["M1_b"]
        own = [box for layer, name, box in shapes if layer == "metal1" and name == net]
        anchors = own
        if net == "CLK":
            anchors = [box for box in own if window[0] <= box[0] and box[2] <= window[1]]
        others = [box for layer, name, box in shapes if layer == "metal1" and name != net]
        upper = [box for layer, name, box in shapes if layer in ("metal2", "via1")]
        if not own:
            raise DrawError(f"{self.NAME}: net {net} has no Metal1")

        def clear(box, boxes, gap):
            return all(box[2] + gap <= b[0] or b[2] + gap <= box[0] or box[3] + gap <= b[1] or b[3] + gap <= box[1]
                       for b in boxes)

        candidates = []
        for (y, edge), (wide, tall) in itertools.product(((0.84, -0.4), (2.94, 4.2)), ((0.145, 0.105), (0.105, 0.145))):
            for anchor in anchors:
                middle = (anchor[0] + anchor[2]) / 2
                for k in range(int(middle / 0.48) - 1, int(middle / 0.48) + 3):
                    x = round(k * 0.48, 3)
                    landing = (x - wide, y - tall, x + wide, y + tall)
                    # an L from the anchor: down or up at its middle, then across at the landing's row
                    low, high = min(y - tall, anchor[1]), max(y + tall, anchor[3])
                    # as wide as a narrow anchor, to leave no notch where the two meet
                    if anchor[2] - anchor[0] < 0.3:
                        riser = (anchor[0], low, anchor[2], high)
                    else:
                        riser = (middle - 0.08, low, middle + 0.08, high)
                    across = (min(x - wide, middle - 0.08), y - tall, max(x + wide, middle + 0.08), y + tall)
                    escape = (x - 0.1 - rules["Mn_b"], min(y - 0.145 - rules["Mn_b"], edge),
                              x + 0.1 + rules["Mn_b"], max(y + 0.145 + rules["Mn_b"], edge))
                    if all(clear(box, others, space) for box in (riser, across)) and clear(escape, upper, 0.0):
                        candidates.append((abs(x - middle) + abs(y - (anchor[1] + anchor[3]) / 2), riser, across))
        if not candidates:
            return None
        return min(candidates)[1:]

    @staticmethod
    def sites(value, site):
        return math.ceil(value / site - 1e-6) * site
