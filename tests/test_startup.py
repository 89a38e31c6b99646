# =============================================================================
# test_startup.py : common-mode settling count on synthetic waveforms
# =============================================================================

import numpy as np
import pytest

from hued import startup
from hued.bitstream import WaveformError

VDD = 1.8
VCM = 0.9
PERIOD = 50e-9
RAMP = 50e-9


def make_wave(x1_offsets, x2_offsets, cycles=40):
    """Supply ramp to RAMP, then cycles clock cycles in which each integrator's
    common mode sits at vcm plus its offset of that cycle."""
    time = np.arange(0, RAMP + cycles * PERIOD + 0.5e-9, 0.1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.clip(np.minimum(phase / 0.2e-9, (PERIOD / 2 - phase) / 0.2e-9 + 1), 0, 1) * VDD
    cycle = np.clip(np.floor((time - RAMP) / PERIOD).astype(int), 0, cycles - 1)
    x1 = VCM + np.asarray(x1_offsets, dtype=float)[cycle]
    x2 = VCM + np.asarray(x2_offsets, dtype=float)[cycle]
    difference = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(clk)": clk, "v(vcm)": VCM * np.ones_like(time),
            "v(xdut.x1p)": x1 + difference, "v(xdut.x1n)": x1 - difference,
            "v(xdut.x2p)": x2 + difference, "v(xdut.x2n)": x2 - difference}


def settle(wave):
    edges = startup.cycle_edges(wave, VDD, RAMP)
    x1 = startup.cycle_means(wave, edges, "v(xdut.x1p)", "v(xdut.x1n)")
    x2 = startup.cycle_means(wave, edges, "v(xdut.x2p)", "v(xdut.x2n)")
    return startup.settle_cycles(x1), startup.settle_cycles(x2)


def test_settled_from_the_first_cycle():
    assert settle(make_wave(np.zeros(40), np.zeros(40))) == (0, 0)


def test_counts_to_the_last_cycle_outside_the_band():
    x1 = np.zeros(40)
    x1[:12] = -0.8
    x1[15] = 0.15
    x2 = np.zeros(40)
    x2[:3] = 0.5
    assert settle(make_wave(x1, x2)) == (16, 3)


def test_offset_inside_the_band_is_settled():
    assert settle(make_wave(np.full(40, 0.09), np.full(40, -0.09))) == (0, 0)


def test_unsettled_last_cycle_gives_every_cycle():
    x1 = np.zeros(40)
    x1[-1] = 0.2
    assert settle(make_wave(x1, np.zeros(40)))[0] == 40


def test_too_few_cycles_fail():
    wave = make_wave(np.zeros(30), np.zeros(30), cycles=30)
    with pytest.raises(WaveformError):
        startup.cycle_edges(wave, VDD, RAMP)


def test_count_starts_after_a_late_bench_current():
    assert startup.count_start(50e-9, 0) == pytest.approx(50e-9)
    assert startup.count_start(50e-9, startup.spice_number("2u")) == pytest.approx(2.15e-6)


def test_ramp_value_with_suffix():
    assert startup.spice_number("50n") == pytest.approx(50e-9)
    assert startup.spice_number("2u") == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        startup.spice_number("fast")
