# =============================================================================
# test_sine.py : harmonics and states of sine runs on synthetic waveforms
# =============================================================================

import numpy as np
import pytest

from hued import model, sine, sine_record
from hued.bitstream import WaveformError

VDD = 1.8
VCM = 0.9
PERIOD = 50e-9
STEP = 1e-9
SETTLE = 120
CYCLES = 1024
START = 20
HEADER = ("time v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) "
          "v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)")

# harmonics added to the input, as (dBc, phase in rad)
BENT = {2: (-40.0, 0.3), 3: (-34.0, 1.1), 4: (-46.0, -0.7), 5: (-40.0, 2.0)}


def inputs(harmonics=None, cycles=CYCLES, amplitude=0.5, total=SETTLE + CYCLES + 2):
    """The deck's input as the loop samples it at each falling edge: a sine
    from cycle START, whose period is cycles long, with harmonics added."""
    n = np.arange(total)
    angle = 2 * np.pi * (n - START + 0.5) / cycles
    u = amplitude * np.sin(angle)
    for k, (dbc, phase) in (harmonics or {}).items():
        u += amplitude * 10 ** (dbc / 20) * np.sin(k * angle + phase)
    return np.where(n >= START, u, 0.0)


def make_wave(codes, u, x1=None, x2=None, x1_cm=None, reference=1.0):
    """A waveform whose cycle k holds the input u[k] and the states x1[k] and
    x2[k], and whose code of cycle k is decided 5 ns after clk rises."""
    count = len(codes)
    time = np.arange(0, count * PERIOD + STEP / 2, STEP)
    phase = np.mod(time, PERIOD)
    clk = np.clip(np.minimum(phase / STEP, (PERIOD / 2 - phase) / STEP + 1), 0, 1) * VDD

    held = np.clip(np.floor((time - 5e-9) / PERIOD).astype(int), -1, count - 1)
    code = np.where(held >= 0, np.asarray(codes)[np.maximum(held, 0)], 0)
    cycle = np.clip(np.floor(time / PERIOD).astype(int), 0, count - 1)

    ones = np.ones_like(time)
    x1_diff = np.zeros(count) if x1 is None else np.asarray(x1)
    x2_diff = np.zeros(count) if x2 is None else np.asarray(x2)
    x1_common = VCM * ones if x1_cm is None else x1_cm(time)
    half = reference / 2
    return {"time": time, "v(clk)": clk,
            "v(up)": np.where(code == 1, VDD, 0.0), "v(dn)": np.where(code == -1, VDD, 0.0),
            "v(inp)": VCM + half * np.asarray(u)[cycle], "v(inn)": VCM - half * np.asarray(u)[cycle],
            "v(vrefp)": (VCM + half) * ones, "v(vrefn)": (VCM - half) * ones,
            "v(xdut.x1p)": x1_common + half * x1_diff[cycle], "v(xdut.x1n)": x1_common - half * x1_diff[cycle],
            "v(xdut.x2p)": VCM + half * x2_diff[cycle], "v(xdut.x2n)": VCM - half * x2_diff[cycle]}


def ideal_wave(harmonics=None, cycles=CYCLES, **options):
    u = inputs(harmonics, cycles, total=SETTLE + cycles + 2)
    run = model.simulate(model.ideal_parameters(), u)
    return make_wave(run.codes, u, run.x1, run.x2, **options)


def write_wave(path, wave, names=HEADER.split()):
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments="")


@pytest.fixture(scope="module")
def bent():
    return sine.measure(ideal_wave(BENT), VDD, VCM)


# -----------------------------------------------------------------------------
# Prefilter
# -----------------------------------------------------------------------------
def test_sinc4_by_16():
    taps = sine.sinc_taps()
    assert len(taps) == 61
    assert taps.sum() == pytest.approx(1.0, abs=1e-12)
    assert taps == pytest.approx(taps[::-1], abs=1e-15)

    # four codes of 0 to 15 sum to 30 in 2736 ways, and to 0 in one
    assert taps[30] * 16 ** 4 == pytest.approx(2736, rel=1e-12)
    assert taps[0] * 16 ** 4 == pytest.approx(1, rel=1e-12)


