import shutil
from pathlib import Path

import pytest

from ravdrive import datasheet, deck, records

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
SPECS = [
    {"name": "gain", "figure": "slice.gain_db", "min": 3, "unit": "dB"},
    {"name": "dc_error", "figure": "slice.dc_error_mv", "max": 30, "unit": "mV"},
    {"name": "startup", "figure": "startup.dc_error_mv", "max": 30, "unit": "mV"},
    {"name": "startup_recovery", "figure": "startup.recovery_us", "max": 5, "unit": "us"},
    {"name": "gain_sigma", "figure": "slice.gain_db", "samples": 30, "statistic": "sigma", "max": 0.3, "unit": "dB"},
    {"name": "wake_gain", "figure": "wake.gain_error_db", "max": 0.5, "unit": "dB", "corners": ["tt"],
     "at": {"wake_count": [0, 15]}},
    {"name": "power", "figure": "slice.supply_mw", "max": 15, "unit": "mW", "corners": ["tt"]},
    {"name": "sequencer_bench", "figure": "sequencer.failures", "max": 0, "corners": ["tt"]},
]
PENDING = {"sequencer_bench": "the sequencer's self-checking bench is not built yet"}


def config(goals=()):
    corners = [{"name": name, "process": name[:2]} for name in CORNERS]
    return {"name": "case", "corners": corners, "specs": SPECS, "goals": list(goals)}


@pytest.fixture
def spec_folder(tmp_path):
    for bench in ("slice", "startup", "wake", "sequencer"):
        (tmp_path / bench / "tt").mkdir(parents=True)
        shutil.copy(CASES / "datasheet_cells.spice", tmp_path / bench / "tt" / "cells.spice")
    return tmp_path


def values_file(tmp_path, change=None, lines=None):
    text = (CASES / "datasheet_values.csv").read_text()
    if change:
        assert change[0] in text
        text = text.replace(*change)
    if lines:
        header, *rest = text.splitlines()
        text = "\n".join([header] + lines(rest)) + "\n"
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def judged(tmp_path, spec_folder, pending=PENDING, **changes):
    entries = datasheet.read_values(values_file(tmp_path, **changes), CORNERS)
    return datasheet.judge_rows(config(), entries, pending, spec_folder)


