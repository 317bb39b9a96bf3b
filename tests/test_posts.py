# ----------------------------------------------------------------------------
# test_posts.py: bench posts on synthetic data files
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from okaref import function, linearity, loop, measure, settling, startup, stimulus

LSB = 0.5e-3
TAU = 6e-9


def staircase(loads, time, gain=1.0, tau=TAU):
    """An output that settles exponentially to code x LSB after each load."""
    value = np.zeros_like(time)
    level = 0.0
    for index, (edge, code) in enumerate(loads):
        end = loads[index + 1][0] if index + 1 < len(loads) else time[-1] + 1
        window = (time >= edge) & (time < end)
        target = gain * code * LSB
        value[window] = target + (level - target) * np.exp(-(time[window] - edge) / tau)
        level = target
    return value


def write_waves(path, time, columns):
    rows = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, rows)


# ----------------------------------------------------------------------------
# function
# ----------------------------------------------------------------------------

def start_tail(time, moved):
    """A full-scale tail that moves by moved (V) over the last microsecond of the start-up."""
    since = time - (stimulus.CLOCK_START_S - 1e-6)
    tail = np.where(since < 0, 0.0, moved * np.minimum(since, 1e-6) / 1e-6)
    return tail - moved


def function_file(tmp_path, gain=1.0, moved=0.0, bumps=(), start=0.0):
    """Function record; bumps are (output, code, volts) added to one settled code."""
    loads = stimulus.schedule(stimulus.FUNCTION_CODES)
    time = np.arange(start, loads[-1][0] + stimulus.PERIOD_S, 0.5e-9)
    outp = staircase(loads, time, gain)
    outn = gain * 1023 * LSB - outp + start_tail(time, moved)
    waves = {"outp": outp, "outn": outn}
    for name, code, volts in bumps:
        index = stimulus.FUNCTION_CODES.index(code)
        inside = (time >= loads[index][0]) & (time < loads[index + 1][0])
        waves[name][inside] += volts
    path = tmp_path / "function.txt"
    write_waves(path, time, [outp, outn, np.full_like(time, 0.27)])
    return path


