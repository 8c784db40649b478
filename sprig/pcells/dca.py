"""sp_dca_1 layout"""

from sprig.pcells.base import SprigCell


class Dca(SprigCell):
    """Dual carry cell: four transmission-gate multiplexers selected by X and XN, CI1 and CI2 inverters"""

    NAME = "sp_dca_1"
    SITES = 17
    PINS = {"A": "INPUT", "X": "INPUT", "XN": "INPUT", "CI1": "INPUT", "CI2": "INPUT",
            "S1": "OUTPUT", "CO1": "OUTPUT", "S2": "OUTPUT", "CO2": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    FUNCTIONS = {
        "S1": "(XN & CI1) | (X & !CI1)",
        "CO1": "(XN & A) | (X & CI1)",
        "S2": "(XN & CI2) | (X & !CI2)",
        "CO2": "(XN & A) | (X & CI2)",
    }
    LEGAL = "X ^ XN"
    PAIRS = {"X": "XN"}
    # every output is a pass-gate node fed from an input or an inner inverter, so no output loads another
    SHARED = True
    NOTE = "transmission gate input: the capacitance holds the smallest load of the grid, passed on from the outputs"
    NOTES = {"A": NOTE, "CI1": NOTE, "CI2": NOTE}
    SIZES = {
        "wn": ("NMOS width (um)", 0.60),
        "wp": ("PMOS width (um)", 0.76),
    }

    # diffusion columns of the multiplexer chain, left to right, with the gate between each pair:
    # g1 passes while XN is high (NMOS on XN, PMOS on X), g2 while X is high (NMOS on X, PMOS on XN)
    CHAIN = ["CI1N", "S1", "CI1", "CO1", "A", "CO2", "CI2", "S2", "CI2N"]
    GATES = ["g2", "g1", "g2", "g1", "g1", "g2", "g1", "g2"]
    PIN_COLUMNS = {"S1": 5, "CI1": 6, "CO1": 7, "A": 8, "CO2": 9, "CI2": 10, "S2": 11}

    def draw_cell(self, c, wn, wp):
        r = c.rules
        cap, half, pitch = r["Gat_c"], r["Gat_a"] / 2, 0.255
        bottom, top = c.poly_runs()

        # raise the NMOS row so that the inverter gate contacts below it keep the wide-line space to VSS
        rail = c.template["rails"]["vss_y"][1]
        n0 = max(c.device_rows()[0], round(rail + r["M1_e"] + r["Cnt_a"] + r["Cnt_e"], 3))

        # a gate that ends below the top run leaves a gate spacing to it
        p1 = round(top[0] - r["Gat_b"] - cap, 3)
        n1, p0 = n0 + wn, p1 - wp
        band = (round(n1 + cap + r["Gat_b"], 3), round(n1 + cap + r["Gat_b"] + r["Gat_a"] + 0.03, 3))
        if p0 - cap - r["Gat_b"] < band[1] - 1e-9:
            raise ValueError(f"sp_dca_1: wn {wn} and wp {wp} leave no room for the XN run")

        # columns: inverter 1, X column, chain, XN column, inverter 2
        x_s1, x_i1, x_d1 = 0.31, 0.70, 0.955
        x_x = 1.44
        x_chain = [round(1.83 + 0.51 * k, 3) for k in range(len(self.CHAIN))]
        x_gates = [round(x + pitch, 3) for x in x_chain[:-1]]
        x_xn = 6.72
        x_d2, x_i2, x_s2 = 7.10, 7.355, 7.745
        end = c.activ_end

        # Activ: inverter 1, chain, inverter 2
        for left, right in ((x_s1, x_d1), (x_chain[0], x_chain[-1]), (x_d2, x_s2)):
            c.activ(left - end, n0, right + end, n1)
            c.activ(left - end, p0, right + end, p1)

        # inverter sources to the rails
        for x in (x_s1, x_s2):
            c.strap(x, 0, c.diffusion_contacts(x, n0, n1)[3], "VSS")
            c.strap(x, c.diffusion_contacts(x, p0, p1)[1], 0, "VDD")

        # data strips join the NMOS and PMOS diffusion of each column
        strips = {}
        for name, x in list(zip(self.CHAIN, x_chain)) + [("CI1N_D", x_d1), ("CI2N_D", x_d2)]:
            low = c.diffusion_contacts(x, n0, n1)
            high = c.diffusion_contacts(x, p0, p1)
            strips[name] = (low[0], low[1], low[2], high[3])

        # inverter gates, each contacted below the NMOS row
        pad = r["Cnt_a"] / 2 + r["Cnt_d"]
        y_gate = round(n0 - r["Cnt_e"] - r["Cnt_a"] / 2, 3)
        for x in (x_i1, x_i2):
            c.gate(x, y_gate - pad, p1 + cap)
            c.poly_contact(x, y_gate, cap="x")

        # transmission gates: X reaches g1 above and g2 below, XN runs through the middle
        for kind, x in zip(self.GATES, x_gates):
            if kind == "g1":
                c.gate(x, n0 - cap, band[1])
                c.gate(x, p0 - cap, top[1])
            else:
                c.gate(x, bottom[0], n1 + cap)
                c.gate(x, band[0], p1 + cap)
        g1 = [x for kind, x in zip(self.GATES, x_gates) if kind == "g1"]
        g2 = [x for kind, x in zip(self.GATES, x_gates) if kind == "g2"]
        c.poly(x_x - half, top[0], max(g1) + half, top[1])
        c.poly(x_x - half, bottom[0], max(g2) + half, bottom[1])
        c.poly(min(x_gates) - half, band[0], x_xn + half, band[1])

        # X column between the first inverter and the chain, XN contact between the chain and the second
        c.poly(x_x - half, bottom[0], x_x + half, top[1])
        y_mid = round(sum(band) / 2, 3)
        c.poly_contact(x_x, y_mid)
        c.poly_contact(x_xn, y_mid)
        for name, x, column in (("X", x_x, 3), ("XN", x_xn, 14)):
            left, _, right, _ = c.landing(column, 4)
            c.pin(name, left, c.landing(column, 4)[1], right, c.landing(column, 5)[3])

        # bottom tracks: CI1N and CI2N joined low, CI1 and CI2 carried to the inverter gates below them
        low_track = (round(y_gate - r["Cnt_a"] / 2, 3), round(y_gate + r["Cnt_a"] / 2, 3))
        join_track = (round(low_track[1] + r["M1_b"], 3), round(low_track[1] + r["M1_b"] + r["M1_a"], 3))
        for a, b in (("CI1N_D", "CI1N"), ("CI2N", "CI2N_D")):
            c.metal(strips[a][0], join_track[0], strips[b][2], join_track[1])
            for name in (a, b):
                c.metal(strips[name][0], join_track[0], strips[name][2], strips[name][1])
        for gate_x, name in ((x_i1, "CI1"), (x_i2, "CI2")):
            strip = strips[name]
            x0 = min(gate_x - r["Cnt_a"] / 2 - r["M1_c1"], strip[0])
            x1 = max(gate_x + r["Cnt_a"] / 2 + r["M1_c1"], strip[2])
            c.pin(name, x0, low_track[0], x1, low_track[1], label=False)
            c.pin(name, strip[0], low_track[0], strip[2], strip[1], label=False)

        # strips, with the pins widened to a Metal2 track on Metal1 rows 4 and 5
        for name, box in strips.items():
            if name in self.PIN_COLUMNS:
                column = self.PIN_COLUMNS[name]
                left, bottom_y, right, _ = c.landing(column, 4)
                top_y = c.landing(column, 5)[3]
                c.pin(name, *box, label=False)
                c.pin(name, min(left, box[0]), bottom_y, max(right, box[2]), top_y)
            else:
                c.metal(*box)
