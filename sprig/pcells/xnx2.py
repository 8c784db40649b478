"""sp_xnx2_1 layout"""

from sprig.pcells.base import SprigCell


class Xnx2(SprigCell):
    """X = A ^ B from a NOR2 and an AOI21, XN from an inverter on X"""

    NAME = "sp_xnx2_1"
    SITES = 10
    PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT", "XN": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    FUNCTIONS = {"X": "A ^ B", "XN": "!(A ^ B)"}
    # XN follows X through an inverter, so XN is timed with X at the same load, as one sp_dca_1 loads both
    SHARED = True
    SIZES = {
        "wn": ("NMOS width (um)", 0.64),
        "wp": ("PMOS width (um)", 0.84),
    }

    def draw_cell(self, c, wn, wp):
        n0, p1 = c.device_rows()
        n1, p0 = n0 + wn, p1 - wp
        cap = c.rules["Gat_c"]
        half = c.rules["Gat_a"] / 2

        # gate columns: NOR (B, A), AOI (A, B, N1), inverter (X)
        x_b1, x_a1, x_a2, x_b2, x_n1, x_x = 0.615, 1.125, 2.145, 2.655, 3.165, 4.185
        end = c.activ_end

        # NMOS: VSS B N1 A VSS A i B X N1 VSS X XN, one Activ
        c.activ(0.36 - end, n0, 4.44 + end, n1)
        for x in (0.36, 1.38, 3.675):
            c.strap(x, 0, c.diffusion_contacts(x, n0, n1, most=1, align="bottom")[3], "VSS")
        n_n1 = c.diffusion_contacts(0.87, n0, n1)
        n_x = c.diffusion_contacts(2.91, n0, n1)
        n_xn = c.diffusion_contacts(4.44, n0, n1)

        # PMOS: VDD B p1 A N1 | m A VDD B m N1 X | VDD X XN
        c.activ(0.36 - end, p0, 1.38 + end, p1)
        c.activ(1.89 - end, p0, 3.42 + end, p1)
        c.activ(3.93 - end, p0, 4.44 + end, p1)
        for x in (0.36, 2.40, 3.93):
            c.strap(x, c.diffusion_contacts(x, p0, p1, most=1, align="top")[1], 0, "VDD")
        p_n1 = c.diffusion_contacts(1.38, p0, p1)
        p_ml = c.diffusion_contacts(1.89, p0, p1)
        p_mr = c.diffusion_contacts(2.91, p0, p1)
        p_x = c.diffusion_contacts(3.42, p0, p1)
        p_xn = c.diffusion_contacts(4.44, p0, p1)

        # gates; B joins below the NMOS, A above the PMOS
        bottom, top = c.poly_runs()
        for x in (x_b1, x_b2):
            c.gate(x, bottom[0], p1 + cap)
        c.poly(x_b1 - half, bottom[0], x_b2 + half, bottom[1])
        for x in (x_a1, x_a2):
            c.gate(x, n0 - cap, top[1])
        c.poly(x_a1 - half, top[0], x_a2 + half, top[1])
        for x in (x_n1, x_x):
            c.gate(x, n0 - cap, p1 + cap)

        # N1: NOR output to the AOI gate
        line = (1.97, 2.13)
        c.metal(n_n1[0], n_n1[3], n_n1[2], line[1])
        c.metal(p_n1[0], line[0], p_n1[2], p_n1[1])
        c.metal(n_n1[0], line[0], 3.21, line[1])
        c.poly_contact(3.08, sum(line) / 2, cap="x")

        # m: the AOI's parallel PMOS to its series PMOS
        line = (2.31, 2.47)
        c.metal(p_ml[0], line[0], p_mr[2], line[1])
        c.metal(p_ml[0], line[0], p_ml[2], p_ml[1])
        c.metal(p_mr[0], line[0], p_mr[2], p_mr[1])

        # X: AOI output and inverter input, pin on Metal2 track 8
        line = (1.53, 1.69)
        c.poly_contact(4.10, 1.61)
        c.pin("X", n_x[0], n_x[3] - 0.01, n_x[2], line[1], label=False)
        c.pin("X", n_x[0], line[0], 4.18, line[1], label=False)
        c.pin("X", 3.39, line[0], 3.55, p_x[3], label=False)
        c.pin("X", 3.39, line[0], 4.18, c.landing(8, 4)[3])
        c.pin("X", 3.39, c.landing(8, 4)[3], *c.landing(8, 5)[2:], label=False)

        # XN: inverter output, pin on Metal2 track 9
        c.pin("XN", n_xn[0], n_xn[1], n_xn[2], p_xn[3], label=False)
        left, bottom, _, _ = c.landing(9, 6)
        c.pin("XN", left, bottom, n_xn[2], c.landing(9, 7)[3])

        # inputs: B on the first NOR gate, A on the AOI's A gate
        c.poly_contact(*c.track(1, 4))
        left, _, right, _ = c.landing(1, 4)
        c.pin("B", left, 1.45, right, c.landing(1, 5)[3])
        c.poly_contact(2.00, c.track(4, 4)[1], cap="x")
        left, _, _, top = c.landing(4, 4, long="x")
        c.pin("A", left, 1.45, c.landing(5, 4, long="x")[2], top)
