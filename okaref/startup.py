# ----------------------------------------------------------------------------
# startup.py: post of the startup bench
# ----------------------------------------------------------------------------
"""Time from the end of the supply ramp until full scale holds within 0.5 mV."""

import os
import sys
from pathlib import Path

from okaref import measure


def evaluate(path):
    time, waves = measure.read_waves(path, ["outp", "ramp_us"])
    ramp_end = waves["ramp_us"][0] * 1e-6
    settle = measure.startup_time(time, waves["outp"], ramp_end)
    return {"settle_us": settle * 1e6, "final_full_scale_mv": waves["outp"][-1] * 1e3}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = evaluate(folder / "startup.txt")
    except measure.MeasureError as error:
        sys.exit(f"startup: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
