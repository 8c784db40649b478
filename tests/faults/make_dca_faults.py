"""Planted faults of sp_dca_1"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "cells" / "sp_dca_1.spice"
PCELL = ROOT / "sprig" / "pcells" / "dca.py"
GATES = '    GATES = ["g2", "g1", "g2", "g1", "g1", "g2", "g1", "g2"]'

# each multiplexer: its XN-selected devices, its X-selected devices, and its first gate column
MUXES = {
    "s1": (("XN2", "XP2"), ("XN3", "XP3"), 0),
    "co1": (("XN4", "XP4"), ("XN5", "XP5"), 2),
    "co2": (("XN8", "XP8"), ("XN9", "XP9"), 4),
    "s2": (("XN6", "XP6"), ("XN7", "XP7"), 6),
}


def write(name, header, spice=None, pcell=None):
    """Diff of the changed sources against the index, with a header, as tests/faults/NAME.patch"""
    original = SPICE.read_text(), PCELL.read_text()
    try:
        if spice:
            SPICE.write_text(spice)
        if pcell:
            PCELL.write_text(pcell)
        diff = subprocess.run(["git", "diff", "--", "cells/sp_dca_1.spice", "sprig/pcells/dca.py"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
    finally:
        SPICE.write_text(original[0])
        PCELL.write_text(original[1])
    if not diff:
        sys.exit(f"{name}: the change gives no diff; are the sources staged?")
    text = f"Deliberate test bug: {header}\nWritten by tests/faults/make_dca_faults.py.\n\n{diff}"
    (ROOT / "tests" / "faults" / f"{name}.patch").write_text(text)
    print(f"wrote tests/faults/{name}.patch")


def replace(text, old, new):
    if old not in text:
        sys.exit(f"cannot find {old!r}")
    return text.replace(old, new)


def devices(spice, rename):
    """The schematic with each device line's terminals renamed"""
    lines = []
    for line in spice.splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            words[1:5] = [rename(words[0], word) for word in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    spice, pcell = SPICE.read_text(), PCELL.read_text()

    # swap A and CI1
    swapped = devices(spice, lambda device, net: {"A": "CI1", "CI1": "A"}.get(net, net))
    labels = replace(pcell, "                c.pin(name, min(left, box[0]), bottom_y, max(right, box[2]), top_y)",
                     "                # deliberate test bug: the labels of A and CI1 trade places\n"
                     '                label = {"A": "CI1", "CI1": "A"}.get(name, name)\n'
                     "                c.pin(label, min(left, box[0]), bottom_y, max(right, box[2]), top_y)")
    write("dca_a_ci1_swap", "A and CI1 of sp_dca_1 trade places in the schematic and the layout.", swapped, labels)

    # swap the data inputs of each multiplexer in turn
    for mux, (first, second, column) in MUXES.items():
        sources = {line.split()[0]: line.split()[3] for line in spice.splitlines()
                   if line.split() and line.split()[0] in first + second}
        a, b = sources[first[0]], sources[second[0]]
        turned = devices(spice, lambda device, net: (b if device in first else a)
                         if device in first + second and net in (a, b) and net == sources[device] else net)
        gates = ["g2", "g1", "g2", "g1", "g1", "g2", "g1", "g2"]
        gates[column], gates[column + 1] = gates[column + 1], gates[column]
        layout = replace(pcell, GATES, "    # deliberate test bug: the two gates of one multiplexer trade places\n"
                         "    GATES = [" + ", ".join(f'"{gate}"' for gate in gates) + "]")
        write(f"dca_{mux}_swap", f"the {mux.upper()} multiplexer of sp_dca_1 passes its two data inputs the "
              "wrong way round, in the schematic and the layout.", turned, layout)

    # cut XN from the S1 multiplexer
    cut = replace(pcell, "        c.poly(min(x_gates) - half, band[0], x_xn + half, band[1])",
                  "        # deliberate test bug: the XN run stops short of the S1 multiplexer, whose XN gates float\n"
                  "        c.poly(min(x_gates) - half, band[0], x_gates[1] + half, band[1])\n"
                  "        c.poly(x_gates[2] - half, band[0], x_xn + half, band[1])")
    write("dca_xn_cut", "XN is cut from the S1 multiplexer of sp_dca_1, in the layout alone.", None, cut)


if __name__ == "__main__":
    main()
