# =============================================================================
# test_transfer.py : first integrator's measured transfer, synthetic runs
# =============================================================================

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hued import model, transfer
from hued.transfer import Transfer, TransferError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = transfer.PERIOD_S


def known_error(level, code):
    """An error that differs by level and by code, in FS."""
    return {-1: 2e-4 + 1e-4 * level, 0: -3e-4 * level ** 3, 1: -5e-4 + 2e-4 * level ** 2}[code]


def make_wave(toggle_fs=4e-4, error=known_error, columns=transfer.COLUMNS):
    """A run of the stimulus whose x1 steps are a1 (u - v) plus error(u, v),
    and toggle_fs more on a zero code with the toggle high. x1 moves in the
    phase 2 of its cycle, and the toggle flips after each zero code."""
    inputs, codes = transfer.schedule()
    count = len(codes) + 1
    x1, toggle = [0.0], [0]
    for level, code in zip(inputs, codes):
        step = 0.5 * (level - code) + error(level, code)
        if code == 0:
            step += toggle_fs if toggle[-1] else -toggle_fs
        x1.append(x1[-1] + step)
        toggle.append(toggle[-1] ^ 1 if code == 0 else toggle[-1])

    time = np.arange(0, count * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    cycle = np.minimum((time // PERIOD).astype(int), count - 1)
    held = np.where(phase >= 10e-9, cycle, cycle - 1).clip(0, count - 2)
    moved = np.where(phase >= 40e-9, cycle + 1, cycle).clip(0, count - 1)
    code = np.asarray(codes)[held]
    wave = {
        "time": time,
        "v(clk)": np.where(phase < PERIOD / 2, VDD, 0.0),
        "v(up)": np.where(code == 1, VDD, 0.0), "v(dn)": np.where(code == -1, VDD, 0.0),
        "v(vrefp)": np.full(len(time), 1.4), "v(vrefn)": np.full(len(time), 0.4),
        "v(x1p)": 0.9 + np.asarray(x1)[moved] / 2, "v(x1n)": 0.9 - np.asarray(x1)[moved] / 2,
        "v(xdac.tog)": VDD * np.asarray(toggle)[moved],
    }
    return {name: wave[name] for name in columns}


def write(path, wave):
    names = list(wave)
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments="")
    return path


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
def test_schedule_holds_each_level_with_the_ideal_codes():
    inputs, codes = transfer.schedule()
    assert len(inputs) == len(codes) == transfer.LEAD + transfer.PER_LEVEL * len(transfer.LEVELS_FS)
    assert codes[:transfer.LEAD] == [0] * transfer.LEAD
    top = [code for level, code in zip(inputs, codes) if level == 0.85]
    bottom = [code for level, code in zip(inputs, codes) if level == -0.85]
    assert np.mean(top) > 0.6 and np.mean(bottom) < -0.6
    assert set(codes) == {-1, 0, 1}


def test_committed_stimulus_is_the_generators():
    assert (ROOT / "benches" / "transfer_codes.inc").read_text() == transfer.stimulus()


def test_run_reaches_the_falling_edge_after_the_last_forced_cycle():
    inputs, codes = transfer.schedule()
    line = next(line for line in transfer.stimulus().splitlines() if line.startswith(".param t_stop"))
    t_stop = float(line.split("=")[1].strip().rstrip("n")) * 1e-9
    assert t_stop > (len(codes) + 0.5) * PERIOD + 1e-9


def test_code_lines_change_at_the_decision_time():
    points = transfer.code_points([0, 1, 1, 0])
    assert points == [(0.0, 0), (PERIOD + 10e-9, 0), (PERIOD + 10.2e-9, 1),
                      (3 * PERIOD + 10e-9, 1), (3 * PERIOD + 10.2e-9, 0)]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def measured_pairs():
    inputs, codes = transfer.schedule()
    return {(inputs[n], codes[n]) for n in range(transfer.LEAD + transfer.SKIP, len(codes))
            if inputs[n] == inputs[n - transfer.SKIP] and (n + 1 == len(codes) or inputs[n + 1] == inputs[n])}


def test_table_recovers_the_errors_by_level_and_code(tmp_path):
    found = transfer.measure(write(tmp_path / "run.txt", make_wave()), VDD, "test cells")
    checked = 0
    for index, level in enumerate(transfer.LEVELS_FS):
        for code, column in ((-1, found.minus_fs), (0, found.zero_fs), (1, found.plus_fs)):
            if (level, code) in measured_pairs():
                assert column[index] == pytest.approx(known_error(level, code), abs=2e-7), (level, code)
                checked += 1
    assert checked >= 12
    assert found.toggle_fs == pytest.approx(4e-4, abs=2e-7)
    assert found.measured_on == "test cells"


def test_toggle_sign_follows_the_state(tmp_path):
    found = transfer.measure(write(tmp_path / "run.txt", make_wave(toggle_fs=-3e-4)), VDD, "cells")
    assert found.toggle_fs == pytest.approx(-3e-4, abs=2e-7)


def test_absent_code_is_extended_along_its_line(tmp_path):
    # the -1 code's known error is linear in the level, so the extension
    # lands on it wherever the code does not occur
    found = transfer.measure(write(tmp_path / "run.txt", make_wave()), VDD, "cells")
    absent = [index for index, level in enumerate(transfer.LEVELS_FS) if (level, -1) not in measured_pairs()]
    assert absent
    for index in absent:
        assert found.minus_fs[index] == pytest.approx(known_error(transfer.LEVELS_FS[index], -1), abs=2e-7)


def test_extension_in_both_orders_and_from_one_level():
    levels = (-0.5, 0.0, 0.5, 0.85)
    assert transfer.extend({0.0: 1.0, 0.5: 2.0}, levels) == pytest.approx((0.0, 1.0, 2.0, 2.7))
    assert transfer.extend({0.5: 2.0, 0.0: 1.0}, levels) == pytest.approx((0.0, 1.0, 2.0, 2.7))
    assert transfer.extend({0.85: -3.0}, levels) == (-3.0, -3.0, -3.0, -3.0)


def test_error_is_linear_between_levels_and_held_beyond():
    table = Transfer(a1=0.5, levels_fs=(-0.5, 0.5), minus_fs=(1.0, 3.0), zero_fs=(0.0, 0.0),
                     plus_fs=(-1.0, -1.0), toggle_fs=0.25, measured_on="cells")
    assert table.error(0.0, -1, False) == pytest.approx(2.0)
    assert table.error(0.9, -1, False) == pytest.approx(3.0)
    assert table.error(-0.9, -1, False) == pytest.approx(1.0)
    assert table.error(0.2, 0, True) == pytest.approx(0.25)
    assert table.error(0.2, 0, False) == pytest.approx(-0.25)
    assert table.error(0.2, 1, True) == pytest.approx(-1.0)


# -----------------------------------------------------------------------------
# Bad runs
# -----------------------------------------------------------------------------
def test_missing_column_fails(tmp_path):
    columns = tuple(name for name in transfer.COLUMNS if name != "v(xdac.tog)")
    with pytest.raises(TransferError):
        transfer.measure(write(tmp_path / "run.txt", make_wave(columns=columns)), VDD, "cells")


def test_code_other_than_forced_fails(tmp_path):
    wave = make_wave()
    wave["v(up)"], wave["v(dn)"] = wave["v(dn)"], wave["v(up)"]
    with pytest.raises(TransferError, match="forced"):
        transfer.measure(write(tmp_path / "run.txt", wave), VDD, "cells")


def test_short_run_fails(tmp_path):
    wave = make_wave()
    keep = wave["time"] < 40 * PERIOD
    with pytest.raises(TransferError):
        transfer.measure(write(tmp_path / "run.txt", {k: v[keep] for k, v in wave.items()}), VDD, "cells")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "run.txt", make_wave())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TransferError):
        transfer.measure(path, VDD, "cells")


