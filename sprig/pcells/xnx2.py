"""sp_xnx2_1 layout"""

from sprig.pcells.base import SprigCell


class Xnx2(SprigCell):
    """X and XN from input inverters and a pass core with a feedback pair, both two stages from A and B"""

    NAME = "sp_xnx2_1"
    SITES = 10
    PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT", "XN": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    FUNCTIONS = {"X": "A ^ B", "XN": "!(A ^ B)"}
    # X and XN load each other through the feedback pair and the block loads both alike (one sp_dca_1),
    # so both are timed at the same load
    SHARED = True
    # with 0.3 pF on both outputs at the slow corner, the edge into A = B takes 13 ns through the small
    # series and feedback devices
    SETTLE_NS = 30.0
    SIZES = {
        "wn_left": ("NMOS width of inverter A and the pass NMOS (um)", 0.58),
        "wn_inv_b": ("NMOS width of inverter B (um)", 0.70),
        "wp_left": ("PMOS width of inverter A and the pass PMOS (um)", 1.13),
        "wp_inv_b": ("PMOS width of inverter B, under the AN run (um)", 0.85),
        "wn_right": ("NMOS width of the series pair and feedback NMOS (um)", 0.30),
        "wp_fb": ("feedback PMOS width, under the AN run (um)", 0.50),
        "wp_series": ("series PMOS width (um)", 0.60),
    }

    # diffusion and gate columns, left to right:
    # d0 rails | g0 A | d1 AN | g1 BN | d2 XN (NMOS) and X (PMOS) | g2 AN | d3 BN | g3 B | d4 rails |
    # g4 XN (NMOS) and X (PMOS) | d5 X (NMOS) and XN (PMOS) | g5 AN | n1 and p1 | g6 BN | d7 rails
    D0, G0, D1, G1, D2, G2, D3, G3, D4 = 0.335, 0.59, 0.845, 1.185, 1.44, 1.695, 2.035, 2.40, 2.74
    XN_PAD, G4, D5, G5, G6, D7 = 2.935, 3.33, 3.585, 3.84, 4.15, 4.405

    def draw_cell(self, c, wn_left, wn_inv_b, wp_left, wp_inv_b, wn_right, wp_fb, wp_series):
        r = c.rules
        cap, half, end = r["Gat_c"], r["Gat_a"] / 2, c.activ_end
        n0, p1 = c.device_rows()
        bottom, top = c.poly_runs()
        # the AN run passes over inverter B and the feedback PMOS, so their gate ends must clear it
        low_top = round(top[0] - r["Gat_b"] - cap, 3)
        # Activ steps keep the source and drain extension (Act.c) of the wider device beside them
        step = half + 0.23

        # NMOS Activ: inverter A and the pass pair, a taller part for BN's contact and inverter B, then the
        # series pair and feedback NMOS
        n_left, n_tall, n_right = n0 + wn_left, n0 + wn_inv_b, n0 + wn_right
        up = 1.85
        down = self.G3 + step
        c.activ(self.D0 - end, n0, up, n_left)
        c.activ(up, n0, down, n_tall)
        c.activ(down, n0, self.D7 + end, n_right)

        # PMOS Activ: inverter A and the pass pair up to the top row; inverter B and the feedback PMOS under
        # the AN run; the series pair up to the top row again
        p_left = p1 - wp_left
        c.activ(self.D0 - end, p_left, self.G2 + step, p1)
        c.activ(self.G2 + step - 0.01, low_top - wp_inv_b, self.G3 + step, low_top)
        c.activ(self.G3 + step, low_top - wp_fb, self.G4 + step, low_top)
        c.activ(self.G5 - step, p1 - wp_series, self.D7 + end, p1)

        # rails: one source contact each at d0, d4 and d7, strapped to VSS and VDD
        for x in (self.D0, self.D4, self.D7):
            c.strap(x, 0, c.diffusion_contacts(x, n0, n_right, most=1, align="bottom")[3], "VSS")
        c.strap(self.D0, c.diffusion_contacts(self.D0, p_left, p1)[1], 0, "VDD")
        c.strap(self.D4, c.contact_box(self.D4, low_top - 0.15, cap="y")[1], 0, "VDD")
        c.strap(self.D7, c.diffusion_contacts(self.D7, p1 - wp_series, p1)[1], 0, "VDD")

        # gate columns; BN joins below the NMOS (g1, g6), AN above the PMOS (g2, g5)
        c.gate(self.G0, n0 - cap, p1 + cap)
        c.gate(self.G1, bottom[0], p1 + cap)
        c.gate(self.G2, n0 - cap, top[1])
        c.gate(self.G3, n0 - cap, low_top + cap)
        c.gate(self.G5, n0 - cap, top[1])
        c.gate(self.G6, bottom[0], p1 + cap)
        c.poly(self.G1 - half, bottom[0], self.G6 + half, bottom[1])
        c.poly(self.G2 - half, top[0], self.G5 + half, top[1])

        # g4: the feedback NMOS gate is XN, turned left to a contact at XN_PAD; the feedback PMOS gate is X,
        # carried down past the XN line to a contact beside d5
        xn_stub = n_right + cap + 0.03
        c.poly(self.G4 - half, n0 - cap, self.G4 + half, xn_stub)
        c.poly(self.XN_PAD - 0.15, xn_stub - 0.14, self.G4 + half, xn_stub)
        xn_pad = c.poly_contact(self.XN_PAD, 1.27, cap="x")
        x_low = xn_stub + r["Gat_b"]
        c.poly(self.G4 - half, x_low, self.G4 + half, low_top + cap)
        c.poly(self.G4 - half, x_low, 3.575, x_low + 0.30)
        x_lower = c.poly_contact(3.425, x_low + 0.15, cap="x")
        x_upper = c.poly_contact(self.G4, 2.25, cap="x")

        # AN: inverter A output, strapped from NMOS to PMOS at d1, to the AN gate contact at g2
        an_n = c.diffusion_contacts(self.D1, n0, n_left, most=1, align="bottom")
        an_p = c.diffusion_contacts(self.D1, p_left, p1)
        c.metal(an_n[0], an_n[1], an_n[2], an_p[3])
        an_gate = c.poly_contact(self.G2, 1.92)
        c.metal(an_n[0], 1.84, an_gate[2], 2.00)

        # BN: inverter B output, strapped at d3, to the BN gate contact at g1 along the band under AN
        bn_n = c.contact_box(self.D3, 1.28, cap="y")
        bn_p = c.contact_box(self.D3, p_left + 0.15)
        c.metal(bn_n[0], bn_n[1], bn_n[2], bn_p[3])
        bn_gate = c.poly_contact(self.G1, 1.53)
        c.metal(bn_gate[0], 1.45, bn_n[2], 1.61)

        # XN: pass NMOS drain at d2, along the NMOS to g3, up to XN_PAD, then over g4 to the PMOS at d5
        xn_mid = c.contact_box(self.D2, n0 + 0.15, cap="x")
        c.metal(xn_mid[0], xn_mid[1], self.G3 + 0.08, xn_mid[3])
        c.metal(self.G3 - 0.08, xn_mid[1], self.G3 + 0.08, xn_pad[3])
        c.metal(self.G3 - 0.08, xn_pad[1], xn_pad[2], xn_pad[3])
        c.metal(self.XN_PAD - 0.08, xn_pad[1], self.XN_PAD + 0.08, 1.99)
        xn_top = c.contact_box(self.D5, 2.83, cap="y")
        c.pin("XN", self.XN_PAD - 0.08, 1.83, 3.945, 1.99, label=False)
        c.pin("XN", 3.64, 1.83, 3.945, xn_top[3])
        c.metal(xn_top[0], xn_top[1], 3.80, xn_top[3])

        # X: pass PMOS drain at d2, over d3 in the PMOS row, down at g3 to the X contact on g4; the lower
        # contact of g4 joins the NMOS drain at d5
        x_mid = c.diffusion_contacts(self.D2, p_left, p1)
        c.metal(x_mid[0], 2.60, self.G3 + 0.08, 2.76)
        c.metal(self.G3 - 0.08, 2.17, self.G3 + 0.08, 2.76)
        c.metal(self.G3 - 0.08, 2.17, x_upper[2], 2.33)
        x_n = c.contact_box(self.D5, n0 + 0.15, cap="y")
        c.pin("X", 3.255, x_n[1], x_n[2], x_lower[3])

        # inputs: A on a pad left of g0, B on g3, each on a Via1 landing of Metal1 track 4
        c.poly_contact(*c.track(1, 4))
        left, _, right, _ = c.landing(1, 4)
        c.pin("A", left, 1.45, right, 1.96)
        c.poly_contact(self.G3, 1.76)
        left, bottom_y, right, _ = c.landing(5, 4)
        c.pin("B", left, bottom_y, right, 1.98)
