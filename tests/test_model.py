# =============================================================================
# test_model.py : behavioural model of the loop
# =============================================================================

import json
import math
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from hued import model
from hued.model import Comparator, ParameterError, State

# Hand-made test input, not a corner's figures.
EXAMPLE = Path(__file__).parent / "cases" / "model_params_example.json"

# the plan's ideal-loop table, -6 dBFS sine
PLAN_SQNR_DB = 89.0
PLAN_X1_PEAK = 0.53
PLAN_X2_PEAK = 0.58


def example():
    return model.load_parameters(EXAMPLE)


def with_integrators(params, **changes):
    return replace(params, integrator1=replace(params.integrator1, **changes),
                   integrator2=replace(params.integrator2, **changes))


def plain_loop(u):
    """README's equations, written out again."""
    x1 = x2 = 0.0
    codes, states1, states2 = [], [], []
    for sample in u:
        v = 1 if x2 > 0.25 else -1 if x2 < -0.25 else 0
        codes.append(v)
        states1.append(x1)
        states2.append(x2)
        x1, x2 = x1 + 0.5 * (sample - v), x2 + 0.5 * x1 + 0.5 * sample - 0.5 * v
    return np.array(codes), np.array(states1), np.array(states2)


def second_harmonic_dbc(result):
    centre = 2 * model.TONE_BIN
    return 10 * math.log10(np.sum(result.power_v2[centre - 2:centre + 3]) / result.signal_v2)


# -----------------------------------------------------------------------------
# Ideal loop
# -----------------------------------------------------------------------------
def test_ideal_loop_matches_plain_equations():
    ideal = model.ideal_parameters()
    u = model.tone(-6.0, 1.0)
    run = model.simulate(ideal, u)
    codes, x1, x2 = plain_loop(u)

    assert np.array_equal(run.codes, codes)
    assert np.allclose(run.x1, x1, atol=1e-12)
    assert np.allclose(run.x2, x2, atol=1e-12)


def test_ideal_loop_against_plan():
    run, result = model.run_tone(model.ideal_parameters(), -6.0)
    assert result.sndr_db == pytest.approx(PLAN_SQNR_DB, abs=1.0)
    assert np.max(np.abs(run.x1[model.SETTLE:])) == pytest.approx(PLAN_X1_PEAK, abs=0.03)
    assert np.max(np.abs(run.x2[model.SETTLE:])) == pytest.approx(PLAN_X2_PEAK, abs=0.03)


# -----------------------------------------------------------------------------
# Terms
# -----------------------------------------------------------------------------
def test_settle_regimes():
    tau, slew, time = 1e-9, 1e8, 20e-9
    assert model.settle(0.05, time, tau, slew) == pytest.approx(0.05 * (1 - math.exp(-20)))

    slewing = 0.5 / slew - tau
    expected = 0.5 - slew * tau * math.exp(-(time - slewing) / tau)
    assert model.settle(0.5, time, tau, slew) == pytest.approx(expected, rel=1e-12)
    assert model.settle(-3.0, time, tau, slew) == pytest.approx(-slew * time)


def test_leak_of_infinite_gain_is_none():
    assert model.integrator_leak(math.inf, 0.5) == (1.0, 1.0)
    pole, gain = model.integrator_leak(100.0, 0.5)
    assert pole == pytest.approx(1.01 / 1.015)
    assert gain == pytest.approx(1 / 1.015)


def test_lower_gain_lowers_sndr():
    ideal = model.ideal_parameters()
    higher = model.run_tone(with_integrators(ideal, dc_gain=100.0))[1].sndr_db
    lower = model.run_tone(with_integrators(ideal, dc_gain=50.0))[1].sndr_db
    assert lower < higher - 2.0


def test_lower_slew_rate_lowers_sndr():
    params = replace(model.noiseless(example()), integrator1_transfer_extracted=None)
    fast = model.run_tone(params)[1].sndr_db
    slow = model.run_tone(with_integrators(params, slew_rate_v_per_s=2e7))[1].sndr_db
    assert slow < fast - 10.0


def test_doubled_thermal_noise_costs_3db():
    """Integrator1's thermal noise made about 80 times the quantization
    noise, so that it dominates."""
    params = example()
    loud = replace(params, integrator1=replace(params.integrator1, thermal_sampled_v2=1.57e-6))
    louder = replace(params, integrator1=replace(params.integrator1, thermal_sampled_v2=3.14e-6))
    drop = model.run_tone(loud)[1].sndr_db - model.run_tone(louder)[1].sndr_db
    assert drop == pytest.approx(3.0, abs=0.3)


