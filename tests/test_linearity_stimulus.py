# ----------------------------------------------------------------------------
# test_linearity_stimulus.py: bit sources and run of the linearity bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from okaref import stimulus

CODES = stimulus.LINEARITY_CODES
START = stimulus.LINEARITY_START_S
HOLD = stimulus.LINEARITY_HOLD_S
EDGE = stimulus.LINEARITY_EDGE_S


def bit_levels(text, bit):
    """Times and levels (multiples of the supply) of the PWL source of one bit."""
    line = next(line for line in text.splitlines() if line.startswith(f"VB{bit} "))
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    times = np.array([float(word[:-1]) * 1e-9 for word in words[0::2]])
    levels = np.array([float(word.strip("{}").split("*")[1]) for word in words[1::2]])
    return times, levels


def level_at(text, bit, when):
    times, levels = bit_levels(text, bit)
    return float(np.interp(when, times, levels))


def csparams(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith(".csparam")}


# ----------------------------------------------------------------------------
# Held codes
# ----------------------------------------------------------------------------

def test_every_hold_carries_its_code():
    text = stimulus.held_sources(CODES)
    for bit in range(10):
        assert level_at(text, bit, 0) == 0
        assert level_at(text, bit, START - 1e-9) == 1
        for k, code in enumerate(CODES):
            assert level_at(text, bit, START + k * HOLD + EDGE) == (code >> bit) & 1
            assert level_at(text, bit, START + (k + 1) * HOLD - 1e-9) == (code >> bit) & 1


def test_edges_take_the_edge_time():
    text = stimulus.held_sources(CODES)
    rising = START + CODES.index(1) * HOLD
    falling = START + CODES.index(2) * HOLD
    assert level_at(text, 0, rising + EDGE / 2) == pytest.approx(0.5)
    assert level_at(text, 0, rising + EDGE / 4) == pytest.approx(0.25)
    assert level_at(text, 0, falling + EDGE / 4) == pytest.approx(0.75)
    times, _ = bit_levels(text, 0)
    assert np.all(np.diff(times) > 0)


def test_unchanged_bit_has_no_edge():
    text = stimulus.held_sources([1023, 1023, 0])
    times, _ = bit_levels(text, 9)
    assert list(times * 1e9) == pytest.approx([0, stimulus.LINEARITY_RAMP_S * 1e9,
                                               (START + 2 * HOLD) * 1e9,
                                               (START + 2 * HOLD + EDGE) * 1e9])


# ----------------------------------------------------------------------------
# Run phases
# ----------------------------------------------------------------------------

def test_phases_in_order_and_end_after_last_hold():
    values = csparams(stimulus.held_sources(CODES))
    assert (values["linearity_knee_start"] < values["linearity_knee_end"]
            < values["linearity_paced"] < values["linearity_start"])
    assert values["linearity_holds"] == len(CODES)
    assert values["linearity_end"] == pytest.approx(START + len(CODES) * HOLD)


def test_run_leaves_the_maximum_step_to_the_print_step():
    line = next(line for line in stimulus.held_sources(CODES).splitlines()
                if line.startswith(".tran"))
    words = line.split()
    assert words[1] == f"{stimulus.LINEARITY_STEP_S * 1e9:g}n"
    assert words[2:] == [f"{(START + len(CODES) * HOLD) * 1e9:.1f}n", "0", "uic"]