def test_prefilter_gain_is_corrected():
    # a pure tone at bin 5 reads at its own amplitude, though the filter
    # takes 0.35 dB off it
    n = np.arange(CYCLES + 60)
    tone = 0.1 * np.cos(2 * np.pi * 5 * (n - 60) / CYCLES + 0.4)
    bins = sine.spectrum(tone, CYCLES)
    assert abs(bins[5]) == pytest.approx(0.1, rel=1e-9)
    assert np.angle(bins[5]) == pytest.approx(0.4, abs=1e-9)
    assert 20 * np.log10(abs(sine.gain_at(sine.sinc_taps(), [5], CYCLES)[0])) == pytest.approx(-0.35, abs=0.01)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_loop_is_clean():
    result = sine.measure(ideal_wave(), VDD, VCM)
    assert result.fundamental_fs == pytest.approx(0.5, abs=2e-4)
    assert result.fundamental_phase_deg == pytest.approx(0.0, abs=0.02)
    assert result.hd_dbc[2] < -85
    assert result.hd_dbc[3] < -85
    assert result.sndr_hd_db > 85
    assert result.decision_errors == 0
    assert result.decision_band_fs == 0

    # one period of the ideal loop holds shaped noise at -80 and -75 dBc in
    # bins 4 and 5, near and past the band edge
    assert result.hd_dbc[4] < -78
    assert result.hd_dbc[5] < -73


def test_harmonics_of_a_bent_input(bent):
    # each is good to 0.1 dB, where the filter's correction is 0.06 to 0.35 dB
    assert bent.fundamental_fs == pytest.approx(0.5, abs=2e-4)
    for k, (dbc, _) in BENT.items():
        assert bent.hd_dbc[k] == pytest.approx(dbc, abs=0.1), f"HD{k}"
    power = 10 ** (BENT[2][0] / 10) + 10 ** (BENT[3][0] / 10)
    assert bent.sndr_hd_db == pytest.approx(-10 * np.log10(power), abs=0.1)


def test_codes_are_in_phase_with_the_input(bent):
    # a code read at the rising edge is a cycle late, 0.35 deg at bin 1
    assert bent.fundamental_phase_deg == pytest.approx(0.0, abs=0.05)


def test_rising_edge_read_is_seen():
    # an inverted clock moves every read to a rising edge, where the code is
    # still the last cycle's
    wave = ideal_wave(BENT)
    wave["v(clk)"] = VDD - wave["v(clk)"]
    result = sine.measure(wave, VDD, VCM)
    assert result.fundamental_phase_deg == pytest.approx(-360 / CYCLES, abs=0.05)


def test_swapped_up_and_dn_reads_opposite_phase():
    wave = ideal_wave(BENT)
    wave["v(up)"], wave["v(dn)"] = wave["v(dn)"], wave["v(up)"]
    result = sine.measure(wave, VDD, VCM)
    assert abs(result.fundamental_phase_deg) == pytest.approx(180.0, abs=0.05)


def test_codes_against_x2_are_counted():
    # three codes in the record turned against an x2 far from either threshold
    u = inputs()
    run = model.simulate(model.ideal_parameters(), u)
    codes = run.codes.copy()
    clear = [n for n in range(SETTLE, SETTLE + CYCLES) if abs(abs(run.x2[n]) - 0.25) > 0.05]
    for n in clear[100:103]:
        codes[n] = 1 if codes[n] < 1 else -1
    result = sine.measure(make_wave(codes, u, run.x1, run.x2), VDD, VCM)
    assert result.decision_errors == 3
    assert result.decision_band_fs == pytest.approx(max(abs(abs(run.x2[n]) - 0.25) for n in clear[100:103]))


def test_states_are_read_against_the_reference():
    u = inputs()
    run = model.simulate(model.ideal_parameters(), u)
    record = slice(SETTLE, SETTLE + CYCLES)

    def bump(time):
        return VCM + 0.02 * np.sin(2 * np.pi * time / (CYCLES * PERIOD))

    for reference in (1.0, 2.0):
        result = sine.measure(make_wave(run.codes, u, run.x1, run.x2, bump, reference), VDD, VCM)
        assert result.x1.peak_fs == pytest.approx(np.max(np.abs(run.x1[record])), rel=1e-9)
        assert result.x2.peak_fs == pytest.approx(np.max(np.abs(run.x2[record])), rel=1e-9)
        assert result.x1.mean_fs == pytest.approx(np.mean(run.x1[record]), abs=1e-9)
        assert abs(result.x1.cm_peak_v - VCM) == pytest.approx(0.02, abs=1e-4)
        assert result.x1.cm_mean_v == pytest.approx(VCM, abs=1e-4)
        assert result.x2.cm_peak_v == pytest.approx(VCM, abs=1e-12)


def bent_states(first=None, second=None):
    """The ideal loop's run with a known error added to each integrator's
    steps over the record, the codes and input left as they were."""
    u = inputs()
    run = model.simulate(model.ideal_parameters(), u)
    angle = 2 * np.pi * (np.arange(len(u)) - START + 0.5) / CYCLES
    active = np.arange(len(u)) >= SETTLE - 1
    e1 = np.where(active, first(angle), 0.0) if first else np.zeros(len(u))
    e2 = np.where(active, second(angle), 0.0) if second else np.zeros(len(u))

    # x2 integrates the added x1 as the loop equation has it
    d1, d2 = np.zeros(len(u)), np.zeros(len(u))
    for n in range(len(u) - 1):
        d1[n + 1] = d1[n] + e1[n]
        d2[n + 1] = d2[n] + 0.5 * d1[n] + e2[n]
    return sine.measure(make_wave(run.codes, u, run.x1 + d1, run.x2 + d2), VDD, VCM)


