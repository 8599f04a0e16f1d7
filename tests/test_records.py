# ==============================================================================
# test_records.py   model and linearity records of doc/record.py
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load("record", ROOT / "doc" / "record.py")
datasheet = load("datasheet", ROOT / "doc" / "datasheet.py")
RecordError = record.RecordError


@pytest.fixture
def records(tmp_path, monkeypatch):
    folder = tmp_path / "records"
    monkeypatch.setattr(record, "RECORDS", folder)
    monkeypatch.setattr(record, "LINEARITY_MD", tmp_path / "linearity.md")
    return folder


def bench_log(codes=range(4), tail="peak_gain_err_db = 0.0300\n"):
    lines = ["view: extracted, model step 50 ps"]
    for code in codes:
        lines += [f"code = {code}", f"gain_peak_db_code{code} = {27.8 - 0.7 * code:.4f}",
                  f"peak_mhz_code{code} = {480 - 50 * code:.1f}", f"model_peak_gain_db = {27.79 - 0.7 * code:.4f}"]
    lines += ["fit_code = 1", "a3_per_v2 = -0.71901", "a5_per_v4 = -162.29"]
    return "\n".join(lines) + "\n" + tail


def run_folder(tmp_path, corner, log):
    folder = tmp_path / "runs" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.param MC_MM_SWITCH=0\n")
    (folder / "command.log").write_text(log)
    return folder


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def test_merge_keeps_other_corners(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("corner,code,transistor_peak_db,model_peak_db\n"
                    "ss_cold,0,25.0,25.1\nss_cold,1,24.0,24.1\ntt,0,20.0,20.0\n")
    record.merge(path, record.MODEL_HEADER, "tt", [("tt", 0, "27.8", "27.7"), ("tt", 1, "26.9", "26.8")], CORNERS)
    assert path.read_text().splitlines() == [
        "corner,code,transistor_peak_db,model_peak_db",
        "tt,0,27.8,27.7", "tt,1,26.9,26.8", "ss_cold,0,25.0,25.1", "ss_cold,1,24.0,24.1"]


@pytest.mark.parametrize("text", [
    "corner,code,model_peak_db\ntt,0,27.7\n",
    "corner,code,transistor_peak_db,model_peak_db\ntt,0,27.7\n",
    "corner,code,transistor_peak_db,model_peak_db\nhot,0,27.8,27.7\n",
])
def test_merge_into_a_garbled_record_fails_and_writes_nothing(tmp_path, text):
    path = tmp_path / "model.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        record.merge(path, record.MODEL_HEADER, "tt", [("tt", 0, "27.8", "27.7")], CORNERS)
    assert path.read_text() == text


# ------------------------------------------------------------------------------
# Model record
# ------------------------------------------------------------------------------

def test_model_peaks_from_the_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(bench_log())
    transistor, model = record.model_peaks(path)
    assert transistor == {0: 27.8, 1: 27.1, 2: 26.4, 3: pytest.approx(25.7)}
    assert model == {0: 27.79, 1: 27.09, 2: 26.39, 3: pytest.approx(25.69)}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("model_peak_gain_db = 27.0900", "model_peak_gain_db = 27.09x"),
    lambda text: text.replace("model_peak_gain_db = 27.0900", "model_peak_gain_db 27.09"),
    lambda text: text.replace("code = 2\n", "code = 7\n"),
    lambda text: text.replace("code = 2\n", ""),
    lambda text: "model_peak_gain_db = 27.0\n" + text,
])
def test_garbled_log_fails(tmp_path, damage):
    path = tmp_path / "command.log"
    path.write_text(damage(bench_log()))
    with pytest.raises(RecordError):
        record.model_peaks(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        record.model_peaks(tmp_path / "command.log")


def test_model_record_is_read_by_the_datasheet(tmp_path, records):
    record.model(run_folder(tmp_path, "tt", bench_log()), "tt")
    rows = datasheet.read_record(records / "model.csv", datasheet.model_columns(CORNERS))
    assert [(row["corner"], row["code"]) for row in rows] == [("tt", code) for code in range(4)]
    assert rows[3]["model_peak_db"] - rows[3]["transistor_peak_db"] == pytest.approx(-0.01)


def test_failed_run_records_what_it_printed_then_fails(tmp_path, records):
    records.mkdir()
    (records / "model.csv").write_text("corner,code,transistor_peak_db,model_peak_db\n"
                                       "tt,0,1.0,1.0\ntt,3,1.0,1.0\nff_cold,0,29.1,29.1\n")
    folder = run_folder(tmp_path, "tt", bench_log(range(2), "error: the Verilator build failed\n"))
    with pytest.raises(RecordError, match="2 of 4 codes.*Verilator"):
        record.model(folder, "tt")
    lines = (records / "model.csv").read_text().splitlines()
    assert lines[1:] == ["tt,0,27.8000,27.7900", "tt,1,27.1000,27.0900", "ff_cold,0,29.1,29.1"]


def test_run_of_another_corner_fails(tmp_path, records):
    with pytest.raises(RecordError, match="ss_cold"):
        record.model(run_folder(tmp_path, "ss_cold", bench_log()), "tt")
    assert not (records / "model.csv").exists()


# ------------------------------------------------------------------------------
# Linearity record
# ------------------------------------------------------------------------------

def linearity_files(folder, corner, iip3=-6.0, gain=30.0):
    """Straight lines meeting at iip3 below -44 dBm, IM3 of slope 5 above, and a gain falling 0.1 dB a dB."""
    lines = ["corner,source,pin_dbm,fund_dbm,im3_dbm"]
    for source, levels in (("transistor", (-45, -40, -35)), ("model", range(-50, -24))):
        for level in levels:
            im3 = 3 * level + gain - 2 * iip3 + 2 * max(0, level + 44)
            lines.append(f"{corner},{source},{level:.3f},{level + gain:.3f},{im3:.3f}")
    (folder / "linearity.csv").write_text("\n".join(lines) + "\n")
    (folder / "linearity_upper.csv").write_text("\n".join(lines) + "\n")
    gains = ["corner,source,pin_dbm,gain_db"] + [f"{corner},model,{level:.3f},{27 - 0.1 * (level + 50):.4f}"
                                                  for level in numpy.arange(-50.0, -9.9, 0.25)]
    (folder / "compression.csv").write_text("\n".join(gains) + "\n")


def test_linearity_record_and_document(tmp_path, records):
    for corner, iip3 in (("ss_cold", -9.0), ("tt", -6.0)):
        folder = run_folder(tmp_path, corner, bench_log())
        linearity_files(folder, corner, iip3)
        record.linearity(folder, corner)

    rows = datasheet.read_record(records / "linearity.csv", datasheet.linearity_columns(CORNERS))
    assert [row["corner"] for row in rows] == ["tt"] * 29 + ["ss_cold"] * 29
    document = " ".join((tmp_path / "linearity.md").read_text().split())
    assert document.index("## 2 Corner tt") < document.index("## 3 Corner ss_cold")
    assert "| IIP3 from the slope-3 run | -6.00 dBm | -50 to -44 dBm, 7 points |" in document
    assert "| IIP3 from the slope-3 run | -9.00 dBm | -50 to -44 dBm, 7 points |" in document
    assert document.count("| input P1dB, single tone | -40.00 dBm |") == 2


def test_linearity_without_the_sweep_fails(tmp_path, records):
    folder = run_folder(tmp_path, "tt", bench_log())
    with pytest.raises(RecordError, match="MODEL_LINEARITY"):
        record.linearity(folder, "tt")
    assert not (records / "linearity.csv").exists()


def test_linearity_with_a_missing_level_fails(tmp_path, records):
    folder = run_folder(tmp_path, "tt", bench_log())
    linearity_files(folder, "tt")
    path = folder / "linearity.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if ",model,-30.000," not in line))
    with pytest.raises(RecordError, match="model levels"):
        record.linearity(folder, "tt")


def test_linearity_garbled_number_fails(tmp_path, records):
    folder = run_folder(tmp_path, "tt", bench_log())
    linearity_files(folder, "tt")
    path = folder / "linearity.csv"
    path.write_text(path.read_text().replace("tt,model,-30.000,0.000,", "tt,model,-30.000,nan,"))
    with pytest.raises(RecordError, match="finite"):
        record.linearity(folder, "tt")


# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------

CROSSED_BENCHES = "startup cap"


@pytest.fixture
def crossed_files(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "RECORDS", tmp_path / "records")
    monkeypatch.setattr(record, "CROSSED_MD", tmp_path / "crossed.md")
    return tmp_path / "runs"


def crossed_table(kept, corner, worst, status=None):
    """signoff's table of one corner for the startup and cap rows, worst values by row."""
    status = status or {}
    rows = record.crossed_rows(CROSSED_BENCHES.split())
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        value = worst[row.name]
        lines.append(f"| {row.about} | limit | {value} | {row.unit} | {corner} | {value} | {value} "
                     f"| {status.get(row.name, 'met on the schematic')} |")
    folder = kept / corner / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("\n".join(lines) + "\n")


WORST = {"idd": 12.5, "startup": 0.91, "cap_code0": 1.13, "cap_code3": 2.27, "rin": 14.2, "rbank_open": 85.0}


def test_crossed_record_of_two_corners(crossed_files):
    crossed_table(crossed_files, "fs_hot", WORST)
    crossed_table(crossed_files, "ss_cold_low", WORST | {"rbank_open": 79.88},
                  {"rbank_open": "missed on the schematic"})
    record.crossed(crossed_files, "ss_cold_low fs_hot", CROSSED_BENCHES)

    lines = (crossed_files.parent / "records" / "crossed.csv").read_text().splitlines()
    assert lines[0] == "corner,row,worst,unit,status"
    assert "ss_cold_low,idd,12.5,mA,not held here" in lines
    assert "ss_cold_low,rbank_open,79.88,kOhm,missed on the schematic" in lines
    assert "fs_hot,startup,0.91,us,met on the schematic" in lines
    assert len(lines) == 1 + 2 * len(WORST)
    document = (crossed_files.parent / "crossed.md").read_text()
    assert "| rbank_open | ss_cold_low | 79.88 | missed on the schematic |" in " ".join(document.split())
    assert "(12.5)" in document


def test_crossed_record_is_read_by_the_datasheet(crossed_files):
    crossed_table(crossed_files, "fs_hot", WORST)
    crossed_table(crossed_files, "sf_hot", WORST | {"startup": 0.95, "rin": 13.0})
    record.crossed(crossed_files, "fs_hot sf_hot", CROSSED_BENCHES)
    records = datasheet.read_record(crossed_files.parent / "records" / "crossed.csv", datasheet.crossed_columns())
    assert {(entry["corner"], entry["row"]) for entry in records} >= {("sf_hot", "rin"), ("fs_hot", "idd")}


@pytest.mark.parametrize("order", [("fs_hot", "sf_hot"), ("sf_hot", "fs_hot")])
def test_crossed_summary_takes_the_worst_corner_in_either_order(crossed_files, order):
    crossed_table(crossed_files, "fs_hot", WORST | {"startup": 0.95, "rin": 14.9})
    crossed_table(crossed_files, "sf_hot", WORST | {"startup": 0.90, "rin": 13.0})
    record.crossed(crossed_files, " ".join(order), CROSSED_BENCHES)
    results = type("Results", (), {})()
    _, _, results.rows = datasheet.read_config(datasheet.CONFIG)
    results.crossed = datasheet.read_record(crossed_files.parent / "records" / "crossed.csv",
                                            datasheet.crossed_columns())
    summary = {row.name: (picked, at, missed) for row, picked, at, missed, _ in datasheet.crossed_summary(results)}
    assert summary["startup"] == (0.95, "fs_hot", [])
    assert summary["rin"] == (13.0, "sf_hot", [])
    assert "idd" not in summary


def test_crossed_corner_without_a_table_is_recorded_then_fails(crossed_files):
    crossed_table(crossed_files, "fs_hot", WORST)
    with pytest.raises(RecordError, match="no table at sf_hot"):
        record.crossed(crossed_files, "fs_hot sf_hot", CROSSED_BENCHES)
    assert (crossed_files.parent / "records" / "crossed.csv").is_file()
    assert "| sf_hot |" in (crossed_files.parent / "crossed.md").read_text()


def test_crossed_garbled_worst_fails(crossed_files):
    crossed_table(crossed_files, "fs_hot", WORST | {"rin": "14,2"})
    with pytest.raises(RecordError):
        record.crossed(crossed_files, "fs_hot", CROSSED_BENCHES)


def test_crossed_table_missing_a_row_fails(crossed_files):
    crossed_table(crossed_files, "fs_hot", WORST)
    path = crossed_files / "fs_hot" / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "parallel resistance into" not in line))
    with pytest.raises(RecordError, match="lists 5 rows"):
        record.crossed(crossed_files, "fs_hot", CROSSED_BENCHES)


