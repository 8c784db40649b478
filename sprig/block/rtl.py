"""Structural RTL of the carry select adders"""

import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path


class RtlError(Exception):
    pass


@dataclass
class Adder:
    name: str
    split: list
    interval: int = 2
    # TGs that a carry has passed when it leaves the first bit of a stage
    first_tgs: int = 1
    instances: list = field(default_factory=list)
    wires: list = field(default_factory=list)

    @property
    def width(self):
        return sum(self.split)


ADDERS = {
    "csla16_central": {"split": [2, 2, 3, 4, 5], "interval": 2},
}


def stages(split):
    """(first bit, width) of each stage"""
    if not split or any(not isinstance(width, int) or width < 1 for width in split):
        raise RtlError(f"split {split!r}: each stage needs a whole width of at least 1")
    first = 0
    result = []
    for width in split:
        result.append((first, width))
        first += width
    return result


def restoring_points(width, first_tgs=1, interval=2):
    """Bit offsets of a stage after which an inverter pair restores both carries.

    A pair follows every interval-th carry TG since the last restoring gate, while at least two
    TGs (carry TGs of later bits, or the stage multiplexer) still follow it.
    """
    if interval < 1:
        raise RtlError(f"restoring interval {interval}: must be at least 1")
    points = []
    passed = first_tgs
    for offset in range(width):
        if offset:
            passed += 1
        following = (width - 1 - offset) + 1
        if passed >= interval and following >= 2:
            points.append(offset)
            passed = 0
    return points


def instance(adder, cell, name, pins):
    adder.instances.append((cell, name, pins))


def registers(adder, bits, data, outputs, prefix):
    """sp_dfrbp4_1 cells for a bus, four bits each"""
    for group in range(0, bits, 4):
        pins = {"CLK": "CLK", "RESET_B": "RESET_B"}
        for bit in range(4):
            pins[f"D{bit}"] = data(group + bit)
            pins[f"Q{bit}"] = outputs(group + bit)
            pins[f"Q_N{bit}"] = ""
        instance(adder, "sp_dfrbp4_1", f"{prefix}_reg{group // 4}", pins)


def central(name="csla16_central", split=None, interval=None):
    """The adder from the central cells and kit cells, registered on both sides"""
    settings = ADDERS.get(name)
    if settings is None:
        raise RtlError(f"{name}: no such adder (known: {', '.join(sorted(ADDERS))})")
    adder = Adder(name, list(split or settings["split"]), interval or settings["interval"])
    if adder.width % 4:
        raise RtlError(f"split {adder.split}: {adder.width} bits do not fill whole sp_dfrbp4_1 registers")
    bits = adder.width

    # input registers
    registers(adder, bits, lambda bit: f"A[{bit}]", lambda bit: f"a_q[{bit}]", "a")
    registers(adder, bits, lambda bit: f"B[{bit}]", lambda bit: f"b_q[{bit}]", "b")
    instance(adder, "sp_dfrbp4_1", "carry_reg", {
        "CLK": "CLK", "RESET_B": "RESET_B",
        "D0": "CI", "D1": "carry_out", "D2": "1'b0", "D3": "1'b0",
        "Q0": "ci_q", "Q1": "CO", "Q2": "", "Q3": "",
        "Q_N0": "", "Q_N1": "", "Q_N2": "", "Q_N3": "",
    })

    # stages
    select = "ci_q"
    for index, (first, width) in enumerate(stages(adder.split)):
        pairs = restoring_points(width, adder.first_tgs, adder.interval)
        carry1, carry2 = "1'b0", "1'b1"
        for offset in range(width):
            bit = first + offset
            instance(adder, "sp_xnx2_1", f"xnx{bit}", {
                "A": f"a_q[{bit}]", "B": f"b_q[{bit}]", "X": f"x[{bit}]", "XN": f"xn[{bit}]"})
            instance(adder, "sp_dca_1", f"dca{bit}", {
                "A": f"a_q[{bit}]", "X": f"x[{bit}]", "XN": f"xn[{bit}]",
                "CI1": carry1, "CI2": carry2,
                "S1": f"s1[{bit}]", "CO1": f"co1[{bit}]", "S2": f"s2[{bit}]", "CO2": f"co2[{bit}]"})
            instance(adder, "sp_tgmux2_1", f"smux{bit}", {
                "A0": f"s1[{bit}]", "A1": f"s2[{bit}]", "S": select, "X": f"sum[{bit}]"})
            carry1, carry2 = f"co1[{bit}]", f"co2[{bit}]"
            if offset in pairs:
                for carry in ("co1", "co2"):
                    inner, restored = f"{carry}_n{bit}", f"{carry}_r{bit}"
                    adder.wires += [inner, restored]
                    instance(adder, "sg13g2_inv_1", f"{carry}_inv{bit}a", {"A": f"{carry}[{bit}]", "Y": inner})
                    instance(adder, "sg13g2_inv_1", f"{carry}_inv{bit}b", {"A": inner, "Y": restored})
                carry1, carry2 = f"co1_r{bit}", f"co2_r{bit}"

        # stage carry
        selected, buffered = f"cmux_x{index}", f"c{index + 1}"
        adder.wires += [selected, buffered]
        instance(adder, "sp_tgmux2_1", f"cmux{index}", {"A0": carry1, "A1": carry2, "S": select, "X": selected})
        instance(adder, "sg13g2_buf_4", f"cbuf{index}", {"A": selected, "X": buffered})
        select = buffered
    adder.wires.append("carry_out")
    adder.instances.append(("assign", "carry_out", select))

    # sum registers
    registers(adder, bits, lambda bit: f"sum[{bit}]", lambda bit: f"S[{bit}]", "s")
    return adder