def table_dict():
    return Transfer(a1=0.5, levels_fs=(-0.5, 0.5), minus_fs=(0.0, 0.0), zero_fs=(0.0, 0.0),
                    plus_fs=(0.0, 0.0), toggle_fs=0.0, measured_on="cells").as_dict()


@pytest.mark.parametrize("change", [
    lambda data: data.pop("toggle_fs"),
    lambda data: data.update(levels_fs=[0.5, -0.5]),
    lambda data: data.update(zero_fs=[0.0]),
    lambda data: data.update(plus_fs=[0.0, float("nan")]),
    lambda data: data.update(measured_on=""),
    lambda data: data.update(measured_on="cells: extracted"),
    lambda data: data.update(a1=1.5),
    lambda data: data.update(spare=1),
])
def test_bad_table_fails(change):
    data = table_dict()
    change(data)
    with pytest.raises(TransferError):
        transfer.from_dict(data)


# -----------------------------------------------------------------------------
# The model with a measured transfer
# -----------------------------------------------------------------------------
def ideal_with(table):
    return replace(model.ideal_parameters(), integrator1_transfer_extracted=table)


def estimate(params, level, cycles=256):
    run = model.simulate(params, np.full(cycles, level))
    return float(np.mean(run.codes)) + (run.final.x1 - run.x1[0]) / (0.5 * cycles)


@pytest.mark.parametrize("level", [0.25, -0.6])
def test_uniform_error_moves_the_reading_by_error_over_a1(level):
    table = Transfer(a1=0.5, levels_fs=(-1.0, 1.0), minus_fs=(1e-4, 1e-4), zero_fs=(1e-4, 1e-4),
                     plus_fs=(1e-4, 1e-4), toggle_fs=0.0, measured_on="cells")
    assert estimate(ideal_with(table), level) == pytest.approx(level + 2e-4, abs=1e-7)


def test_zero_table_is_the_ideal_loop():
    table = Transfer(**table_dict())
    assert estimate(ideal_with(table), 0.253) == pytest.approx(0.253, abs=1e-7)


def test_toggle_alternates_and_leaves_the_mean():
    table = Transfer(a1=0.5, levels_fs=(-1.0, 1.0), minus_fs=(0.0, 0.0), zero_fs=(0.0, 0.0),
                     plus_fs=(0.0, 0.0), toggle_fs=1e-3, measured_on="cells")
    params = ideal_with(table)
    run = model.simulate(params, np.zeros(8), toggle=1)
    steps = np.diff(np.append(run.x1, run.final.x1))
    zero = run.codes == 0
    assert steps[zero][0] == pytest.approx(1e-3)
    assert steps[zero][1] == pytest.approx(-1e-3)
    assert estimate(params, 0.25) == pytest.approx(0.25, abs=1e-5)


def test_parameter_file_carries_the_transfer(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "model_params_example.json").read_text())
    data["integrator1_transfer_extracted"]["plus_fs"][0] = 1e-3
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    assert model.load_parameters(path).integrator1_transfer_extracted.plus_fs[0] == 1e-3
    data.pop("integrator1_transfer_extracted")
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)