def test_crossed_unknown_corner_fails(crossed_files):
    with pytest.raises(RecordError, match="ss_mild"):
        record.crossed(crossed_files, "ss_mild", CROSSED_BENCHES)


# ------------------------------------------------------------------------------
# Phase over the corner grid
# ------------------------------------------------------------------------------

def grid_runs(kept, view, phases, samples=None):
    """Balun run folders of one view, a signed phase by run name."""
    for run, value in phases.items():
        folder = kept / view / "spec" / "balun" / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"phase_signed_deg = {value}\nphase_err_deg = {abs(value)}\n")


def grid_phases(offset=0.0):
    return {name: offset + 0.01 * index for index, name in enumerate(record.grid_names())}


@pytest.mark.parametrize("low_view", ["schematic", "extracted"])
def test_phase_ends_take_either_view(tmp_path, capsys, low_view):
    names = record.grid_names()
    for view in record.PHASE_VIEWS:
        phases = grid_phases()
        if view == low_view:
            phases[names[40]] = -4.0
        else:
            phases[names[70]] = 4.5
        grid_runs(tmp_path, view, phases)
    record.phase_ends(tmp_path, "2")
    ends = capsys.readouterr().out.strip().split(",")
    assert ends[0] == names[40] and names[70] in ends and len(ends) == 4


