"""sp_dfrbp4_1 layout"""

from sprig.pcells.base import SprigCell

BITS = 4


class Dfrbp4(SprigCell):
    """Four D flip-flops with active-low asynchronous reset, sharing one clock stage in the middle"""

    NAME = "sp_dfrbp4_1"
    SITES = 116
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
        raise NotImplementedError