def test_first_integrator_error_reaches_the_codes_divided_by_a1():
    result = bent_states(first=lambda angle: 1e-4 * np.sin(3 * angle) + 2e-5 * np.cos(2 * angle))
    fundamental = result.fundamental_fs
    assert result.integrator1_hd_dbc[3] == pytest.approx(20 * np.log10(2e-4 / fundamental), abs=0.05)
    assert result.integrator1_hd_dbc[2] == pytest.approx(20 * np.log10(4e-5 / fundamental), abs=0.05)
    assert result.integrator2_hd_dbc[3] < -250


def test_second_integrator_error_passes_the_shaping():
    result = bent_states(second=lambda angle: 1e-3 * np.sin(3 * angle))
    shaped = 1e-3 * 2 * np.sin(3 * np.pi / CYCLES) / 0.25
    assert result.integrator2_hd_dbc[3] == pytest.approx(20 * np.log10(shaped / result.fundamental_fs), abs=0.05)
    assert result.integrator1_hd_dbc[3] < -250
    combined = 10 ** (result.integrator2_hd_dbc[3] / 10)
    assert result.sndr_states_db == pytest.approx(-10 * np.log10(combined), abs=0.05)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
def test_short_run_fails():
    wave = ideal_wave()
    short = {name: values[wave["time"] < 1000 * PERIOD] for name, values in wave.items()}
    with pytest.raises(WaveformError, match="falling clock edge"):
        sine.measure(short, VDD, VCM)


def test_wrong_input_level_fails():
    with pytest.raises(WaveformError, match="amplitude"):
        sine.measure(ideal_wave(), VDD, VCM, amplitude_fs=0.25)


def test_silent_codes_fail():
    u = inputs()
    with pytest.raises(WaveformError, match="not finite"):
        sine.measure(make_wave(np.zeros(len(u), dtype=int), u), VDD, VCM)


def test_measure_without_x2_fails():
    wave = ideal_wave(cycles=64)
    del wave["v(xdut.x2n)"]
    with pytest.raises(WaveformError, match=r"no column v\(xdut.x2n\)"):
        sine.measure(wave, VDD, VCM, cycles=64)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def run_main(folder, monkeypatch, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VCM", str(VCM))
    return sine.main(["--cycles", "64.0", *args])


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "waveform.txt", ideal_wave(cycles=64))
    assert run_main(tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"input_fs", "fundamental_fs", "fundamental_phase_deg", "hd2_dbc", "hd3_dbc",
                            "hd4_dbc", "hd5_dbc", "sndr_hd_db", "decision_errors", "decision_band_fs",
                            "x1_peak_fs", "x1_mean_fs", "x1_cm_peak_v", "x1_cm_mean_v",
                            "x2_peak_fs", "x2_mean_fs", "x2_cm_peak_v", "x2_cm_mean_v",
                            *(f"integrator{i}_hd{k}_dbc" for i in (1, 2) for k in range(2, 6)),
                            "sndr_states_db"}
    assert all(np.isfinite(float(value)) for value in printed.values())
    assert float(printed["fundamental_fs"]) == pytest.approx(0.5, abs=0.01)


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    names = [name for name in HEADER.split() if name != "v(xdut.x1p)"]
    write_wave(tmp_path / "waveform.txt", ideal_wave(cycles=64), names)
    assert run_main(tmp_path, monkeypatch) == 1
    assert "no column v(xdut.x1p)" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "waveform.txt"
    write_wave(path, ideal_wave(cycles=64))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, monkeypatch) == 1
    assert "unreadable" in capsys.readouterr().err


def test_non_finite_value_fails(tmp_path, monkeypatch):
    path = tmp_path / "waveform.txt"
    write_wave(path, ideal_wave(cycles=64))
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[3] = "nan"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, monkeypatch) == 1


def test_missing_waveform_or_vcm_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch) == 1
    write_wave(tmp_path / "waveform.txt", ideal_wave(cycles=64))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    assert sine.main(["--cycles", "64"]) != 0