def test_phase_grid_record(tmp_path, records):
    names = record.grid_names()
    for view in record.PHASE_VIEWS:
        grid_runs(tmp_path, view, grid_phases())
        grid_runs(tmp_path, f"{view}_seeds", {f"{names[3]}_sample_{seed}": seed - 10.5 for seed in range(1, 31)})
    record.phase_grid(tmp_path)
    lines = (records / "phase_grid.csv").read_text().splitlines()
    assert lines[0] == "corner,view,seeds,least_deg,greatest_deg"
    assert len(lines) == 1 + 2 * len(names) + 2
    assert f"{names[3]},extracted,30,-9.500,19.500" in lines
    read = datasheet.read_record(records / "phase_grid.csv", datasheet.phase_grid_columns())
    assert sum(entry["seeds"] == 30 for entry in read) == 2


def test_phase_grid_record_of_another_view_fails_in_the_datasheet(tmp_path):
    path = tmp_path / "phase_grid.csv"
    path.write_text("corner,view,seeds,least_deg,greatest_deg\ntt_180_27_nom,layout,0,0.1,0.1\n")
    with pytest.raises(datasheet.DatasheetError, match="neither schematic nor extracted"):
        datasheet.read_record(path, datasheet.phase_grid_columns())


def test_phase_grid_missing_corner_fails(tmp_path, records):
    for view in record.PHASE_VIEWS:
        phases = grid_phases()
        if view == "extracted":
            phases.pop(record.grid_names()[5])
        grid_runs(tmp_path, view, phases)
    with pytest.raises(RecordError, match="extracted grid run gives no phase"):
        record.phase_grid(tmp_path)
    assert not (records / "phase_grid.csv").exists()


def test_phase_grid_garbled_log_fails(tmp_path, records):
    for view in record.PHASE_VIEWS:
        grid_runs(tmp_path, view, grid_phases())
    log = tmp_path / "schematic" / "spec" / "balun" / record.grid_names()[0] / "run.log"
    log.write_text("phase_signed_deg = 1,5\n")
    with pytest.raises(RecordError):
        record.phase_grid(tmp_path)


def test_crossed_row_without_a_value_is_recorded_then_fails(crossed_files):
    crossed_table(crossed_files, "fs_hot", WORST | {"startup": ""}, {"startup": "not measured"})
    with pytest.raises(RecordError, match="no value for startup at fs_hot"):
        record.crossed(crossed_files, "fs_hot", CROSSED_BENCHES)
    lines = (crossed_files.parent / "records" / "crossed.csv").read_text().splitlines()
    assert "fs_hot,startup,,us,not measured" in lines
    assert "| startup | fs_hot | none | not measured |" in " ".join((crossed_files.parent / "crossed.md").read_text().split())
