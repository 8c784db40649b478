"""sp_tgmux2_1 layout"""

from sprig.pcells.base import SprigCell


class TgMux2(SprigCell):
    """X = S ? A1 : A0 through two transmission gates, select inverter inside"""

    NAME = "sp_tgmux2_1"
    SITES = 6
    PINS = {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    FUNCTIONS = {"X": "S ? A1 : A0"}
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
        c.activ(x_src - 0.15, n0, x_sn + 0.15, n0 + wn_inv)
        c.activ(x_src - 0.15, p1 - wp_inv, x_sn + 0.15, p1)
        c.strap(x_src, 0, c.diffusion_contacts(x_src, n0, n0 + wn_inv)[3], "VSS")
        c.strap(x_src, c.diffusion_contacts(x_src, p1 - wp_inv, p1)[1], 0, "VDD")
        low = c.diffusion_contacts(x_sn, n0, n0 + wn_inv)
        high = c.diffusion_contacts(x_sn, p1 - wp_inv, p1)
        c.metal(x_sn - 0.08, low[1], x_sn + 0.08, high[3])

        # transmission gates share X between the two gate columns
        c.activ(x_a0 - 0.15, n0, x_a1 + 0.15, n0 + wn)
        c.activ(x_a0 - 0.15, p1 - wp, x_a1 + 0.15, p1)

        # S: inverter gate with poly runs above the PMOS and below the NMOS
        bottom, top = c.poly_runs()
        c.gate(x_inv, bottom[0], top[1])
        c.poly(x_inv - half, top[0], x_g1 + half, top[1])
        c.poly(x_inv - half, bottom[0], x_g2 + half, bottom[1])
        c.gate(x_g1, p1 - wp - cap, top[1])
        c.gate(x_g2, bottom[0], n0 + wn + cap)
        c.poly_contact(0.48, 1.68)
        c.pin("S", 0.375, 1.46, 0.585, 2.245)

        # SN: gate 1 of the NMOS and gate 2 of the PMOS, joined under A0 and X
        sn = (1.80, 1.95)
        c.gate(x_g1, n0 - cap, sn[1])
        c.gate(x_g2, sn[0], p1 + cap)
        c.poly(0.81, sn[0], x_g2 + half, sn[1])
        c.poly_contact(x_sn, sum(sn) / 2)

        # data pins reach the Metal2 tracks at x 1.44, 1.92 and 2.40, y 1.68 and 2.10
        for name, x, left in (("A0", x_a0, 1.335), ("X", x_x, 1.815), ("A1", x_a1, 2.295)):
            low = c.diffusion_contacts(x, n0, n0 + wn)
            high = c.diffusion_contacts(x, p1 - wp, p1)
            c.pin(name, x - 0.08, low[1], x + 0.08, high[3])
            c.pin(name, left, 1.535, x + 0.08, 2.245, label=False)
