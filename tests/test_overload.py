# =============================================================================
# test_overload.py : tests of the overload recovery measurement
# =============================================================================

import numpy as np
import pytest

from hued.bitstream import WaveformError
from hued.overload import mean_recovery, per_cycle, recovery, first_cycle_after, states_recovery

VDD = 1.8
PERIOD = 50e-9
STEPS = 20


def waveform(codes, x1_fs, x2_fs, input_fs):
    """A waveform with one cycle a code, clk high in the first half, and
    every level constant through its cycle."""
    cycles = len(codes)
    time = np.arange(cycles * STEPS) * PERIOD / STEPS
    index = np.arange(cycles * STEPS) // STEPS
    phase = np.arange(cycles * STEPS) % STEPS
    codes = np.asarray(codes)
    half_fs = np.asarray(input_fs)[index] / 2
    return {
        "time":        time,
        "v(clk)":      np.where(phase < STEPS // 2, VDD, 0.0),
        "v(up)":       np.where(codes[index] > 0, VDD, 0.0),
        "v(dn)":       np.where(codes[index] < 0, VDD, 0.0),
        "v(inp)":      0.9 + half_fs,
        "v(inn)":      0.9 - half_fs,
        "v(vrefp)":    np.full(len(time), 1.4),
        "v(vrefn)":    np.full(len(time), 0.4),
        "v(xdut.x1p)": 0.9 + np.asarray(x1_fs)[index] / 2,
        "v(xdut.x1n)": 0.9 - np.asarray(x1_fs)[index] / 2,
        "v(xdut.x2p)": 0.9 + np.asarray(x2_fs)[index] / 2,
        "v(xdut.x2n)": 0.9 - np.asarray(x2_fs)[index] / 2,
    }


def quarter_codes(count):
    """Codes whose every 4-cycle run averages 0.25 (+1, 0, 0, 0)."""
    return np.tile([1, 0, 0, 0], count // 4)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def test_per_cycle_reads_codes_and_states():
    codes = [1, 0, -1, 0, 1, 1]
    x2 = [0.3, 0.1, -0.4, 0.0, 0.5, 0.6]
    cycles = per_cycle(waveform(codes, [0.2] * 6, x2, [0.25] * 6), VDD)
    # the first falling edge is in cycle 0, read mid-cycle
    assert list(cycles.codes) == codes
    assert np.allclose(cycles.x2_fs, x2)
    assert np.allclose(cycles.input_fs, 0.25)


# -----------------------------------------------------------------------------
# States
# -----------------------------------------------------------------------------
def test_states_recovery_counts_to_last_excursion():
    x1 = np.zeros(20)
    x2 = np.zeros(20)
    x2[3] = 1.0
    x1[7] = -0.9
    assert states_recovery(x1, x2) == 8
    assert states_recovery(x2, x1) == 8


def test_states_recovery_of_a_settled_loop_is_zero():
    assert states_recovery(np.zeros(10), np.full(10, 0.5)) == 0


def test_states_never_back_fails():
    x2 = np.zeros(10)
    x2[-1] = 1.5
    with pytest.raises(WaveformError):
        states_recovery(np.zeros(10), x2)


# -----------------------------------------------------------------------------
# Running mean
# -----------------------------------------------------------------------------
def test_mean_recovery_after_a_run_of_plus_ones():
    codes = np.concatenate([np.ones(40), quarter_codes(200)])
    # the first 64-cycle window without any of the forty +1 codes starts at 40
    cycles = mean_recovery(codes, 0.25)
    assert 64 <= cycles <= 40 + 64
    # a window that holds k of the +1 codes has mean 0.25 + 0.75 k / 64, so
    # it is within 0.02 once k is at most 1
    assert cycles == 40 - 1 + 64


def test_mean_recovery_sign_of_level():
    codes = np.concatenate([np.ones(40), -quarter_codes(200)])
    assert mean_recovery(codes, -0.25) > mean_recovery(np.concatenate([np.ones(20), -quarter_codes(200)]), -0.25)
    with pytest.raises(WaveformError):
        mean_recovery(codes, 0.25)


def test_mean_recovery_short_record_fails():
    with pytest.raises(WaveformError):
        mean_recovery(np.zeros(10), 0.0)


# -----------------------------------------------------------------------------
# Whole recovery
# -----------------------------------------------------------------------------
def test_recovery_from_pulse_end():
    count = 320
    level = np.full(count, 0.25)
    level[100:120] = 1.2
    codes = quarter_codes(count).astype(float)
    codes[100:130] = 1
    x2 = np.full(count, 0.3)
    x2[100:125] = 1.7
    cycles = per_cycle(waveform(codes, np.zeros(count), x2, level), VDD)
    start = first_cycle_after(cycles, 0.25)
    assert start == 120
    result = recovery(cycles, start, 0.25)
    assert result.x2_peak_fs == pytest.approx(1.7)
    assert result.states_cycles == 5
    assert result.mean_cycles >= 64


def test_no_overload_fails():
    count = 100
    cycles = per_cycle(waveform(quarter_codes(count), np.zeros(count), np.zeros(count),
                                np.full(count, 0.25)), VDD)
    with pytest.raises(WaveformError):
        first_cycle_after(cycles, 0.25)


# -----------------------------------------------------------------------------
# The model through the same overloads
# -----------------------------------------------------------------------------
# tests/cases/model_params_tt.json is the parameter file that the model bench
# wrote at tt. On the transistor modulator (make overload, tt) the states were
# back in 10 cycles after the pulse and 14 after the rails start, and the
# running mean in 74 and 78.
def tt_parameters():
    from pathlib import Path

    from hued import model
    return model, model.load_parameters(Path(__file__).parent / "cases" / "model_params_tt.json")


def test_model_recovers_from_the_pulse_as_the_transistors_do():
    model, parameters = tt_parameters()
    u = np.full(400, 0.25)
    u[100:120] = 1.2
    run = model.simulate(parameters, u, seed=1)
    assert np.max(np.abs(run.x2)) == pytest.approx(parameters.integrator2.swing_v)
    assert states_recovery(run.x1[120:], run.x2[120:]) <= 14
    assert mean_recovery(run.codes[120:], 0.25) <= 90


def test_model_recovers_from_opposite_rails():
    model, parameters = tt_parameters()
    run = model.simulate(parameters, np.full(400, 0.25), x1=parameters.integrator1.swing_v,
                         x2=-parameters.integrator2.swing_v, seed=1)
    assert states_recovery(run.x1, run.x2) <= 18
    assert mean_recovery(run.codes, 0.25) <= 94