def test_flicker_term_is_added_in_band():
    run, result = model.run_tone(example())
    plain = model.measure(run.codes, 1.0, 20e6, 0.0)
    added = model.measure(run.codes, 1.0, 20e6, 1e-8)
    assert plain.noise_v2 == added.noise_v2
    assert plain.floor_v2 == added.floor_v2
    total = plain.noise_v2 + plain.floor_v2 + 1e-8
    assert added.sndr_db == pytest.approx(10 * math.log10(plain.signal_v2 / total))
    assert result.flicker_v2 == example().integrator1.flicker_inband_v2


def test_noise_spans_the_whole_band():
    """White noise of variance s2 puts s2 (BAND_BIN + 1) / (RECORD / 2) in
    the band once the DC and tone bins are filled from the floor."""
    rng = np.random.default_rng(5)
    variance = 1e-6
    u = model.tone(-6.0, 1.0)
    found = []
    for _ in range(8):
        result = model.measure(u + rng.standard_normal(len(u)) * math.sqrt(variance), 1.0, 20e6)
        found.append(result.noise_v2 + result.floor_v2)
        assert result.floor_v2 > 0
    expected = variance * (model.BAND_BIN + 1) / (model.RECORD / 2)
    assert np.mean(found) == pytest.approx(expected, rel=0.05)


def test_ktc_alone_adds_4kt_over_cs1_osr():
    """The ideal loop at 27 C, so kT/C is its only term, and the in-band
    noise rises by the input share of integrator1's term, 4kT/Cs1 / OSR.
    With the other terms of a corner on, the noiseless loop carries tones
    that the noise partly dithers away, so the rise is smaller there."""
    quiet = model.ideal_parameters()
    ktc_only = replace(quiet, temperature_c=27.0)
    seeds = range(1, 17)
    rise = model.run_seeds(ktc_only, seeds=seeds).inband_v2 - model.run_seeds(quiet, seeds=seeds).inband_v2
    kelvin = 27.0 + model.ZERO_CELSIUS
    expected = 4 * model.BOLTZMANN * kelvin / quiet.integrator1.sampling_cap_f / model.OSR
    assert rise == pytest.approx(expected, rel=0.2)


def test_integrator2_amplifier_noise_enters_through_a2_and_b2():
    """Both Cs2a and Cs2b sit on integrator2's summing node in phase 2."""
    params = model.noiseless(example())
    variance = 1e-6
    params = replace(params, integrator2=replace(params.integrator2, thermal_sampled_v2=variance))
    first, second = model.input_noise(params, 200000, seed=3)
    gain = params.integrator2.a2 + params.integrator2.b2
    assert np.all(first == 0.0)
    assert np.var(second) == pytest.approx(gain ** 2 * variance, rel=0.02)


def test_sndr_averages_power_over_seeds():
    params = example()
    seeds = [3, 4, 5, 6]
    spread = model.run_seeds(params, seeds=seeds)
    results = [model.run_tone(params, seed=seed)[1] for seed in seeds]
    signal = np.mean([result.signal_v2 for result in results])
    inband = np.mean([result.inband_v2 for result in results])
    draws = [result.sndr_db for result in results]

    assert spread.sndr_db == pytest.approx(10 * math.log10(signal / inband), abs=1e-9)
    assert spread.lowest_db == min(draws)
    assert spread.lowest_seed == seeds[int(np.argmin(draws))]
    assert spread.sigma_db == pytest.approx(np.std(draws, ddof=1))


def test_comparator_offset_moves_mean():
    """A quantizer offset reaches the bitstream mean only through the
    integrator leak, so the gain is lowered to 20 to make the shift some 20
    codes in the record. A higher upper trip level lowers the mean."""
    params = with_integrators(model.ideal_parameters(), dc_gain=20.0)
    u = np.full(model.SETTLE + model.RECORD, 0.3)

    def mean_with(offset):
        level = 0.25 + offset
        shifted = replace(params, comparators=replace(params.comparators,
                                                      upper=Comparator(level, level)))
        run = model.simulate(shifted, u)
        return np.mean(run.codes[model.SETTLE:]), np.mean(run.x2[model.SETTLE:])

    low_mean, low_x2 = mean_with(-0.05)
    mean, x2 = mean_with(0.0)
    high_mean, high_x2 = mean_with(0.05)
    assert low_mean > mean > high_mean
    assert low_x2 < x2 < high_x2


def test_toggle_shapes_mismatch():
    params = with_integrators(model.ideal_parameters(), dac_half_mismatch=1e-3)
    toggled = second_harmonic_dbc(model.run_tone(params)[1])
    fixed = second_harmonic_dbc(model.run_tone(params, toggle_flips=False)[1])
    assert fixed > -80.0
    assert toggled < fixed - 40.0


# -----------------------------------------------------------------------------
# Overload
# -----------------------------------------------------------------------------
OVERLOAD_CYCLES = 20
RUNNING_WINDOW = 64


