# ----------------------------------------------------------------------------
# distortion.py: harmonic distortion of the transistors' Iout
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from hunmira import model, spice


def record(time, current):
    """The whole cycles after the start-up cycles the model also drops."""
    _, _, frequency = model.SINE
    step = time[1] - time[0]
    start = model.SINE_DROPPED / frequency
    end = model.SINE_CYCLES / frequency
    kept = (time > start - step / 2) & (time < end - step / 2)
    return time[kept], current[kept]


def main():
    data = spice.table(Path(os.environ["SIGNOFF_DIR"]) / "distortion.txt", ["iout"])
    time, current = record(data["x"], data["iout"])
    print(f"thd_transistor_pct = {model.thd_pct(time, current, model.SINE[2]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, spice.SpiceError, KeyError) as error:
        print(f"distortion: {error}", file=sys.stderr)
        sys.exit(1)
