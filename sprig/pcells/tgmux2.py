"""sp_tgmux2_1 layout"""

from sprig.pcells.base import SprigCell


class TgMux2(SprigCell):
    """X = S ? A1 : A0 through two transmission gates, select inverter inside"""

    NAME = "sp_tgmux2_1"
    SITES = 6
    PINS = {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    FUNCTIONS = {"X": "(!S & A0) | (S & A1)"}
    NOTE = "transmission gate input: the capacitance holds the smallest load of the grid, 0.001 pF, passed on from X"
    NOTES = {"A0": NOTE, "A1": NOTE}
    SIZES = {
        "wn_inv": ("select inverter NMOS width (um)", 0.42),
        "wp_inv": ("select inverter PMOS width (um)", 0.60),
        "wn": ("transmission gate NMOS width (um)", 0.60),
        "wp": ("transmission gate PMOS width (um)", 0.80),
    }

    def draw_cell(self, c, wn_inv, wp_inv, wn, wp):
        n0, p1 = c.device_rows()
        cap = c.rules["Gat_c"]

        # columns: inverter source, gate, drain; then A0, gate 1, X, gate 2, A1
        x_src, x_inv, x_sn = 0.31, 0.565, 0.96
        x_a0, x_g1, x_x, x_g2, x_a1 = 1.47, 1.725, 1.98, 2.235, 2.49
        half = c.rules["Gat_a"] / 2

        # select inverter
        c.activ(x_src - c.activ_end, n0, x_sn + c.activ_end, n0 + wn_inv)
        c.activ(x_src - c.activ_end, p1 - wp_inv, x_sn + c.activ_end, p1)
        c.strap(x_src, 0, c.diffusion_contacts(x_src, n0, n0 + wn_inv)[3], "VSS")
        c.strap(x_src, c.diffusion_contacts(x_src, p1 - wp_inv, p1)[1], 0, "VDD")
        low = c.diffusion_contacts(x_sn, n0, n0 + wn_inv)
        high = c.diffusion_contacts(x_sn, p1 - wp_inv, p1)
        c.metal(low[0], low[1], low[2], high[3])

        # transmission gates share X between the two gate columns
        c.activ(x_a0 - c.activ_end, n0, x_a1 + c.activ_end, n0 + wn)
        c.activ(x_a0 - c.activ_end, p1 - wp, x_a1 + c.activ_end, p1)

        # S: inverter gate with poly runs above the PMOS and below the NMOS
        bottom, top = c.poly_runs()
        c.gate(x_inv, bottom[0], top[1])
        c.poly(x_inv - half, top[0], x_g1 + half, top[1])
        c.poly(x_inv - half, bottom[0], x_g2 + half, bottom[1])
        c.gate(x_g1, p1 - wp - cap, top[1])
        c.gate(x_g2, bottom[0], n0 + wn + cap)
        c.poly_contact(*c.track(1, 4))
        left, _, right, _ = c.landing(1, 4)
        c.pin("S", left, 1.46, right, c.landing(1, 5)[3])

        # SN: gate 1 of the NMOS and gate 2 of the PMOS, joined under A0 and X
        sn = (1.80, 1.95)
        c.gate(x_g1, n0 - cap, sn[1])
        c.gate(x_g2, sn[0], p1 + cap)
        c.poly(0.81, sn[0], x_g2 + half, sn[1])
        c.poly_contact(x_sn, sum(sn) / 2)

        # data pins reach Metal2 tracks 3, 4 and 5 on Metal1 tracks 4 and 5
        for name, x, column in (("A0", x_a0, 3), ("X", x_x, 4), ("A1", x_a1, 5)):
            low = c.diffusion_contacts(x, n0, n0 + wn)
            high = c.diffusion_contacts(x, p1 - wp, p1)
            c.pin(name, low[0], low[1], low[2], high[3])
            left, bottom, _, _ = c.landing(column, 4)
            c.pin(name, left, bottom, low[2], c.landing(column, 5)[3], label=False)
