# =============================================================================
# test_model_bench.py : tests of the model bench and its deck runner
# =============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from hued import model
from hued import model_bench
from hued.model_bench import amplifier_noise, build_parameters
from hued.transfer import Transfer
from hued.model_dc import Start, model_reading, stated_level, window_start
from hued.spice import SpiceError, parse_figures, prepare_deck

ENVIRONMENT = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_TEMP": "-40",
               "SIGNOFF_VREFP": "1.4", "SIGNOFF_VREFN": "0.4"}


def block_figures():
    integrator = {"dc_gain_db": 80.0, "integrating_cap_f": 3e-12, "time_constant_s": 2e-9,
                  "slew_rate_v_per_s": 1e8, "noise_bandwidth_hz": 1.5e8}
    return {
        "integrator1": dict(integrator, sampling_cap_f=1.5e-12),
        "integrator2": dict(integrator, integrating_cap_f=0.5e-12, dc_gain_db=60.0,
                            x1_cap_f=0.25e-12, input_cap_f=0.25e-12),
        "swing":       {"swing_v1": 1.7, "swing_v2": 1.5},
        "noise":       {"thermal_density_v2_per_hz1": 4e-17, "flicker_inband_v21": 3e-11,
                        "thermal_density_v2_per_hz2": 2e-16, "flicker_inband_v22": 2e-10},
        "comparators": {"upper_after_asserted_v": 0.24, "upper_after_released_v": 0.26,
                        "lower_after_asserted_v": -0.23, "lower_after_released_v": -0.27},
        "phase2_noise1": {"noise_low_hz": 78125.0, "noise_top_hz": 9.8e9, "thermal_sampled_v2": 5e-9},
        "phase2_noise2": {"noise_low_hz": 78125.0, "noise_top_hz": 9.8e9, "thermal_sampled_v2": 1.4e-8},
        "mismatch":    {"integrator1_half_sigma": 2e-4, "integrator2_half_sigma": 5e-4},
        "clock":       {"p2_width_ns": 23.0},
        "transfer1":   Transfer(a1=0.5, levels_fs=(-0.5, 0.5), minus_fs=(1e-4, 2e-4), zero_fs=(3e-4, 4e-4),
                                plus_fs=(-1e-4, -2e-4), toggle_fs=5e-4,
                                measured_on="extracted cells").as_dict(),
    }


# -----------------------------------------------------------------------------
# Figures from ngspice logs
# -----------------------------------------------------------------------------
def test_parse_figures_reads_print_and_meas_lines():
    text = "Circuit: x\ndc_gain_db          =  9.120902e+01\nnoise_bandwidth_hz = 1.5e+08\nNo. of Data Rows : 401\n"
    assert parse_figures(text) == {"dc_gain_db": 91.20902, "noise_bandwidth_hz": 1.5e8}


def test_parse_figures_garbled_value_fails():
    with pytest.raises(SpiceError):
        parse_figures("swing_v1 = 1.7x\n")


