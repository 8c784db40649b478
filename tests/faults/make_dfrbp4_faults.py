"""Planted faults of sp_dfrbp4_1"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["cells/sp_dfrbp4_1.spice", "sprig/pcells/dfrbp4.py"]
WRITER = "sprig/char/liberty.py"


def write(name, header, changes):
    """Diff of the changed sources against the index, with a header, as tests/faults/NAME.patch"""
    originals = {path: (ROOT / path).read_text() for path in changes}
    try:
        for path, text in changes.items():
            (ROOT / path).write_text(text)
        diff = subprocess.run(["git", "diff", "--", *changes], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout
    finally:
        for path, text in originals.items():
            (ROOT / path).write_text(text)
    if not diff:
        sys.exit(f"{name}: the change gives no diff; are the sources staged?")
    text = f"Deliberate test bug: {header}\nWritten by tests/faults/make_dfrbp4_faults.py.\n\n{diff}"
    (ROOT / "tests" / "faults" / f"{name}.patch").write_text(text)
    print(f"wrote tests/faults/{name}.patch")


def replace(text, old, new):
    if old not in text:
        sys.exit(f"cannot find {old!r}")
    return text.replace(old, new)


def main():
    spice, pcell = ((ROOT / path).read_text() for path in SOURCES)

    # D0 and D2 trade places: bit 0 reads the D2 pin and bit 2 the D0 pin
    lines = []
    for line in spice.splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            words[1:5] = [{"D0": "D2", "D2": "D0"}.get(word, word) for word in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    swapped = "\n".join(lines) + "\n"
    labels = replace(pcell, "            c.pin(net, *across)",
                     "            # deliberate test bug: the labels of D0 and D2 trade places\n"
                     '            c.pin({"D0": "D2", "D2": "D0"}.get(net, net), *across)')
    write("dfrbp4_d0_d2_swap", "D0 and D2 of sp_dfrbp4_1 trade places in the schematic and the layout.",
          {SOURCES[0]: swapped, SOURCES[1]: labels})

    # one clock-to-Q entry halved where the Liberty writer copies the measured tables: CLK to Q0, Q rising,
    # at the second slew and the second load, the entry that the Verilog model also takes
    writer = (ROOT / WRITER).read_text()
    halved = replace(writer, """                if key in arc:
                    lines += table(key, "delay_7x7", arc[key], slews, loads, 8)""",
                     """                if key in arc:
                    values = arc[key]
                    # deliberate test bug: one clock-to-Q entry of sp_dfrbp4_1 is written at half its value
                    if result["cell"] == "sp_dfrbp4_1" and pin == "Q0" and arc["related"] == "CLK" \\
                            and key == "cell_rise":
                        values = [list(row_) for row_ in values]
                        values[1][1] = values[1][1] / 2
                    lines += table(key, "delay_7x7", values, slews, loads, 8)""")
    write("dfrbp4_clkq_halved", "one clock-to-Q entry of sp_dfrbp4_1 (CLK to Q0, Q rising, second slew and "
          "second load) is written at half its value in the Liberty.", {WRITER: halved})


if __name__ == "__main__":
    main()