def overload(params):
    u = np.concatenate([np.full(OVERLOAD_CYCLES, 1.2), np.full(600, 0.25)])
    run = model.simulate(params, u)
    after = slice(OVERLOAD_CYCLES, None)
    running = np.convolve(run.codes[after], np.ones(RUNNING_WINDOW) / RUNNING_WINDOW, "valid")
    off = np.nonzero(np.abs(running - 0.25) > 0.02)[0]
    settled = (off[-1] + 1 + RUNNING_WINDOW) if len(off) else RUNNING_WINDOW
    return run, run.x2[after], settled


def test_overload_recovers_with_clipping():
    """From the example file (x2 swing 1.0 V), x2 is clipped until cycle 3
    after the overload and inside its swing from cycle 4 on. The running mean
    over 64 cycles is within 0.02 of 0.25 for every window ending 67 cycles
    or more after the overload."""
    params = example()
    run, x2, settled = overload(params)
    swing = params.integrator2.swing_v

    assert abs(x2[3]) == swing
    assert np.all(np.abs(x2[4:]) < swing)
    assert settled <= 70


def test_overload_without_clipping_grows():
    """With no swing limit x2 reaches about 19 V and the running mean takes
    about twice as long to return."""
    params = with_integrators(example(), swing_v=math.inf)
    run, x2, settled = overload(params)

    assert np.max(np.abs(run.x2)) > 10.0
    assert np.max(np.abs(run.x1)) > 2.0
    assert settled > 100


def test_start_state_is_used():
    ideal = model.ideal_parameters()
    u = model.tone(-6.0, 1.0, count=40)
    start = State(x1=0.1, x2=0.4, up=1, dn=0, toggle=1)
    whole = model.simulate(ideal, u, **asdict(start))
    head = model.simulate(ideal, u[:25], **asdict(start))
    tail = model.simulate(ideal, u[25:], **asdict(head.final))

    assert whole.codes[0] == 1 and whole.x1[0] == 0.1
    assert np.array_equal(whole.codes, np.concatenate([head.codes, tail.codes]))
    assert whole.final == tail.final


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------
def test_seed_repeats():
    params = example()
    first = model.run_tone(params, seed=7)[1].sndr_db
    again = model.run_tone(params, seed=7)[1].sndr_db
    other = model.run_tone(params, seed=8)[1].sndr_db
    assert first == again
    assert first != other


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_example_loads():
    params = example()
    assert params.integrator1.a1 == 0.5
    assert params.integrator2.a2 == params.integrator2.b2 == params.integrator2.c2 == 0.5
    assert params.band_hz == 78125.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model.load_parameters(write(tmp_path, '{"corner": "tt", "clock_hz": 2e7'))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("clock_hz"),
    lambda data: data["integrator2"].pop("dc_gain"),
    lambda data: data["comparators"].pop("lower"),
    lambda data: data.update(extra=1.0),
    lambda data: data["integrator1"].update(gain=3e4),
    lambda data: data["integrator1"].update(dc_gain=float("nan")),
    lambda data: data["integrator2"].update(swing_v=float("inf")),
    lambda data: data["integrator1"].update(dc_gain="3e4"),
    lambda data: data["integrator1"].update(dc_gain=True),
    lambda data: data["integrator1"].update(sampling_cap_f=-1.5e-12),
    lambda data: data["integrator2"].update(dc_gain=1.0),
    lambda data: data["integrator1"].update(thermal_density_v2_per_hz=-1e-17),
    lambda data: data["integrator1"].update(dac_half_mismatch=1.5),
    lambda data: data.update(temperature_c=-300.0),
    lambda data: data.update(integration_time_s=60e-9),
    lambda data: data["comparators"]["upper"].update(trip_after_asserted_v=-0.3),
    lambda data: data.update(corner=""),
], ids=["no clock", "no gain", "no comparator", "unknown key", "unknown integrator key",
        "nan", "infinity", "string", "boolean", "negative cap", "gain of one",
        "negative density", "mismatch", "below 0 K", "integration past a cycle",
        "crossed trip levels", "empty corner"])
def test_bad_file_fails(tmp_path, change):
    data = json.loads(EXAMPLE.read_text())
    change(data)
    with pytest.raises(ParameterError):
        model.load_parameters(write(tmp_path, data))


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "hued.model", "--params"]
    good = subprocess.run(command + [str(EXAMPLE)], capture_output=True, text=True)
    assert good.returncode == 0
    figures = [line for line in good.stdout.splitlines() if "=" in line or ":" in line]
    assert [line.split(" = ")[0] for line in figures] == ["sndr_db", "sndr_lowest_seed_db", "sndr_seed_sigma_db"]
    assert "seeds 1 to 32" in good.stdout

    missing = subprocess.run(command + [str(tmp_path / "none.json")], capture_output=True, text=True)
    garbled = subprocess.run(command + [str(write(tmp_path, "not json"))], capture_output=True, text=True)
    assert missing.returncode != 0
    assert garbled.returncode != 0
