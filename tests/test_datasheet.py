# =============================================================================
# test_datasheet.py : datasheet tables on a small synthetic run
# =============================================================================

import shutil
from pathlib import Path

import pytest

from hued import datasheet
from hued.datasheet import Reading, Row

CASE = Path(__file__).parent / "cases" / "datasheet"
INTRO = ("The table below holds the specification's rows of `signoff run signoff/demo.toml` (run demo) "
         "at commit abc1234, whose last line was SIGNOFF FAIL.")


@pytest.fixture
def root(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def generate(root, output="datasheet.rst", readme="README.out.md"):
    return datasheet.main([str(root / "runs" / "demo"), "--root", str(root), "--commit", "abc1234",
                           "--template", str(root / "datasheet.rst.in"), "--output", str(root / output),
                           "--readme", str(root / "README.md"), "--readme-output", str(root / readme)])


def results(root):
    assert generate(root) == 0
    return (root / "README.out.md").read_text().splitlines()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# -----------------------------------------------------------------------------
# Table lines
# -----------------------------------------------------------------------------
def test_table_lines(root):
    lines = results(root)
    assert INTRO in lines
    assert "| row | limit | from | tt | ss_cold | ff_hot | status |" in lines
    assert "| delay (ns) | at most 4 | extracted | 2.03 | 4.50 | 1.82 | not met |" in lines
    assert "| margin (deg) | at least 55 | extracted | 73.8 | 87.8 | 62.3 | met |" in lines
    assert "| offset (mV) | at most 8 | extracted | 6.01 (sigma of 30 samples) |  |  | met |" in lines
    assert ("| power (mW) | at most 5 | extracted quantizer, clock generator, DAC decoder and first integrator, "
            "other blocks schematic | 4.49 |  |  | met |") in lines
    assert "- offset is the sigma of 30 mismatch samples at tt." in lines
    assert "- power is judged at tt alone (stated at 1.8 V and 27 C)." in lines
    assert ("| amp_offset_sigma (mV) | none (stretch) | extracted | 1.04 (sigma of 30 samples) |  |  "
            "| stretch, measured |") in lines


def test_project_rows_follow(root):
    lines = results(root)
    own = lines.index(INTRO.replace("specification's", "project's own"))
    assert lines.index(INTRO) < own < lines.index("| ron (ohm) | at most 2000 | extracted | 469 | 1661 | 315 | met |")


def test_open_row(root):
    lines = results(root)
    pending = "open in signoff/pending (not built: the behavioural model)"
    assert f"| sndr (dB) | at least 78 | model | not measured | not measured | not measured | {pending} |" in lines
    assert ("| sndr_stretch (dB) | at least 84 (stretch) | model | not measured | not measured | not measured "
            "| stretch, open as sndr in signoff/pending (not built: the behavioural model) |") in lines


# -----------------------------------------------------------------------------
# Worst value, in both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [(4.5, 2.0), (2.0, 4.5)])
def test_worst_of_maximum(values):
    row = Row("delay", "quantizer_decision.time_ns", "ns", maximum=4)
    readings = [Reading("tt", f"tt vdd={value}", value) for value in values]
    assert datasheet.cell(row, readings) == "4.50 (worst of 2)"
    assert datasheet.status(row, readings, None) == "not met"


@pytest.mark.parametrize("values", [(50.0, 60.0), (60.0, 50.0)])
def test_worst_of_minimum(values):
    row = Row("margin", "integrator1_loop.phase_margin_deg", "deg", minimum=55)
    readings = [Reading("tt", f"tt vdd={value}", value) for value in values]
    assert datasheet.cell(row, readings) == "50 (worst of 2)"
    assert datasheet.status(row, readings, None) == "not met"


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_corners_in_both_orders(root, order):
    values = root / "runs" / "demo" / "spec" / "values.csv"
    edit(values, "delay,tt,2.029256", f"delay,{order[0]},2.029256")
    edit(values, "delay,ff_hot,1.817632", f"delay,{order[1]},1.817632")
    tt, ff_hot = ("2.03", "1.82") if order[0] == "tt" else ("1.82", "2.03")
    assert f"| delay (ns) | at most 4 | extracted | {tt} | 4.50 | {ff_hot} | not met |" in results(root)


# -----------------------------------------------------------------------------
# Offset table
# -----------------------------------------------------------------------------
def offset_section(root):
    assert generate(root) == 0
    return (root / "datasheet.rst").read_text().split("3. DC accuracy")[1]


def test_offset_table(root):
    text = offset_section(root)
    assert ("The table below gives the offset from ``signoff run signoff/demo.toml`` (run demo) at commit "
            "abc1234 with 30 mismatch samples at tt, on the extracted netlist.") in text
    assert "   * - offset, sigma\n     - 1.04\n     - 1041\n     - at most 1.67\n" in text
    assert "   * - offset, mean\n     - -0.287\n     - -287\n     -\n" in text
    assert text.index("offset, sigma") < text.index("offset, mean")


def test_offset_ppm_of_corner_full_scale(root):
    edit(root / "signoff" / "demo.limits.toml", "params  = {vcm = 0.9, vrefp = 1.4, vrefn = 0.4}\n\n[[corner]]\nname    = \"ss_cold\"",
         "params  = {vcm = 0.9, vrefp = 1.65, vrefn = 0.15}\n\n[[corner]]\nname    = \"ss_cold\"")
    assert "   * - offset, sigma\n     - 1.04\n     - 694\n" in offset_section(root)


def test_offset_open_row(root):
    edit(root / "runs" / "demo" / "spec" / "values.csv", 'amp_offset_sigma,"tt, sigma of 30 samples",1.0412637,mV,schematic\n', "")
    edit(root / "runs" / "demo" / "report.json", '"spec.amp_offset_sigma": 1.0412637, ', "")
    (root / "signoff" / "pending").write_text((root / "signoff" / "pending").read_text()
                                              + "demo:spec:amp_offset_sigma   not run yet\n")
    text = offset_section(root)
    assert "   * - offset, sigma\n     - not measured\n     -\n     - at most 1.67\n" in text
    assert "30 mismatch samples at tt" in text


def test_offset_in_project_template(root):
    template = Path(__file__).parents[1] / "doc" / "datasheet.rst.in"
    assert datasheet.main([str(root / "runs" / "demo"), "--root", str(root), "--commit", "abc1234",
                           "--template", str(template), "--output", str(root / "datasheet.rst"),
                           "--readme", str(root / "README.md"), "--readme-output", str(root / "README.out.md")]) == 0
    text = (root / "datasheet.rst").read_text()
    section = text.split("6. DC accuracy")[1].split("7. Plots")[0]
    assert "   * - offset, sigma\n     - 1.04\n     - 1041\n     - at most 1.67\n" in section


def test_offset_rows_of_project():
    project = Path(__file__).parents[1]
    _, rows = datasheet.read_config(project / "signoff" / "hued.toml", project)
    run = datasheet.Run("hued", project, "signoff/hued.toml", "", [], rows, {}, {},
                        datasheet.read_goals(project / "signoff" / "hued.toml", project))
    found, chosen = datasheet.offset_rows([run])
    assert found is run and [row.statistic for row in chosen] == ["sigma", "mean"]
    assert all(row.samples == 30 and row.stretch for row in chosen)
    minimum, maximum = run.goals[f"spec.{chosen[0].name}"]
    assert minimum is None and maximum is not None


def test_sources_of_project_loop_runs():
    project = Path(__file__).parents[1]
    sources = {}
    for name in ("hued", "integrator1_schematic"):
        _, rows = datasheet.read_config(project / "signoff" / f"{name}.toml", project)
        sources[name] = {row.source for row in rows if row.bench == "integrator1_loop"}
    assert sources == {"hued": {"extracted"}, "integrator1_schematic": {"schematic"}}


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def fails(root, capsys, words):
    assert generate(root) == 1
    assert words in capsys.readouterr().err
    assert not (root / "datasheet.rst").exists() and not (root / "README.out.md").exists()


def test_missing_values(root, capsys):
    (root / "runs" / "demo" / "spec" / "values.csv").unlink()
    fails(root, capsys, "no values at")


@pytest.mark.parametrize("line, words", [("margin,tt,73.76,deg", "4 fields"),
                                         ("margin,tt,7x.76,deg,schematic", "is not a number"),
                                         ("margin,typical,73.76,deg,schematic", "names no corner"),
                                         ("margin,tt,73.76,mV,schematic", "unit 'mV'")])
def test_garbled_line(root, capsys, line, words):
    edit(root / "runs" / "demo" / "spec" / "values.csv", "margin,tt,73.76,deg,schematic", line)
    fails(root, capsys, words)


def test_row_without_line_or_pending(root, capsys):
    edit(root / "signoff" / "pending", "demo:spec:sndr", "demo:spec:other")
    fails(root, capsys, "row sndr has no line")


def test_unknown_bench(root, capsys):
    edit(root / "signoff" / "demo.toml", "switch_ron.input_ron_ohm", "mystery.input_ron_ohm")
    fails(root, capsys, "bench mystery has no source")


def test_report_of_another_run(root, capsys):
    edit(root / "runs" / "demo" / "report.json", '"spec.delay": 4.5', '"spec.delay": 3.9')
    fails(root, capsys, "from different runs")


def test_offset_without_sigma_row(root, capsys):
    edit(root / "signoff" / "demo.toml", 'figure    = "ota1_offset.offset_mv"\nunit      = "mV"\nstretch   = true\n'
         'samples   = 30\nstatistic = "sigma"', 'figure    = "ota1_offset.offset_mv"\nunit      = "mV"\nstretch   = true\n'
         'samples   = 30\nstatistic = "3sigma"')
    edit(root / "runs" / "demo" / "report.json", '"spec.amp_offset_sigma": 1.0412637, ', "")
    fails(root, capsys, "no run has a row with the sigma")


def test_offset_report_of_another_run(root, capsys):
    edit(root / "runs" / "demo" / "report.json", '"spec.amp_offset_sigma": 1.0412637', '"spec.amp_offset_sigma": 1.2')
    fails(root, capsys, "from different runs")


def test_offset_without_full_scale(root, capsys):
    edit(root / "signoff" / "demo.limits.toml", "params  = {vcm = 0.9, vrefp = 1.4, vrefn = 0.4}\n\n[[corner]]\nname    = \"ss_cold\"",
         "params  = {vcm = 0.9}\n\n[[corner]]\nname    = \"ss_cold\"")
    fails(root, capsys, "sets no vrefp and vrefn")


def test_missing_marker(root, capsys):
    edit(root / "README.md", "<!-- end of results -->", "")
    fails(root, capsys, "the README must hold")


# -----------------------------------------------------------------------------
# Output files
# -----------------------------------------------------------------------------
def test_readme_outside_markers_kept(root):
    before = (root / "README.md").read_text()
    assert generate(root) == 0
    after = (root / "README.out.md").read_text()
    head, tail = before.split(datasheet.BEGIN)[0], before.split(datasheet.END)[1]
    assert after.startswith(head + datasheet.BEGIN) and after.endswith(datasheet.END + tail)
    assert "| row | old | table |" not in after


def test_datasheet_header_and_fill(root):
    assert generate(root) == 0
    text = (root / "datasheet.rst").read_text()
    assert text.startswith("..\n") and "Generated by hued/datasheet.py" in text.split("\n\n")[0]
    assert "runs/demo/spec/values.csv" in text.split("\n\n")[0]
    assert "@corners@" not in text and "@results@" not in text and "@offset@" not in text
    assert "     - 1.62\n     - -40\n     - high\n" in text


def test_deterministic(root):
    assert generate(root, "first.rst", "first.md") == 0
    assert generate(root, "second.rst", "second.md") == 0
    assert (root / "first.rst").read_bytes() == (root / "second.rst").read_bytes()
    assert (root / "first.md").read_bytes() == (root / "second.md").read_bytes()