def counts(adder):
    """Instances of each cell"""
    return Counter(cell for cell, _, _ in adder.instances if cell != "assign")


def verilog(adder, command):
    bits = adder.width
    top = bits - 1
    lines = [
        f"// {adder.name}: generated by sprig.block.rtl ({command}); do not edit",
        f"// split {', '.join(map(str, adder.split))}, restoring pair after every {adder.interval} carry TGs",
        "",
        f"module {adder.name} (CLK, RESET_B, A, B, CI, S, CO);",
        "  input CLK, RESET_B, CI;",
        f"  input [{top}:0] A, B;",
        f"  output [{top}:0] S;",
        "  output CO;",
        "",
        f"  wire [{top}:0] a_q, b_q, x, xn, s1, s2, co1, co2, sum;",
        "  wire ci_q;",
    ]
    lines += [f"  wire {wire};" for wire in adder.wires]
    lines.append("")
    for cell, name, pins in adder.instances:
        if cell == "assign":
            lines.append(f"  assign {name} = {pins};")
            continue
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  (* keep *) {cell} {name} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def core(adder):
    """The adder between its registers, as a module of its own: a_q, b_q and ci_q in, sum and carry_out out"""
    bits = adder.width
    top = bits - 1
    lines = [
        f"module {adder.name}_core (a_q, b_q, ci_q, sum, carry_out);",
        f"  input [{top}:0] a_q, b_q;",
        "  input ci_q;",
        f"  output [{top}:0] sum;",
        "  output carry_out;",
        f"  wire [{top}:0] x, xn, s1, s2, co1, co2;",
    ]
    lines += [f"  wire {wire};" for wire in adder.wires if wire != "carry_out"]
    for cell, name, pins in adder.instances:
        if cell == "sp_dfrbp4_1":
            continue
        if cell == "assign":
            lines.append(f"  assign {name} = {pins};")
            continue
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def reference(adder):
    bits = adder.width
    top = bits - 1
    return "\n".join([
        f"module {adder.name}_sum (a_q, b_q, ci_q, sum, carry_out);",
        f"  input [{top}:0] a_q, b_q;",
        "  input ci_q;",
        f"  output [{top}:0] sum;",
        "  output carry_out;",
        "  assign {carry_out, sum} = a_q + b_q + ci_q;",
        "endmodule",
        "",
    ])


def prove(adder, libraries, folder=None):
    """Prove in Yosys, with the cells' Liberty functions, that the core adds; raise RtlError where it does not"""
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "core.v").write_text(core(adder))
        (folder / "sum.v").write_text(reference(adder))
        reads = "\n".join(f"read_liberty -ignore_miss_func {library}" for library in libraries)
        script = f"""{reads}
read_verilog {folder / "core.v"} {folder / "sum.v"}
hierarchy -check
flatten
miter -equiv -flatten -make_assert {adder.name}_sum {adder.name}_core miter
hierarchy -top miter
flatten
opt_clean
sat -verify -prove-asserts -show-inputs -show-outputs miter
"""
        (folder / "prove.ys").write_text(script)
        finished = subprocess.run(["yosys", "-q", "-l", str(folder / "prove.log"), "-s", str(folder / "prove.ys")],
                                  capture_output=True, text=True)
        log = (folder / "prove.log").read_text() if (folder / "prove.log").is_file() else finished.stdout
        if finished.returncode or "SAT proof finished - no model found: SUCCESS!" not in log:
            tail = "\n".join(log.splitlines()[-30:])
            raise RtlError(f"{adder.name}: the core is not proved to equal {{CO, S}} = A + B + CI:\n{tail}")
    return True
