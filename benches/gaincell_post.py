"""Gain-cell study figures from gaincell.txt"""

import os
import sys
from pathlib import Path

from waveform import Unmeasurable, crossing, read_table, value_at

# Sample times of the deck
SN_START, SN_WRITTEN = 4e-9, 38e-9
CHARGE_BEFORE, CHARGE_AFTER = 3e-9, 19e-9
WORD_0_READ_END, WORD_15_READ_END = 54.9e-9, 69.9e-9

# Word 0 holds 0x55 and word 15 holds 0xAA
CELL_0_0, CELL_0_1 = "xdut.xcell_0_0.sn", "xdut.xcell_0_1.sn"
CELL_15_0, CELL_15_1 = "xdut.xcell_15_0.sn", "xdut.xcell_15_1.sn"
WANTED = [CELL_0_0, CELL_0_1, CELL_15_0, CELL_15_1, "qwbl", "vrbl0#branch", "vrbl1#branch",
          "pre", "rwl0", "rwl15", "rbl2", "rbl3"]


def read_delay(table, word_line, bit_line):
    """Word line rising through half VDD to the floating bit line falling through it."""
    time = table["time"]
    half = table["pre"][0] / 2
    start = crossing(time, table[word_line], half, True, time[0], word_line.upper())
    return crossing(time, table[bit_line], half, False, start, bit_line.upper()) - start


def figures(table):
    time = table["time"]

    def at(name, moment):
        return value_at(time, table[name], moment)

    # Sample the stored levels once both writes are over
    sn_0_0, sn_0_1 = at(CELL_0_0, SN_WRITTEN), at(CELL_0_1, SN_WRITTEN)
    sn_15_0, sn_15_1 = at(CELL_15_0, SN_WRITTEN), at(CELL_15_1, SN_WRITTEN)
    print(f"stored 1s {sn_0_0:.4f} and {sn_15_1:.4f} V, stored 0s {sn_0_1:.4f} and {sn_15_0:.4f} V")

    # Divide the WBL0 charge by the SN swing of the written 1
    swing = sn_0_0 - at(CELL_0_0, SN_START)
    if swing <= 0:
        raise Unmeasurable(f"SN of cell 0_0 does not rise in the write of a 1 ({swing:.4f} V)")
    capacitance = (at("qwbl", CHARGE_BEFORE) - at("qwbl", CHARGE_AFTER)) / swing

    # Turn the clamp currents into currents drawn from RBL
    i_0_0, i_0_1 = -at("vrbl0#branch", WORD_0_READ_END), -at("vrbl1#branch", WORD_0_READ_END)
    i_15_0, i_15_1 = -at("vrbl0#branch", WORD_15_READ_END), -at("vrbl1#branch", WORD_15_READ_END)
    print(f"read currents of 1s {i_0_0 * 1e6:.4f} and {i_15_1 * 1e6:.4f} uA, "
          f"of 0s {i_0_1 * 1e9:.4f} and {i_15_0 * 1e9:.4f} nA")

    # Time the precharged reads of a 1
    t_0_2, t_15_3 = read_delay(table, "rwl0", "rbl2"), read_delay(table, "rwl15", "rbl3")
    print(f"precharged reads of a 1 took {t_0_2 * 1e9:.4f} and {t_15_3 * 1e9:.4f} ns")

    # Read the floating bit lines at the end of each read
    rbl_0_2, rbl_0_3 = at("rbl2", WORD_0_READ_END), at("rbl3", WORD_0_READ_END)
    rbl_15_2, rbl_15_3 = at("rbl2", WORD_15_READ_END), at("rbl3", WORD_15_READ_END)

    return {
        "stored_one_v": min(sn_0_0, sn_15_1),
        "stored_zero_v": max(sn_0_1, sn_15_0),
        "sn_cap_ff": capacitance * 1e15,
        "read_one_ua": min(i_0_0, i_15_1) * 1e6,
        "read_zero_na": max(i_0_1, i_15_0) * 1e9,
        "read_one_ns": max(t_0_2, t_15_3) * 1e9,
        "rbl_one_v": max(rbl_0_2, rbl_15_3),
        "rbl_zero_v": min(rbl_0_3, rbl_15_2),
    }


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("gaincell_post: SIGNOFF_DIR does not name the run folder")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = figures(read_table(folder / "gaincell.txt", WANTED))
    except Unmeasurable as problem:
        sys.exit(f"gaincell_post: {problem}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
