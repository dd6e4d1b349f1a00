"""Delay bench figures from delay.txt"""

import os
import sys
from pathlib import Path


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("delay_post: SIGNOFF_DIR does not name the run folder")
    path = Path(os.environ["SIGNOFF_DIR"]) / "delay.txt"
    if not path.is_file():
        sys.exit(f"delay_post: {path} is missing")

    # Read the time and OUT columns
    lines = path.read_text().splitlines()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError:
        sys.exit(f"delay_post: {path.name} holds a garbled number")
    if not rows or any(len(row) != 2 for row in rows):
        sys.exit(f"delay_post: {path.name} does not hold time and v(OUT)")
    print(f"read {len(rows)} time points from {path.name}")

    # Print the output level at the end of the run
    print(f"out_final_v = {rows[-1][1]:.4f}")


if __name__ == "__main__":
    main()
