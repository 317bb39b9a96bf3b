# ----------------------------------------------------------------------------
# startup.py: post of the startup bench
# ----------------------------------------------------------------------------
"""Time from the end of the supply ramp until full scale holds within 0.5 mV."""

from okaref import measure


def evaluate(path):
    time, waves = measure.read_waves(path, ["outp", "ramp_us"])
    ramp_end = waves["ramp_us"][0] * 1e-6
    settle = measure.startup_time(time, waves["outp"], ramp_end)
    return {"settle_us": settle * 1e6, "final_full_scale_mv": waves["outp"][-1] * 1e3}


def main():
    measure.post("startup", "startup.txt", evaluate)


if __name__ == "__main__":
    main()