def table_row(table, name):
    """The cells of the list-table row that starts with name."""
    lines = table.splitlines()
    start = lines.index(f"   * - {name}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


def test_each_figure_lands_under_its_corner(tmp_path, spec_folder):
    lines = judged(tmp_path, spec_folder)
    table = datasheet.rows_table(config(), lines, "a test run", CORNERS, datasheet.source_keys([(config(), lines)]))
    gain = table_row(table, "gain")
    assert gain[:2] == ["at least 3", "dB"]
    assert gain[2:7] == ["8.399", "8.049", "8.118", "7.107", "9.586"]
    assert gain[7] == "7.107"
    dc_error = table_row(table, "dc_error")
    assert dc_error[:7] == ["at most 30", "mV", "4.95", "3.75", "5.099", "3.846", "5.857"]
    assert table_row(table, "power")[2:7] == ["7.846", "", "", "", ""]


def test_worst_takes_the_least_for_a_lower_limit_and_the_greatest_for_an_upper_in_any_order():
    for values in ([8.0, 7.1, 9.6], [9.6, 7.1, 8.0]):
        assert datasheet.worst({"name": "gain", "min": 3}, values) == 7.1
        assert datasheet.worst({"name": "error", "max": 30}, values) == 9.6


def test_worst_of_the_run_does_not_depend_on_the_order_of_its_file(tmp_path, spec_folder):
    forward = {line["spec"]["name"]: line["worst"] for line in judged(tmp_path, spec_folder)}
    backward = {line["spec"]["name"]: line["worst"] for line in judged(tmp_path, spec_folder, lines=lambda rest: rest[::-1])}
    assert forward == backward
    assert forward["gain"] == pytest.approx(7.10679)
    assert forward["dc_error"] == pytest.approx(5.85666)
    assert forward["startup"] == pytest.approx(0.441988)


def test_rows_with_conditions_and_samples_get_a_line_each(tmp_path, spec_folder):
    lines = judged(tmp_path, spec_folder)
    conditions = [(line["spec"]["name"], line["condition"]) for line in lines]
    assert ("wake_gain", "wake_count=0") in conditions and ("wake_gain", "wake_count=15") in conditions
    assert ("gain_sigma", "sigma of 30 samples") in conditions
    startup = next(line for line in lines if line["spec"]["name"] == "startup")
    assert startup["values"]["ss_cold"] == [0.368732, 0.441988]


def test_a_row_that_is_pending_and_not_run_is_said_to_be_not_measured(tmp_path, spec_folder):
    line = next(line for line in judged(tmp_path, spec_folder) if line["spec"]["name"] == "sequencer_bench")
    assert line["worst"] is None
    assert line["cells"] == {"tt": "not measured"}
    assert "not measured in this run" in line["source"] and "not built yet" in line["source"]


def test_a_pending_row_with_a_figure_shows_it(tmp_path, spec_folder):
    lines = judged(tmp_path, spec_folder, lines=lambda rest: rest + ["sequencer_bench,tt,0,,schematic"])
    line = next(line for line in lines if line["spec"]["name"] == "sequencer_bench")
    assert line["worst"] == 0 and line["cells"] == {"tt": "0"}


def test_a_missing_row_that_is_not_pending_fails(tmp_path, spec_folder):
    with pytest.raises(datasheet.DatasheetError, match="power"):
        judged(tmp_path, spec_folder, lines=lambda rest: [line for line in rest if not line.startswith("power,")])


def test_a_missing_corner_fails(tmp_path, spec_folder):
    with pytest.raises(datasheet.DatasheetError, match="no figure at fs_cold"):
        judged(tmp_path, spec_folder, change=("dc_error,fs_cold,5.85666,mV,schematic\n", ""))


def test_a_missing_condition_fails(tmp_path, spec_folder):
    with pytest.raises(datasheet.DatasheetError, match="wake_count=15"):
        judged(tmp_path, spec_folder, change=("wake_gain,tt wake_count=15,0.00073668,dB,schematic\n", ""))


def test_a_figure_at_a_corner_that_the_row_does_not_ask_for_fails(tmp_path, spec_folder):
    with pytest.raises(datasheet.DatasheetError, match="does not ask for"):
        judged(tmp_path, spec_folder, lines=lambda rest: rest + ["power,ss_cold,6.2,mW,schematic"])


def test_a_wrong_unit_fails(tmp_path, spec_folder):
    with pytest.raises(datasheet.DatasheetError, match="'mV' in the run"):
        judged(tmp_path, spec_folder, change=("gain,tt,8.39895,dB", "gain,tt,8.39895,mV"))


@pytest.mark.parametrize("change", [("8.39895", "8.39x"), ("8.39895", "nan"), ("8.39895", ""), ("8.39895", "inf"),
                                    ("tt wake_count=0", "tt wake_count"), ("gain,ss_cold", "gain,ss_hot"),
                                    ("power,tt,7.84557,mW,schematic", "power,tt,7.84557,mW"),
                                    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist")])
def test_a_garbled_value_fails(tmp_path, spec_folder, change):
    with pytest.raises(datasheet.DatasheetError):
        judged(tmp_path, spec_folder, change=change)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


def test_a_row_that_the_configuration_does_not_hold_fails(tmp_path, spec_folder):
    with pytest.raises(datasheet.DatasheetError, match="does not hold"):
        judged(tmp_path, spec_folder, lines=lambda rest: rest + ["noise,tt,3,dB,schematic"])


def test_a_bench_without_its_netlist_fails(tmp_path, spec_folder):
    shutil.rmtree(spec_folder / "startup")
    with pytest.raises(datasheet.DatasheetError, match="no runs of bench startup"):
        judged(tmp_path, spec_folder)


def test_the_source_names_the_extracted_and_the_schematic_cells(tmp_path, spec_folder):
    cells = deck.netlist_sources(CASES / "datasheet_cells.spice")
    assert cells == {"ravdrive_driver": "the project", "ravdrive_bias": None}
    assert deck.describe(cells) == "driver extracted (fingers merged), bias schematic"
    assert deck.describe({"ravdrive_driver": "Magic"}) == "extracted layout (one device per finger)"
    assert deck.describe({"ravdrive_bias": None}) == "schematic"
    with pytest.raises(datasheet.DatasheetError, match="netlist"):
        judged(tmp_path, spec_folder, change=("power,tt,7.84557,mW,schematic", "power,tt,7.84557,mW,layout"))


def test_goal_is_worked_out_on_the_worst_figures(tmp_path, spec_folder):
    lines = judged(tmp_path, spec_folder)
    goal = {"figure": "spread", "value": "max(spec.gain, spec.power) - min(spec.gain, spec.power)", "max": 4}
    [(_, value)] = datasheet.goal_figures(config([goal]), lines)
    assert value == pytest.approx(7.84557 - 7.10679)
    goal = {"figure": "spread", "value": "spec.sequencer_bench - spec.gain", "max": 4}
    with pytest.raises(datasheet.DatasheetError, match="sequencer_bench"):
        datasheet.goal_figures(config([goal]), lines)


def test_startup_table_keeps_the_order_of_the_starts(tmp_path, spec_folder):
    table = datasheet.startup_table(judged(tmp_path, spec_folder), "a test run", CORNERS)
    assert table_row(table, "ss_cold") == ["4.11", "3.30", "0.37", "0.44"]


def test_the_configurations_of_the_project_load():
    configs = [datasheet.load_config(ROOT, path) for path in datasheet.CONFIGS]
    assert [corner["name"] for corner in configs[0]["corners"]] == CORNERS
    assert [corner["name"] for corner in configs[1]["corners"]] == CORNERS
    for spec in configs[0]["specs"] + configs[1]["specs"]:
        datasheet.limit_text(spec)
    datasheet.read_pending(ROOT / datasheet.PENDING)


def test_pending_rows_are_read_by_their_row_and_other_keys_are_left_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ravdrive:spec:gain     3 dB short at ss_cold\nravdrive:goals:area  over\ncrossed_case  a study\n")
    assert datasheet.read_pending(path) == {"gain": "3 dB short at ss_cold"}


@pytest.mark.parametrize("value, text", [(8.39895, "8.399"), (0.00028559, "0.0002856"), (147.024, "147"),
                                         (425.079, "425.1"), (3.2e-6, "3.200e-06")])
def test_figures_are_shown_with_four_digits(value, text):
    assert datasheet.shown(value) == text


def wake_rows(skip=None):
    rows = []
    for corner in records.CORNERS:
        for sign in records.WAKE_SIGNS:
            rows += [{"corner": corner, "offset_sign": sign, "record": "release_ns", "at": "", "value": 125.08},
                     {"corner": corner, "offset_sign": sign, "record": "ready_ns", "at": "", "value": 425.08},
                     {"corner": corner, "offset_sign": sign, "record": "ready_error_db", "at": "", "value": 0.02}]
            for count in records.WAKE_COUNTS:
                error = 2.0 * 0.7 ** count * (2 if (corner, sign) == ("ss_cold", "1") else 1)
                rows.append({"corner": corner, "offset_sign": sign, "record": "count_error_db", "at": str(count), "value": error})
            rows.append({"corner": corner, "offset_sign": sign, "record": "track_db", "at": "0.00", "value": -40.0})
    return [row for row in rows if row != skip]


def test_wake_record_reads_back_and_gives_the_smallest_count(tmp_path):
    path = tmp_path / "wake.csv"
    path.write_text(records.write_wake_csv(wake_rows(), "abc1234", "core extracted"))
    source, runs = records.read_wake(path)
    assert "abc1234" in source and source.startswith("generated by make wake")
    assert runs[("ss_cold", "1")]["count_error_db"][3] == pytest.approx(4 * 0.7 ** 3, rel=1e-5)
    text = datasheet.wake_count_table((source, runs), 12, CORNERS)
    assert table_row(text, "0")[1] == "4"
    # the worst run needs 4 0.7^N <= 0.5, so N = 6, where the other runs alone would need 4
    assert "is 6, against the floor of 12" in text


def test_wake_record_without_a_count_fails(tmp_path):
    path = tmp_path / "wake.csv"
    skipped = {"corner": "ff_hot", "offset_sign": "-1", "record": "count_error_db", "at": "9", "value": 2.0 * 0.7 ** 9}
    rows = wake_rows(skip=skipped)
    assert len(rows) == len(wake_rows()) - 1
    path.write_text(records.write_wake_csv(rows, "abc1234", "core extracted"))
    with pytest.raises(records.RecordError, match="ff_hot"):
        records.read_wake(path)


@pytest.mark.parametrize("change", [(",0.02\n", ",0.02x\n"), (",0.02\n", ",nan\n"), ("# generated by make wake", "# wake"),
                                    ("count_error_db,9,", "count_error_db,nine,")])
def test_garbled_wake_record_fails(tmp_path, change):
    path = tmp_path / "wake.csv"
    text = records.write_wake_csv(wake_rows(), "abc1234", "core extracted")
    assert change[0] in text
    path.write_text(text.replace(*change, 1))
    with pytest.raises(records.RecordError):
        records.read_wake(path)


def test_missing_wake_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="make wake"):
        records.read_wake(tmp_path / "wake.csv")


def test_ranges_record_without_a_corner_fails(tmp_path):
    text = (ROOT / "doc" / "ranges.csv").read_text()
    source, conditions, table = datasheet.read_ranges(ROOT / "doc" / "ranges.csv", CORNERS)
    assert "make ranges" in source and len(conditions) == 6
    path = tmp_path / "ranges.csv"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("sf_hot,flo=700meg")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="flo=700meg at sf_hot"):
        datasheet.read_ranges(path, CORNERS)
    path.write_text(text.replace("# generated by make ranges", "# made by hand"))
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        datasheet.read_ranges(path, CORNERS)


@pytest.mark.parametrize("run", ["the clean-clone CI run at commit abc1234", " "])
def test_generator_without_a_run_writes_nothing(tmp_path, run):
    out = tmp_path / "out"
    assert datasheet.main(["--build", str(tmp_path / "build"), "--run", run, "--out", str(out)]) == 1
    assert not out.exists()


def test_the_floor_comes_from_the_rtl(tmp_path):
    assert records.sequencer_floor(ROOT / "rtl" / "ravdrive_seq.sv") == 12
    path = tmp_path / "sequencer.sv"
    path.write_text("module sequencer #(parameter int RELEASE_CLOCKS = 5) ();\nendmodule\n")
    with pytest.raises(records.RecordError, match="FLOOR"):
        records.sequencer_floor(path)


def test_a_logic_bench_without_a_netlist_is_named_as_logic(tmp_path, spec_folder):
    (spec_folder / "sequencer" / "tt" / "cells.spice").unlink()
    benches = {name: {"name": name, "deck": f"benches/{name}.sp"} for name in ("slice", "startup", "wake")}
    benches["sequencer"] = {"name": "sequencer", "command": "make sequencer", "no_corners": "logic is simulated once"}
    entries = datasheet.read_values(values_file(tmp_path, lines=lambda rest: rest + ["sequencer_bench,tt,0,,schematic"]), CORNERS)
    lines = datasheet.judge_rows({**config(), "benches": benches}, entries, PENDING, spec_folder)
    line = next(line for line in lines if line["spec"]["name"] == "sequencer_bench")
    assert line["source"] == "logic, no transistor netlist (sequencer bench)" and line["worst"] == 0
    del benches["sequencer"]
    with pytest.raises(datasheet.DatasheetError, match="does not define"):
        datasheet.judge_rows({**config(), "benches": benches}, entries, PENDING, spec_folder)


FLOW_LOG = """setup_slack_slow_ns = 7.99
setup_slack_fast_ns = 8.63
hold_slack_slow_ns = 0.532
hold_slack_fast_ns = 0.1425
route_violations = 0
cells = 62
core_area_um2 = 1489
off_power_slow_uw = 0.385
off_current_slow_ua = 0.2406
leakage_slow_nw = 343.2
off_power_fast_uw = 0.06791
off_current_fast_ua = 0.03482
leakage_fast_nw = 0.4342
off_power_hot_uw = 0.7332
off_current_hot_ua = 0.376
leakage_hot_nw = 660.5
"""


def flow_folder(tmp_path, text):
    folder = tmp_path / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path / "spec"


def test_logic_table_puts_each_corner_in_its_column(tmp_path):
    table = datasheet.logic_table(flow_folder(tmp_path, FLOW_LOG), "a run")
    hold = table_row(table, "worst hold slack (ns)")
    assert hold[:2] == ["0.532", "0.1425"]
    current = table_row(table, "off current, en low and clk running (uA)")
    assert current == ["0.2406", "0.03482", "0.376"]
    assert "62 standard cells" in table


def test_logic_table_without_a_figure_fails(tmp_path):
    text = FLOW_LOG.replace("off_current_hot_ua = 0.376\n", "")
    with pytest.raises(datasheet.DatasheetError, match="off_current_hot_ua"):
        datasheet.logic_table(flow_folder(tmp_path, text), "a run")


def test_logic_table_with_a_garbled_figure_fails(tmp_path):
    text = FLOW_LOG.replace("hold_slack_fast_ns = 0.1425", "hold_slack_fast_ns = 0.14.25")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logic_table(flow_folder(tmp_path, text), "a run")
