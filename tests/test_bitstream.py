# =============================================================================
# test_bitstream.py : bitstream mean, DC estimate and power on synthetic waveforms
# =============================================================================

import numpy as np
import pytest

from hued import bitstream, model
from hued.bitstream import WaveformError

VDD = 1.8
PERIOD = 50e-9
CYCLES = 320
HEADER = ("time v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) "
          "v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)")


def make_wave(codes, current=-1.5e-3, input_fs=0.25, edge=0.2e-9, decision=5e-9, x2=None, x1=None):
    """A waveform whose code in cycle k is codes[k], decided 5 ns after clk rises
    on an x2 of x2[k] (by default 0.5 FS times the code). x1 holds one more
    state than there are codes, x1[k] at the rising edge of cycle k and the
    last one at the final edge (by default 0)."""
    time = np.arange(0, len(codes) * PERIOD + 0.5e-9, 0.1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.clip(np.minimum(phase / edge, (PERIOD / 2 - phase) / edge + 1), 0, 1) * VDD

    # the code of cycle k holds from its decision to the next one
    index = np.clip(np.floor((time - decision) / PERIOD).astype(int), -1, len(codes) - 1)
    held = np.where(index >= 0, np.asarray(codes)[np.maximum(index, 0)], 0)
    up = np.where(held == 1, VDD, 0.0)
    dn = np.where(held == -1, VDD, 0.0)

    # x2 of cycle k holds through phase 1 of cycle k
    states = 0.5 * np.asarray(codes, dtype=float) if x2 is None else np.asarray(x2)
    cycle = np.clip(np.floor(time / PERIOD).astype(int), 0, len(codes) - 1)
    x2_diff = states[cycle]

    # x1 settles to x1[k + 1] in phase 2 of cycle k
    x1_states = np.zeros(len(codes) + 1) if x1 is None else np.asarray(x1, dtype=float)
    step = np.clip(np.floor(time / PERIOD + 0.25).astype(int), 0, len(codes))
    x1_diff = x1_states[step]

    ones = np.ones_like(time)
    supply = current * ones if np.isscalar(current) else current(time)
    return {"time": time, "v(clk)": clk, "v(up)": up, "v(dn)": dn,
            "v(inp)": (0.9 + input_fs / 2) * ones, "v(inn)": (0.9 - input_fs / 2) * ones,
            "v(vrefp)": 1.4 * ones, "v(vrefn)": 0.4 * ones, "i(vsupply)": supply,
            "v(xdut.x1p)": 0.9 + x1_diff / 2, "v(xdut.x1n)": 0.9 - x1_diff / 2,
            "v(xdut.x2p)": 0.9 + x2_diff / 2, "v(xdut.x2n)": 0.9 - x2_diff / 2}


def ideal_wave(input_fs):
    """Waveform of the ideal difference-equation loop from a zero state."""
    run = model.simulate(model.ideal_parameters(), np.full(CYCLES, input_fs))
    x1 = np.append(run.x1, run.final.x1)
    return make_wave(run.codes, input_fs=input_fs, x2=run.x2, x1=x1)


def scale_reference(wave, factor):
    """The same waveform against a reference factor times as wide, every
    differential level scaled with it around 0.9 V."""
    scaled = dict(wave)
    for name in ("v(inp)", "v(inn)", "v(vrefp)", "v(vrefn)",
                 "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"):
        scaled[name] = 0.9 + factor * (wave[name] - 0.9)
    return scaled


def write_wave(path, wave):
    columns = np.column_stack([wave[name] for name in HEADER.split()])
    np.savetxt(path, columns, header=HEADER, comments="")


def quarter_codes():
    return [1, 0, 0, 0] * (CYCLES // 4)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_mean_of_a_quarter_pattern():
    result = bitstream.measure(make_wave(quarter_codes()), VDD, 0.25)
    assert result.mean_fs == pytest.approx(0.25, abs=1e-12)
    assert result.mean_error_fs == pytest.approx(0.0, abs=1e-12)
    assert (result.plus_codes, result.zero_codes, result.minus_codes) == (64, 192, 0)


def test_swapped_up_and_dn_reads_negative():
    wave = make_wave(quarter_codes())
    wave["v(up)"], wave["v(dn)"] = wave["v(dn)"], wave["v(up)"]
    result = bitstream.measure(wave, VDD, 0.25)
    assert result.mean_fs == pytest.approx(-0.25, abs=1e-12)
    assert result.mean_error_fs == pytest.approx(0.5, abs=1e-12)


def test_codes_are_read_at_the_falling_edge():
    # before the window sits a -1 and the window ends on +1, so reading at the
    # rising edge, one cycle late, would shift the mean by 2/256
    codes = [0] * CYCLES
    codes[CYCLES - 257] = -1
    codes[-1] = 1
    codes[-2] = 1
    result = bitstream.measure(make_wave(codes, input_fs=0.0), VDD, 0.0)
    assert result.mean_fs == pytest.approx(2 / 256, abs=1e-12)


def test_negative_input():
    codes = [-1, 0, 0, 0] * (CYCLES // 4)
    result = bitstream.measure(make_wave(codes, input_fs=-0.25), VDD, -0.25)
    assert result.mean_fs == pytest.approx(-0.25, abs=1e-12)
    assert result.mean_error_fs == pytest.approx(0.0, abs=1e-12)


def test_power_of_a_constant_current():
    result = bitstream.measure(make_wave(quarter_codes(), current=-1.5e-3), VDD, 0.25)
    assert result.power_mw == pytest.approx(2.7, rel=1e-6)


def test_power_averages_a_pulsed_current():
    # 1 mA always, 4 mA more for the first 10 ns of each cycle: 1.8 mA mean
    def current(time):
        return -1e-3 - 4e-3 * (np.mod(time, PERIOD) < 10e-9)
    result = bitstream.measure(make_wave(quarter_codes(), current=current), VDD, 0.25)
    assert result.power_mw == pytest.approx(1.8 * 1.8, rel=2e-3)


def test_decisions_that_match_x2_count_no_error():
    result = bitstream.measure(make_wave(quarter_codes()), VDD, 0.25)
    assert result.decision_errors == 0


def test_decision_errors_count_each_wrong_code():
    # three codes disagree with x2: +1 on x2 = 0.1 FS, 0 on 0.4 FS, 0 on -0.4 FS
    codes = quarter_codes()
    x2 = 0.5 * np.asarray(codes, dtype=float)
    x2[-10], x2[-20], x2[-30] = 0.1, 0.4, -0.4
    codes[-10], codes[-20], codes[-30] = 1, 0, 0
    result = bitstream.measure(make_wave(codes, x2=x2), VDD, 0.25)
    assert result.decision_errors == 3


def test_decision_errors_scale_with_the_reference():
    # x2 is 0.3 V: 0.3 FS against a 1 V reference, above the threshold, but
    # 0.15 FS against a 2 V reference, below it; the check must use vrefp - vrefn
    codes = [1, 0, 0, 0] * (CYCLES // 4)
    x2 = np.where(np.asarray(codes) == 1, 0.3, 0.0)
    wave = make_wave(codes, x2=x2)
    assert bitstream.measure(wave, VDD, 0.25).decision_errors == 0
    wave["v(vrefp)"] = wave["v(vrefp)"] * 0 + 1.9
    wave["v(vrefn)"] = wave["v(vrefn)"] * 0 - 0.1
    wave["v(inp)"] = wave["v(inp)"] * 0 + 0.9 + 0.25
    wave["v(inn)"] = wave["v(inn)"] * 0 + 0.9 - 0.25
    assert bitstream.measure(wave, VDD, 0.25).decision_errors == 64


def test_decisions_inside_the_guard_band_are_not_judged():
    assert bitstream.decision_errors(np.array([0, 1]), np.array([0.255, 0.245])) == 0
    assert bitstream.decision_errors(np.array([0, 1]), np.array([0.265, 0.235])) == 2
    assert bitstream.decision_errors(np.array([0, -1]), np.array([-0.265, -0.235])) == 2


# -----------------------------------------------------------------------------
# DC estimate
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("input_fs", [0.253, -0.253, 0.1234])
def test_estimate_of_the_ideal_loop(input_fs):
    result = bitstream.measure(ideal_wave(input_fs), VDD, input_fs)
    assert result.input_estimate_fs == pytest.approx(input_fs, abs=1e-6)
    assert result.dc_error_fs == pytest.approx(0.0, abs=1e-6)

    # x1 must carry a correction well above the tolerance, or a halved or
    # reversed term would pass unseen
    assert abs(result.input_estimate_fs - result.mean_fs) > 5e-4


def test_estimate_resolves_inputs_of_one_mean():
    levels = (0.251, 0.253, 0.255)
    results = [bitstream.measure(ideal_wave(level), VDD, level) for level in levels]
    assert len({result.mean_fs for result in results}) == 1
    for level, result in zip(levels, results):
        assert result.input_estimate_fs == pytest.approx(level, abs=1e-6)
    steps = np.diff([result.input_estimate_fs for result in results])
    assert steps == pytest.approx([0.002, 0.002], abs=1e-6)


def test_estimate_reads_x1_against_the_reference():
    result = bitstream.measure(scale_reference(ideal_wave(0.253), 2.0), VDD, 0.253)
    assert result.input_estimate_fs == pytest.approx(0.253, abs=1e-6)


def test_dc_error_is_signed():
    # a 0.253 FS loop stated as 0.254 FS reads 1 mFS low
    result = bitstream.measure(ideal_wave(0.253), VDD, 0.254)
    assert result.dc_error_fs == pytest.approx(-0.001, abs=1e-6)
    assert result.mean_error_fs == pytest.approx(abs(result.mean_fs - 0.254), abs=1e-12)


def test_swapped_x1_moves_the_estimate():
    wave = ideal_wave(0.253)
    wave["v(xdut.x1p)"], wave["v(xdut.x1n)"] = wave["v(xdut.x1n)"], wave["v(xdut.x1p)"]
    result = bitstream.measure(wave, VDD, 0.253)
    assert result.input_estimate_fs == pytest.approx(2 * result.mean_fs - 0.253, abs=1e-6)


def test_sampled_input_is_read_at_the_falling_edges():
    # a kick in phase 1 that has died by the falling edge moves the time
    # average of the input pins, not the sampled level
    wave = make_wave(quarter_codes(), input_fs=0.25)
    phase = np.mod(wave["time"], PERIOD)
    kick = np.where(phase < 5e-9, 0.02, 0.0)
    wave["v(inp)"] = wave["v(inp)"] + kick
    result = bitstream.measure(wave, VDD, 0.25)
    assert result.sampled_input_fs == pytest.approx(0.25, abs=1e-9)
    assert result.input_fs == pytest.approx(0.25 + 0.02 * 0.1, abs=1e-4)


def test_sampled_input_follows_the_pins_and_their_sign():
    result = bitstream.measure(ideal_wave(-0.253), VDD, -0.253)
    assert result.sampled_input_fs == pytest.approx(-0.253, abs=1e-9)
    swapped = make_wave(quarter_codes(), input_fs=0.25)
    swapped["v(inp)"], swapped["v(inn)"] = swapped["v(inn)"], swapped["v(inp)"]
    result = bitstream.measure(swapped, VDD, -0.25)
    assert result.sampled_input_fs == pytest.approx(-0.25, abs=1e-9)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
def test_stated_input_must_match_the_waveform():
    with pytest.raises(WaveformError, match="input"):
        bitstream.measure(make_wave(quarter_codes(), input_fs=-0.25), VDD, 0.25)


def test_short_record_fails():
    with pytest.raises(WaveformError):
        bitstream.measure(make_wave(quarter_codes()[:200]), VDD, 0.25)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform"):
        bitstream.read_waveform(tmp_path / "waveform.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text("time v(clk) v(up)\n0 0 0\n1e-9 1 0\n2e-9 1 0\n")
    with pytest.raises(WaveformError, match="no column"):
        bitstream.read_waveform(path)


def test_missing_x1_column_fails(tmp_path):
    wave = make_wave(quarter_codes())
    names = [name for name in HEADER.split() if name != "v(xdut.x1n)"]
    path = tmp_path / "waveform.txt"
    np.savetxt(path, np.column_stack([wave[name] for name in names]),
               header=" ".join(names), comments="")
    with pytest.raises(WaveformError, match=r"no column v\(xdut.x1n\)"):
        bitstream.read_waveform(path)


def test_measure_without_x1_fails():
    wave = make_wave(quarter_codes())
    del wave["v(xdut.x1p)"]
    with pytest.raises(WaveformError, match=r"no column v\(xdut.x1p\)"):
        bitstream.measure(wave, VDD, 0.25)


def damaged_wave(tmp_path, damage):
    """A waveform file whose line 50 is passed through damage."""
    path = tmp_path / "waveform.txt"
    write_wave(path, make_wave(quarter_codes()))
    lines = path.read_text().splitlines()
    lines[50] = damage(lines[50])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_line_fails(tmp_path):
    path = damaged_wave(tmp_path, lambda line: line.replace(" ", " x", 1))
    with pytest.raises(WaveformError, match="unreadable"):
        bitstream.read_waveform(path)


def test_truncated_line_fails(tmp_path):
    path = damaged_wave(tmp_path, lambda line: " ".join(line.split()[:-1]))
    with pytest.raises(WaveformError, match="number of fields"):
        bitstream.read_waveform(path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "waveform.txt", make_wave(quarter_codes()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert bitstream.main(["--input", "0.25"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean_error_fs"]) == pytest.approx(0.0, abs=1e-9)
    assert float(printed["power_mw"]) == pytest.approx(2.7, rel=1e-3)


def test_main_prints_the_dc_estimate(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "waveform.txt", ideal_wave(0.253))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert bitstream.main(["--input", "0.254"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean_fs"]) == pytest.approx(0.25391, abs=1e-9)
    assert float(printed["input_estimate_fs"]) == pytest.approx(0.253, abs=2e-6)
    assert float(printed["dc_error_fs"]) == pytest.approx(-0.001, abs=2e-6)


def test_main_fails_without_x1(tmp_path, monkeypatch):
    wave = make_wave(quarter_codes())
    names = [name for name in HEADER.split() if name != "v(xdut.x1p)"]
    np.savetxt(tmp_path / "waveform.txt", np.column_stack([wave[name] for name in names]),
               header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert bitstream.main(["--input", "0.25"]) != 0


def test_main_fails_without_a_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert bitstream.main(["--input", "0.25"]) != 0


def test_main_fails_without_vdd(tmp_path, monkeypatch):
    write_wave(tmp_path / "waveform.txt", make_wave(quarter_codes()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bitstream.main(["--input", "0.25"]) != 0