def test_fractional_cycles_are_refused():
    with pytest.raises(SystemExit):
        sine.main(["--cycles", "64.5"])


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
CORNERS = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
"""

PRINTED = {"input_fs": 0.5, "fundamental_fs": 0.50049, "fundamental_phase_deg": -0.012,
           "hd2_dbc": -76.04, "hd3_dbc": -68.21, "hd4_dbc": -83.5, "hd5_dbc": -79.9, "sndr_hd_db": 67.55, "decision_errors": 0, "decision_band_fs": 0.0083,
           "x1_peak_fs": 0.515, "x1_mean_fs": -0.0013, "x1_cm_peak_v": 0.755, "x1_cm_mean_v": 0.919,
           "x2_peak_fs": 0.583, "x2_mean_fs": 0.0132, "x2_cm_peak_v": 0.763, "x2_cm_mean_v": 0.886,
           "integrator1_hd2_dbc": -91.2, "integrator1_hd3_dbc": -84.6, "integrator2_hd2_dbc": -110.3,
           "integrator2_hd3_dbc": -108.8, "sndr_states_db": 83.7}


def write_runs(root, post=None, summary=None):
    """Run folders as make sine leaves them: tt finished, ss_cold as given
    (by default with its post script failed)."""
    (root / "sine.toml").write_text(CORNERS)
    runs = root / "runs"
    runs.mkdir()
    (runs / "source.txt").write_text("date 2026-01-02T03:04:05Z\ncommit abc123\n")
    text = "\n".join(f"{name} = {value}" for name, value in PRINTED.items()) + "\n"
    figures = "input_fs=0.5, fundamental_fs=0.50049, fundamental_phase_deg=-0.012 and 20 more"
    failed = ("the post of bench modulator_sine exited with 1: sine: 3 cycles from 1100 on have no "
              "single falling clock edge; see runs/ss_cold/spec/modulator_sine/ss_cold/post.log")
    for corner, printed, line in (("tt", text, figures), ("ss_cold", post, summary or failed)):
        folder = runs / corner / "spec" / "modulator_sine" / corner
        folder.mkdir(parents=True)
        if printed is not None:
            (folder / "post.log").write_text(printed)
        (runs / f"{corner}.log").write_text(f"modulator_sine {corner}: {line}\nNot a sign-off. Schematic of x; runs in y\n")
    return runs


def test_record_of_a_finished_and_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs = write_runs(tmp_path)
    text, problems = sine_record.record("sine.toml", runs, ["tt", "ss_cold"], "signoff sim sine.toml")

    assert "   * - tt\n     - 0.50049\n     - -0.012\n     - -76.0\n     - -68.2\n" in text
    assert "   * - ss_cold\n     - failed\n" in text
    assert "no single falling clock edge" in text.split("6. Failed runs")[1]
    assert "   * - tt\n     - -91.2\n     - -84.6\n     - -110.3\n     - -108.8\n     - 83.7\n" in text
    assert "at commit\nabc123,\nfrom a tree with no uncommitted changes" in text
    assert "Generated by hued/sine_record.py" in text
    assert problems and problems[0].startswith("ss_cold:")


def test_record_refuses_an_incomplete_post_log(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    partial = "\n".join(f"{name} = {value}" for name, value in PRINTED.items() if name != "hd3_dbc") + "\n"
    summary = "input_fs=0.5, fundamental_fs=0.50049, fundamental_phase_deg=-0.012 and 19 more"
    runs = write_runs(tmp_path, partial, summary)
    text, problems = sine_record.record("sine.toml", runs, ["tt", "ss_cold"], "x")

    assert "   * - ss_cold\n     - failed\n" in text
    assert problems == ["ss_cold: post.log has no hd3_dbc"]


def test_record_main_fails_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs = write_runs(tmp_path)
    output = tmp_path / "sine.rst"
    status = sine_record.main([str(runs), "tt", "ss_cold", "--config", "sine.toml",
                               "--output", str(output), "--command", "signoff sim sine.toml"])
    assert status == 1
    assert output.read_text().startswith("..\n")


def test_reread_rewrites_post_log_from_the_waveform(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs = write_runs(tmp_path)
    folder = runs / "tt" / "spec" / "modulator_sine" / "tt"
    write_wave(folder / "waveform.txt", ideal_wave())
    (folder / "run.sp").write_text("* run at tt\n.param vdd=1.8\n.param vcm=0.9\n")
    sine_record.reread(runs, "tt")
    figures, cause = sine_record.read_figures(folder / "post.log")
    assert cause == ""
    assert figures["fundamental_fs"] == pytest.approx(0.5, abs=0.01)
    assert figures["integrator1_hd3_dbc"] < -250


def test_reread_without_the_deck_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs = write_runs(tmp_path)
    folder = runs / "tt" / "spec" / "modulator_sine" / "tt"
    write_wave(folder / "waveform.txt", ideal_wave())
    (folder / "run.sp").write_text("* run at tt\n.param vcm=0.9\n")
    with pytest.raises(sine_record.RecordError):
        sine_record.reread(runs, "tt")