def test_parse_figures_non_finite_fails():
    with pytest.raises(SpiceError):
        parse_figures("swing_v1 = nan\n")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_prepare_deck_drops_a_cell_that_the_netlist_holds(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hued_quantizer a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include spice/hued_quantizer.spice\n.include spice/hued_mim_units.spice\n.end\n")
    lines = prepare_deck(deck, header, netlist, tmp_path / ".").read_text().splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {netlist.resolve()}"
    assert lines[3].startswith("* .include spice/hued_quantizer.spice")
    assert lines[4].startswith(".include /") and lines[4].endswith("spice/hued_mim_units.spice")


def test_prepare_deck_keeps_the_other_cells_of_an_include(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\n.ends\n")
    levels = tmp_path / "levels.spice"
    levels.write_text("* levels\n.subckt joined a b\nx1 a b leaf\n.ends joined\n"
                      ".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include {levels}\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    lines = prepare_deck(deck, header, netlist, folder).read_text().splitlines()
    copy = folder / "levels.rest.spice"
    assert lines[3].startswith("* .include") and "leaf held by the netlist" in lines[3]
    assert lines[4] == f".include {copy.resolve()}"
    text = copy.read_text()
    assert ".subckt joined a b" in text and "x1 a b leaf" in text
    assert ".subckt leaf" not in text and "r1 a b 1k" not in text


def test_prepare_deck_sets_a_parameter_of_the_deck(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param dc_fs = 0.25\n.param other = 1\n.end\n")
    path = prepare_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / ".",
                        {"dc_fs": "-0.85"})
    lines = path.read_text().splitlines()
    assert ".param dc_fs = -0.85" in lines
    assert ".param dc_fs = 0.25" not in lines
    assert ".param other = 1" in lines


def test_prepare_deck_without_the_parameter_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param other = 1\n.end\n")
    with pytest.raises(SpiceError, match="dc_fs"):
        prepare_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                     {"dc_fs": "0.25"})


def test_prepare_deck_missing_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include spice/no_such_file.spice\n")
    with pytest.raises(SpiceError):
        prepare_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def test_parameters_map_each_figure(tmp_path):
    parameters = build_parameters(ENVIRONMENT, block_figures())
    first, second = parameters["integrator1"], parameters["integrator2"]
    assert first["dc_gain"] == pytest.approx(1e4)
    assert second["dc_gain"] == pytest.approx(1e3)
    assert first["swing_v"] == 1.7 and second["swing_v"] == 1.5
    assert first["thermal_sampled_v2"] == 5e-9
    assert second["thermal_sampled_v2"] == 1.4e-8
    assert second["flicker_inband_v2"] == 2e-10
    assert first["dac_half_mismatch"] == pytest.approx(6e-4)
    assert second["dac_half_mismatch"] == pytest.approx(1.5e-3)
    assert parameters["comparators"]["upper"]["trip_after_asserted_v"] == 0.24
    assert parameters["comparators"]["lower"]["trip_after_released_v"] == -0.27
    assert parameters["integration_time_s"] == pytest.approx(23e-9)
    assert parameters["temperature_c"] == -40.0
    assert parameters["full_scale_v"] == pytest.approx(1.0)

    # the model reads what the bench writes
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    loaded = model.load_parameters(path)
    assert loaded.integrator1.a1 == pytest.approx(0.5)
    assert loaded.integrator2.b2 == pytest.approx(0.5)


def test_short_noise_run_fails():
    figures = block_figures()
    figures["phase2_noise1"]["noise_top_hz"] = 1e9
    with pytest.raises(SpiceError):
        build_parameters(ENVIRONMENT, figures)


# -----------------------------------------------------------------------------
# Block runs shared within a signoff run
# -----------------------------------------------------------------------------
def run_environment(tmp_path, bench, variant, level=None):
    """A run folder as signoff lays it out, <out>/spec/<bench>/<variant>,
    with its header and a netlist that includes the header by its path."""
    folder = tmp_path / "out" / "spec" / bench / variant
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(f"* tt{'' if level is None else ' dc_fs=' + level}\n.temp 27\n.param vdd=1.8\n"
                      + ("" if level is None else f".param dc_fs={level}\n"))
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.include {header}\n.subckt a x\n.ends a\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "tt"}


def test_benches_of_one_corner_share_a_folder(tmp_path):
    model_run = run_environment(tmp_path, "model", "tt")
    dc_run = run_environment(tmp_path, "model_dc", "tt_dc_fs_0.85", level="0.85")
    folder = model_bench.shared_folder(model_run)
    assert folder == model_bench.shared_folder(dc_run)
    assert folder.parent == tmp_path / "out" / "spec" / "model_blocks"
    assert folder.name.startswith("tt_")


def test_another_netlist_gets_another_folder(tmp_path):
    clean = run_environment(tmp_path, "model", "tt")
    planted = run_environment(tmp_path, "model_dc", "tt_dc_fs_0.25", level="0.25")
    Path(planted["SIGNOFF_NETLIST"]).write_text(Path(planted["SIGNOFF_NETLIST"]).read_text()
                                                .replace(".subckt a x", ".subckt a x y"))
    assert model_bench.shared_folder(clean) != model_bench.shared_folder(planted)


def test_each_block_runs_once_for_every_bench(tmp_path, monkeypatch):
    made = []

    def run_block(block, environment, folder):
        made.append(block)
        return {"figure": len(made)}

    monkeypatch.setattr(model_bench, "run_block", run_block)
    first, folder = model_bench.simulate_blocks(run_environment(tmp_path, "model", "tt"))
    second, again = model_bench.simulate_blocks(run_environment(tmp_path, "model_dc", "tt_dc_fs_0.25", "0.25"))
    assert sorted(made) == sorted(model_bench.BLOCKS)
    assert first == second and again == folder
    assert set(first) == set(model_bench.BLOCKS)


def test_a_held_block_is_left_to_its_holder(tmp_path, monkeypatch):
    import fcntl
    monkeypatch.setattr(model_bench, "run_block", lambda block, environment, folder: {"figure": 1})
    environment = run_environment(tmp_path, "model", "tt")
    folder = model_bench.shared_folder(environment)
    folder.mkdir(parents=True)
    with open(folder / "transfer1.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        assert model_bench.shared_figures("transfer1", environment, folder, wait=False) is None
    assert model_bench.shared_figures("transfer1", environment, folder, wait=False) == {"figure": 1}


def test_a_failed_block_is_made_again_by_the_next_bench(tmp_path, monkeypatch):
    environment = run_environment(tmp_path, "model", "tt")
    folder = model_bench.shared_folder(environment)
    folder.mkdir(parents=True)

    def fails(block, environment, folder):
        raise SpiceError("no convergence")

    monkeypatch.setattr(model_bench, "run_block", fails)
    with pytest.raises(SpiceError):
        model_bench.shared_figures("swing", environment, folder, wait=True)
    monkeypatch.setattr(model_bench, "run_block", lambda block, environment, folder: {"swing_v1": 1.7})
    assert model_bench.shared_figures("swing", environment, folder, wait=True) == {"swing_v1": 1.7}


# -----------------------------------------------------------------------------
# Amplifier noise from the .noise totals
# -----------------------------------------------------------------------------
TOTALS = """inoise_total = 1.0e-02
onoise_total = 9.0e-05
onoise_total.m.xota1.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-05
onoise_total.m.xota1.xm1.msky130_fd_pr__nfet_01v8.id = 2.9e-05
onoise_total.m.xota1.xm1.msky130_fd_pr__nfet_01v8.1overf = 1.0e-06
onoise_total.r.xota1.xr1.rsky130_fd_pr__res_high_po = 4.0e-05
onoise_total.r.xota1.xr1.rsky130_fd_pr__res_high_po.thermal = 4.0e-05
onoise_total.m.xnet1.xtop_p3.xm1.msky130_fd_pr__nfet_01v8 = 7.0e-05
onoise_total.m.xnet1.xtop_p3.xm1.msky130_fd_pr__nfet_01v8.id = 7.0e-05
"""


def test_amplifier_noise_sums_its_devices_once(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text(TOTALS)
    assert amplifier_noise(path, "xota1") == pytest.approx(3e-5 ** 2 + 4e-5 ** 2)
    assert amplifier_noise(path, "xnet1") == pytest.approx(7e-5 ** 2)


def test_amplifier_noise_without_the_amplifier_fails(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text(TOTALS)
    with pytest.raises(SpiceError):
        amplifier_noise(path, "xota2")
    with pytest.raises(SpiceError):
        amplifier_noise(tmp_path / "none.txt", "xota1")


# -----------------------------------------------------------------------------
# Start of the model_dc window
# -----------------------------------------------------------------------------
def test_window_start_reads_the_first_decision_of_the_window():
    steps, cycles = 20, 10
    period = 50e-9
    time = np.arange(cycles * steps) * period / steps
    index = np.arange(cycles * steps) // steps
    phase = np.arange(cycles * steps) % steps
    x1 = 0.01 * index
    x2 = -0.02 * index
    up = (index % 2 == 0).astype(float)
    wave = {
        "time": time,
        "v(clk)": np.where(phase < steps // 2, 1.8, 0.0),
        "v(up)": 1.8 * up, "v(dn)": np.zeros(len(time)),
        "v(vrefp)": np.full(len(time), 1.4), "v(vrefn)": np.full(len(time), 0.4),
        "v(xdut.x1p)": 0.9 + x1 / 2, "v(xdut.x1n)": 0.9 - x1 / 2,
        "v(xdut.x2p)": 0.9 + x2 / 2, "v(xdut.x2n)": 0.9 - x2 / 2,
        "v(xdut.xdac.tog)": np.where(index >= 5, 1.8, 0.0),
    }
    # clk starts high, so the rising edges open cycles 1 to 9, and a window
    # of four cycles opens at cycle 5, whose previous decision is cycle 4's
    start = window_start(wave, 1.8, 4)
    assert start.x1_fs == pytest.approx(0.05)
    assert start.x2_fs == pytest.approx(-0.10)
    assert (start.up, start.dn) == (1, 0)
    assert start.toggle == 1


# -----------------------------------------------------------------------------
# Level and reading of model_dc
# -----------------------------------------------------------------------------
def test_stated_level_comes_from_signoff_unless_given(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DC_FS", "-0.25")
    assert stated_level(None) == -0.25
    assert stated_level(0.85) == 0.85
    monkeypatch.delenv("SIGNOFF_DC_FS")
    with pytest.raises(ValueError):
        stated_level(None)
    monkeypatch.setenv("SIGNOFF_DC_FS", "a quarter")
    with pytest.raises(ValueError):
        stated_level(None)


@pytest.mark.parametrize("level", [0.253, -0.61])
def test_model_reading_of_the_ideal_loop_is_its_input(monkeypatch, level):
    from hued import model
    monkeypatch.setattr(model, "load_parameters", lambda path: model.ideal_parameters())
    reading = model_reading("unused.json", level, Start(0.1, -0.2, 0, 0, 0), 256, 1)
    assert reading.estimate_fs == pytest.approx(level, abs=1e-6)
    assert abs(reading.mean_fs - level) > 1e-6