def test_function_ideal(tmp_path):
    figures = function.evaluate(function_file(tmp_path))
    assert figures["error_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["outp_span_mv"] == pytest.approx(511.5, abs=1e-3)
    assert figures["outn_span_mv"] == pytest.approx(-511.5, abs=1e-3)


def test_function_half_span_fails(tmp_path):
    figures = function.evaluate(function_file(tmp_path, gain=0.5))
    assert figures["error_lsb"] > 400


def test_function_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        function.evaluate(tmp_path / "function.txt")


@pytest.mark.parametrize("name, other", [("outp", "outn"), ("outn", "outp")])
def test_function_worst_output(tmp_path, name, other):
    path = function_file(tmp_path, bumps=[(name, 512, 0.3 * LSB), (other, 512, 0.1 * LSB)])
    figures = function.evaluate(path)
    assert figures[f"{name}_error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures[f"{other}_error_lsb"] == pytest.approx(0.1, rel=1e-3)
    assert figures["error_lsb"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("moved", [0.004 * LSB, -0.006 * LSB])
def test_function_start_drift_known(tmp_path, moved):
    figures = function.evaluate(function_file(tmp_path, moved=moved))
    assert figures["start_drift_lsb"] == pytest.approx(abs(moved) / LSB, rel=1e-3)


@pytest.mark.parametrize("moved", [0.02 * LSB, -0.02 * LSB])
def test_function_unsettled_start_fails(tmp_path, moved):
    with pytest.raises(measure.MeasureError, match="end of the start-up"):
        function.evaluate(function_file(tmp_path, moved=moved))


def test_function_record_without_start_fails(tmp_path):
    path = function_file(tmp_path, start=stimulus.CLOCK_START_S - 0.5e-6)
    with pytest.raises(measure.MeasureError, match="start-up"):
        function.evaluate(path)


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def test_settling_known_tau(tmp_path):
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    time = np.arange(0, loads[-1][0] + stimulus.SETTLING_HOLD * stimulus.PERIOD_S, 0.1e-9)
    outp = staircase(loads, time)
    outn = staircase(loads, time, tau=2 * TAU)
    path = tmp_path / "settling.txt"
    write_waves(path, time, [outp, outn])
    figures = settling.evaluate(path)
    expected = 2 * TAU * math.log(1023 * LSB / 0.25e-3) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, rel=2e-3)
    assert figures["outp_0_to_1023_ns"] == pytest.approx(expected / 2, rel=2e-3)
    assert figures["outn_0_to_1023_ns"] == pytest.approx(expected, rel=2e-3)


def test_settling_unsettled_start_fails(tmp_path):
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    time = np.arange(0, loads[-1][0] + stimulus.SETTLING_HOLD * stimulus.PERIOD_S, 0.1e-9)
    outp = staircase(loads, time)
    outn = 1023 * LSB - outp + start_tail(time, 0.05 * LSB)
    path = tmp_path / "settling.txt"
    write_waves(path, time, [outp, outn])
    with pytest.raises(measure.MeasureError, match="end of the start-up"):
        settling.evaluate(path)


def settling_file(tmp_path, pulses=(), end_early=0.0):
    """Settling record; pulses are (output, from code, to code, start s, width s, volts) after that edge."""
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    end = loads[-1][0] + stimulus.SETTLING_HOLD * stimulus.PERIOD_S - end_early
    time = np.arange(0, end, 0.1e-9)
    waves = {"outp": staircase(loads, time), "outn": 1023 * LSB - staircase(loads, time, tau=2 * TAU)}
    for name, before, after, start, width, volts in pulses:
        index = next(k for k in range(1, len(loads)) if (loads[k - 1][1], loads[k][1]) == (before, after))
        edge = loads[index][0] + start
        waves[name][(time >= edge) & (time < edge + width)] += volts
    path = tmp_path / "settling.txt"
    write_waves(path, time, [waves["outp"], waves["outn"]])
    return path


def test_settling_ideal_carry_has_one_lsb_of_area(tmp_path):
    figures = settling.evaluate(settling_file(tmp_path))
    assert figures["outp_511_to_512_glitch_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["outp_511_to_512_glitch_pvs"] == pytest.approx(LSB * TAU * 1e12, rel=0.02)
    assert figures["outn_512_to_511_glitch_pvs"] == pytest.approx(LSB * 2 * TAU * 1e12, rel=0.02)
    assert figures["glitch_impulse_pvs"] == pytest.approx(LSB * 2 * TAU * 1e12, rel=0.02)


@pytest.mark.parametrize("volts", [0.3, -0.3])
def test_settling_glitch_of_known_area(tmp_path, volts):
    path = settling_file(tmp_path, pulses=[("outp", 511, 512, 20e-9, 10e-9, volts)])
    figures = settling.evaluate(path)
    assert figures["outp_511_to_512_glitch_mv"] == pytest.approx(300, rel=1e-3)
    assert figures["outp_511_to_512_glitch_pvs"] == pytest.approx(3000, rel=0.01)
    assert figures["glitch_impulse_pvs"] == pytest.approx(3000, rel=0.01)
    assert figures["glitch_peak_mv"] == pytest.approx(300, rel=1e-3)


def test_settling_glitch_lobes_of_both_signs_add(tmp_path):
    path = settling_file(tmp_path, pulses=[("outn", 512, 511, 20e-9, 10e-9, 0.2),
                                           ("outn", 512, 511, 30e-9, 10e-9, -0.2)])
    figures = settling.evaluate(path)
    assert figures["outn_512_to_511_glitch_pvs"] == pytest.approx(4000, rel=0.01)


@pytest.mark.parametrize("first, second", [("outp", "outn"), ("outn", "outp")])
def test_settling_glitch_worst_of_either_order(tmp_path, first, second):
    path = settling_file(tmp_path, pulses=[(first, 511, 512, 20e-9, 10e-9, 0.3),
                                           (second, 512, 511, 20e-9, 10e-9, 0.1)])
    figures = settling.evaluate(path)
    assert figures[f"{first}_511_to_512_glitch_pvs"] == pytest.approx(3000, rel=0.01)
    assert figures[f"{second}_512_to_511_glitch_pvs"] == pytest.approx(1000, rel=0.02)
    assert figures["glitch_impulse_pvs"] == pytest.approx(3000, rel=0.01)


def test_settling_glitch_after_the_code_period_is_not_counted(tmp_path):
    path = settling_file(tmp_path, pulses=[("outp", 511, 512, 150e-9, 10e-9, 0.3)])
    figures = settling.evaluate(path)
    assert figures["outp_511_to_512_glitch_pvs"] < 10


def test_settling_record_without_last_step_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        settling.evaluate(settling_file(tmp_path, end_early=300e-9))


def test_settling_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        settling.evaluate(tmp_path / "settling.txt")


def test_settling_garbled_record_fails(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text("0 0 0 0\n1e-9 0.1 1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        settling.evaluate(path)


def test_glitch_of_rectangle_with_offset_final():
    time = np.linspace(0, 400e-9, 4001)
    volts = 0.2 + np.where((time >= 40e-9) & (time < 50e-9), -0.1, 0.0)
    peak, area = measure.glitch(time, volts, 0.0, 100e-9, 390e-9)
    assert peak == pytest.approx(0.1, rel=1e-6)
    assert area == pytest.approx(1e-9, rel=0.02)


def test_glitch_crossing_segment_counts_both_triangles():
    time = np.array([0, 10e-9, 20e-9] + list(np.linspace(21e-9, 400e-9, 40)))
    volts = np.interp(time, [0, 10e-9, 20e-9, 21e-9], [0, 1, -1, 0])
    peak, area = measure.glitch(time, volts, 0.0, 100e-9, 390e-9)
    assert peak == pytest.approx(1.0)
    assert area == pytest.approx((5e-9 + 5e-9 + 0.5e-9), rel=1e-6)


def test_glitch_window_outside_record_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, time, 50e-9, 100e-9, 99e-9)


# ----------------------------------------------------------------------------
# stimulus of the clocked benches
# ----------------------------------------------------------------------------

def pwl_points(text, name):
    """(time, level) pairs of the PWL source called name, levels as multiples of the supply."""
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    times = [float(word[:-1]) * 1e-9 for word in words[0::2]]
    levels = [float(word.strip("{}").split("*")[1]) for word in words[1::2]]
    return list(zip(times, levels))


def level_at(points, when):
    times, levels = zip(*points)
    return float(np.interp(when, times, levels))


def test_stimulus_edges_follow_schedule():
    text = stimulus.sources(stimulus.FUNCTION_CODES)
    loads = stimulus.schedule(stimulus.FUNCTION_CODES)
    clock = pwl_points(text, "VCLK")
    reset = pwl_points(text, "VRST")
    half = stimulus.PERIOD_S / 2
    assert level_at(clock, stimulus.CLOCK_START_S - 1e-9) == 0
    assert level_at(reset, stimulus.CLOCK_START_S) == 0
    assert level_at(reset, loads[0][0] - 1e-9) == 1
    for time, code in loads:
        assert level_at(clock, time - 1e-9) == 0
        assert level_at(clock, time + 1e-9) == 1
        for bit in range(10):
            bits = pwl_points(text, f"VC{bit}")
            assert level_at(bits, time - 1e-9) == (code >> bit) & 1
            assert level_at(bits, time + half - 1e-9) == (code >> bit) & 1


def test_stimulus_ramps_supplies_and_lines():
    text = stimulus.sources([1023, 0])
    assert f"PWL(0 0 {stimulus.RAMP_S * 1e9:g}n {{vdd}})" in text
    assert f"PWL(0 0 {stimulus.RAMP_S * 1e9:g}n {{vddd}})" in text
    bits = pwl_points(text, "VC9")
    assert level_at(bits, 0) == 0
    assert level_at(bits, stimulus.RAMP_S / 2) == pytest.approx(0.5)
    assert level_at(bits, stimulus.RAMP_S) == 1


def csparams(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith(".csparam")}


def test_stimulus_loosens_steps_only_after_clock_start(tmp_path):
    stimulus.main(["stimulus", str(tmp_path)])
    trtols = {name: csparams((tmp_path / f"{name}.cir").read_text())["clock_trtol"]
              for name in ("function", "settling", "current")}
    assert trtols == {"function": 70, "settling": 7, "current": 70}
    values = csparams((tmp_path / "function.cir").read_text())
    assert values["knee_end"] < values["clock_start"] == stimulus.CLOCK_START_S < values["run_end"]


# ----------------------------------------------------------------------------
# linearity
# ----------------------------------------------------------------------------

def linearity_file(tmp_path, weights, tail=0.0, drift=0.0, stop=None):
    """Start-up to full scale, then held codes with a settling edge each.

    tail is a drift over each hold's last 60 ns, and drift a change of full
    scale in LSB that grows evenly over the code window.
    """
    codes = stimulus.LINEARITY_CODES
    hold = stimulus.LINEARITY_HOLD_S
    start = stimulus.LINEARITY_START_S
    end = start + len(codes) * hold
    time = np.arange(0, end + 1e-12, 1e-9)
    if stop is not None:
        time = time[time <= stop]
    full_scale = float(np.sum(weights))
    outp = full_scale * (1 - np.exp(-time / 0.5e-6))
    for k, code in enumerate(codes):
        value = sum(w for bit, w in enumerate(weights) if (code >> bit) & 1)
        inside = (time >= start + k * hold) & (time < start + (k + 1) * hold)
        if not inside.any():
            break
        since = time[inside] - start - k * hold
        before = outp[np.nonzero(inside)[0][0] - 1]
        late = np.clip((since - (hold - 60e-9)) / 60e-9, 0, 1)
        outp[inside] = value + (before - value) * np.exp(-since / 6e-9) + tail * late
    if time[-1] >= end:
        outp[-1] = outp[-2]
    gain = 1 + drift * LSB / full_scale * np.clip((time - start) / (end - start), 0, 1)
    outn = (full_scale - outp) * gain
    path = tmp_path / "linearity.txt"
    write_waves(path, time, [outp * gain, outn])
    return path


def test_linearity_heavy_msb(tmp_path):
    weights = LSB * 2.0 ** np.arange(10)
    weights[9] += 0.6 * LSB
    figures = linearity.evaluate(linearity_file(tmp_path, weights))
    assert figures["dnl_511_lsb"] == pytest.approx(0.6 * 1023 / (1023 + 0.6), rel=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(figures["dnl_511_lsb"], rel=1e-6)
    assert figures["carry_check_lsb"] < 1e-9
    assert figures["drift_window_lsb"] < 1e-6


def test_linearity_light_msb(tmp_path):
    weights = LSB * 2.0 ** np.arange(10)
    weights[9] -= 0.6 * LSB
    figures = linearity.evaluate(linearity_file(tmp_path, weights))
    assert figures["dnl_511_lsb"] < -0.59


def test_linearity_unsettled_hold_fails(tmp_path):
    weights = LSB * 2.0 ** np.arange(10)
    figures = linearity.evaluate(linearity_file(tmp_path, weights, tail=0.005 * LSB))
    assert figures["hold_drift_lsb"] < 0.01
    with pytest.raises(measure.MeasureError, match="end of its hold"):
        linearity.evaluate(linearity_file(tmp_path, weights, tail=0.05 * LSB))


def test_linearity_window_drift_known(tmp_path):
    weights = LSB * 2.0 ** np.arange(10)
    figures = linearity.evaluate(linearity_file(tmp_path, weights, drift=0.02))
    assert figures["drift_window_lsb"] == pytest.approx(0.02, rel=0.01)
    figures = linearity.evaluate(linearity_file(tmp_path, weights, drift=-0.04))
    assert figures["drift_window_lsb"] == pytest.approx(0.04, rel=0.01)


@pytest.mark.parametrize("drift", [0.1, -0.1])
def test_linearity_window_drift_fails(tmp_path, drift):
    weights = LSB * 2.0 ** np.arange(10)
    with pytest.raises(measure.MeasureError, match="over the code window"):
        linearity.evaluate(linearity_file(tmp_path, weights, drift=drift))


def test_linearity_unsettled_start_fails(tmp_path):
    weights = LSB * 2.0 ** np.arange(10)
    path = linearity_file(tmp_path, weights)
    data = np.loadtxt(path)
    time = data[:, 0]
    last = (time > stimulus.LINEARITY_START_S - 60e-9) & (time < stimulus.LINEARITY_START_S)
    data[last, 1] += 0.05 * LSB * (time[last] - time[last][0]) / 60e-9
    np.savetxt(path, data)
    with pytest.raises(measure.MeasureError, match="end of its hold"):
        linearity.evaluate(path)


@pytest.mark.parametrize("stop", [stimulus.LINEARITY_START_S - 100e-9,
                                  stimulus.LINEARITY_START_S + 4 * stimulus.LINEARITY_HOLD_S])
def test_linearity_short_record_fails(tmp_path, stop):
    weights = LSB * 2.0 ** np.arange(10)
    with pytest.raises(measure.MeasureError, match="record ends"):
        linearity.evaluate(linearity_file(tmp_path, weights, stop=stop))


def test_linearity_short_sweep_fails(tmp_path):
    path = tmp_path / "linearity.txt"
    write_waves(path, np.arange(0, 5, 0.5), [np.zeros(10), np.zeros(10)])
    with pytest.raises(measure.MeasureError):
        linearity.evaluate(path)


# ----------------------------------------------------------------------------
# loop
# ----------------------------------------------------------------------------

def loop_file(tmp_path, second_pole):
    freq = np.logspace(-3, 8, 221)
    gain = 1e5 / ((1 + 1j * freq / 1.0) * (1 + 1j * freq / second_pole))
    ratio = 0.3
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    columns = [tv.real, tv.imag, ti.real, ti.imag]
    path = tmp_path / "loop.txt"
    write_waves(path, freq, columns)
    return path


def test_loop_known_margin(tmp_path):
    figures = loop.evaluate(loop_file(tmp_path, 1e5))
    crossing = figures["crossover_khz"] * 1e3
    expected = 180 - math.degrees(math.atan(crossing) + math.atan(crossing / 1e5))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert 45 < figures["phase_margin_deg"] < 60


def test_loop_wider_pole_more_margin(tmp_path):
    assert loop.evaluate(loop_file(tmp_path, 1e6))["phase_margin_deg"] > 75


# ----------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------

def test_startup_known(tmp_path):
    time = np.linspace(0, 61e-6, 6101)
    outp = 0.5115 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    path = tmp_path / "startup.txt"
    write_waves(path, time, [outp, np.full_like(time, 1.0)])
    figures = startup.evaluate(path)
    assert figures["settle_us"] == pytest.approx(math.log(0.5115 / 0.5e-3), rel=1e-2)


def test_startup_dead_fails(tmp_path):
    time = np.linspace(0, 61e-6, 611)
    path = tmp_path / "startup.txt"
    write_waves(path, time, [np.full_like(time, 1e-4), np.full_like(time, 1.0)])
    assert startup.evaluate(path)["settle_us"] == pytest.approx(60, rel=1e-6)
