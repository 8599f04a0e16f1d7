# ==============================================================================
# test_surround_records.py   supply and blocker records of doc/record.py
# ==============================================================================

import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load("record", ROOT / "doc" / "record.py")
RecordError = record.RecordError


@pytest.fixture
def records(tmp_path, monkeypatch):
    folder = tmp_path / "records"
    monkeypatch.setattr(record, "RECORDS", folder)
    return folder


def supply_log(signal=26.7, gains=((1, 1.8, -7.0), (100, 9.0, -7.1), (403.5, 9.5, -8.1))):
    lines = ["code = 1", f"signal_gain_db = {signal}"]
    for frequency, dm, cm in gains:
        lines += [f"f_mhz = {frequency}", f"dm_gain_db = {dm}", f"cm_gain_db = {cm}",
                  f"dm_rejection_db = {signal - dm:.4f}", f"cm_rejection_db = {signal - cm:.4f}"]
    return "\n".join(lines) + "\n"


def blocker_log(levels=(-40, -30, -20), losses=(0.0, 0.4, 2.0), tail=None):
    lines = []
    for level, loss in zip(levels, losses):
        lines += [f"blocker_dbm = {level:.4f}", f"tone_gain_db = {26.9 - loss:.4f}", f"desense_db = {loss:.4f}",
                  f"vmax_v = {1.83 + 0.01 * (level + 40):.4f}", "vmax_device: xsw1 d-s"]
    lines += tail if tail is not None else ["blocker_rejection_db = 114.3", "desense_1db_dbm = -26.2500",
                                            "overstress_dbm = -20.0000"]
    return "\n".join(lines) + "\n"


def run_folder(kept, bench, corner, log, view="schematic", log_name="run.log"):
    folder = kept / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(record.corner_title(corner) + "\n.param MC_MM_SWITCH=0\n")
    marker = "* krabalunfront, extracted by Magic" if view == "extracted" else "* krabalunfront"
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{marker}\n.subckt krabalunfront RFIN\n")
    (folder / "run.log").write_text("code = 1\n" if log_name != "run.log" else log)
    if log_name != "run.log":
        (folder / log_name).write_text(log)
    return folder


def test_corner_title():
    assert record.corner_title("tt") == "* run at tt, 1.8 V, 27 C"
    assert record.corner_title("ss_hot") == "* run at ss, 1.62 V, 85 C, res high, cap high"


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_supply_figures_from_the_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(supply_log())
    signal, groups = record.supply_figures(path)
    assert signal == 26.7
    assert sorted(groups) == [1.0, 100.0, 403.5]
    assert groups[403.5] == {"dm_gain_db": 9.5, "cm_gain_db": -8.1, "dm_rejection_db": 17.2, "cm_rejection_db": 34.8}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("dm_gain_db = 9.5", "dm_gain_db = -8.1").replace("cm_gain_db = -8.1", "cm_gain_db = 9.5"),
    lambda text: text.replace("f_mhz = 1\n", "f_mhz = 2\n"),
    lambda text: text.replace("f_mhz = 1\n", ""),
    lambda text: text.replace("signal_gain_db = 26.7\n", ""),
    lambda text: text.replace("dm_gain_db = 9.0", "dm_gain_db = 9.0x"),
    lambda text: text + "f_mhz = 100\n",
])
def test_garbled_supply_log_fails(tmp_path, damage):
    path = tmp_path / "run.log"
    path.write_text(damage(supply_log()))
    with pytest.raises(RecordError):
        record.supply_figures(path)


def test_missing_supply_log_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        record.supply_figures(tmp_path / "run.log")


def test_supply_record_keeps_a_failed_corner(tmp_path, records):
    kept = tmp_path / "kept"
    run_folder(kept, "supply", "tt", supply_log(), "extracted")
    partial = supply_log().split("f_mhz = 403.5")[0] + "Error: the 403.5 MHz point did not converge\n"
    run_folder(kept, "supply", "ss_hot", partial, "extracted")
    with pytest.raises(RecordError, match="ss_cold, ss_hot"):
        record.supply(kept, "tt ss_hot ss_cold", "extracted")
    lines = (records / "supply.csv").read_text().splitlines()
    assert lines[0] == ",".join(record.SUPPLY_HEADER)
    assert lines[3] == "tt,extracted,ok,403.5,9.5000,-8.1000,26.7000,17.2000,34.8000"
    assert lines[4].startswith("ss_hot,extracted,failed: Error: the 403.5 MHz point did not converge,1,1.8000")
    assert lines[6].startswith("ss_hot,extracted,failed: Error: the 403.5 MHz point")
    assert lines[6].endswith(",403.5,,,26.7000,,")
    rows = list(csv.reader(lines[7:]))
    assert len(rows) == 3 and all(row[:2] == ["ss_cold", "extracted"] and row[2].startswith("failed:") for row in rows)


def test_supply_record_of_the_wrong_view_fails(tmp_path, records):
    kept = tmp_path / "kept"
    run_folder(kept, "supply", "tt", supply_log(), "schematic")
    with pytest.raises(RecordError, match="tt"):
        record.supply(kept, "tt", "extracted")
    assert "not the extracted" in (records / "supply.csv").read_text()


def test_supply_record_of_another_corner_fails(tmp_path, records):
    kept = tmp_path / "kept"
    folder = run_folder(kept, "supply", "tt", supply_log(), "extracted")
    (folder / "run.sp").write_text(record.corner_title("ff_cold") + "\n")
    with pytest.raises(RecordError):
        record.supply(kept, "tt", "extracted")
    assert "ff, 1.98 V" in (records / "supply.csv").read_text()


# ------------------------------------------------------------------------------
# Blocker
# ------------------------------------------------------------------------------

def test_blocker_figures_from_the_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(blocker_log(tail=["blocker_rejection_db = 114.3", "overstress_dbm = -20.0000",
                                      "note: the tone loses less than 1 dB up to -20 dBm"]))
    levels, summary, notes = record.blocker_figures(path)
    assert sorted(levels) == [-40, -30, -20]
    assert levels[-30] == {"tone_gain_db": 26.5, "desense_db": 0.4, "vmax_v": 1.93, "vmax_device": "xsw1 d-s"}
    assert summary == {"blocker_rejection_db": 114.3, "overstress_dbm": -20}
    assert notes == ["the tone loses less than 1 dB up to -20 dBm"]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("desense_db = 0.4000", "desense_db = -0.4000"),
    lambda text: text.replace("blocker_dbm = -30.0000", "blocker_dbm = -50.0000"),
    lambda text: text.replace("vmax_v = 1.9300", "vmax_v = high"),
    lambda text: text.replace("vmax_device: xsw1 d-s", "vmax_device: xsw1"),
    lambda text: "tone_gain_db = 26.9\n" + text,
    lambda text: text + "error: the blocker alone reads 12.0 dB below the tone's gain\n",
    lambda text: text + "overstress_dbm = -20.0000\n",
])
def test_garbled_blocker_log_fails(tmp_path, damage):
    path = tmp_path / "post.log"
    path.write_text(damage(blocker_log()))
    with pytest.raises(RecordError):
        record.blocker_figures(path)


def test_blocker_record(tmp_path, records):
    kept = tmp_path / "kept"
    run_folder(kept, "blocker", "tt", blocker_log(), log_name="post.log")
    tail = ["blocker_rejection_db = 110.0", "desense_1db_dbm = -27.0000", "overstress_dbm = -40.0000",
            "note: a bank device sees more than 1.98 V at the lowest level swept"]
    run_folder(kept, "blocker", "ff_cold", blocker_log(tail=tail), log_name="post.log")
    record.blocker(kept, "tt ff_cold", "schematic")
    lines = (records / "blocker.csv").read_text().splitlines()
    assert lines[0] == ",".join(record.BLOCKER_HEADER)
    assert lines[2] == "tt,schematic,ok,-30,26.5000,0.4000,1.9300,xsw1 d-s"
    assert len(lines) == 7
    summary = (records / "blocker_summary.csv").read_text().splitlines()
    assert summary[1] == "tt,schematic,ok,-26.2500,-20.0000,114.3000"
    assert summary[2] == ("ff_cold,schematic,a bank device sees more than 1.98 V at the lowest level swept,"
                          "-27.0000,-40.0000,110.0000")


def test_blocker_record_keeps_a_failed_corner(tmp_path, records):
    kept = tmp_path / "kept"
    run_folder(kept, "blocker", "tt", blocker_log(), log_name="post.log")
    run_folder(kept, "blocker", "ff_cold", "error: blocker_wave_3 is missing\n", log_name="post.log")
    with pytest.raises(RecordError, match="ff_cold"):
        record.blocker(kept, "tt ff_cold", "schematic")
    summary = (records / "blocker_summary.csv").read_text().splitlines()
    assert summary[2].startswith("ff_cold,schematic,failed:") and "blocker_wave_3 is missing" in summary[2]
    assert (records / "blocker.csv").read_text().splitlines()[-1].startswith("ff_cold,schematic,failed:")


def test_blocker_summary_without_a_reason_fails(tmp_path, records):
    kept = tmp_path / "kept"
    run_folder(kept, "blocker", "tt", blocker_log(tail=["blocker_rejection_db = 114.3"]), log_name="post.log")
    with pytest.raises(RecordError, match="tt"):
        record.blocker(kept, "tt", "schematic")
    assert "failed: no summary printed" in (records / "blocker_summary.csv").read_text()


# ------------------------------------------------------------------------------
# Board capacitance
# ------------------------------------------------------------------------------

def ac_log(coverage=2.2, peaks=(480, 396, 346, 308)):
    lines = []
    for code, peak in enumerate(peaks):
        lines += [f"code = {code}", f"gain_peak_db = {26 + code}", f"peak_mhz = {peak}", f"h3_rejection_db = 33"]
    return "\n".join(lines + [f"coverage_db = {coverage}"]) + "\n"


def board_run(kept, corner, c_board, trim, log):
    folder = kept / "spec" / "ac" / f"{corner}_c_board_{c_board}_trim_{trim}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(record.corner_title(corner) + "\n")
    (folder / "cells.spice").write_text("* The cells of bench ac\n* krabalunfront, extracted by Magic\n")
    (folder / "run.log").write_text(log)


def board_kept(kept, coverages):
    for (c_board, trim), coverage in coverages.items():
        board_run(kept, "tt", c_board, trim, ac_log(coverage))


def test_board_record_both_trims(tmp_path, records):
    board_kept(tmp_path, {("0.0", "0.0"): 3.04, ("0.0", "1.0"): 2.13, ("2e-13", "0.0"): 2.22, ("2e-13", "1.0"): 3.56})
    record.board(tmp_path, "tt", "0 0.2")
    rows = list(csv.DictReader(open(records / "board.csv")))
    found = {(row["trim"], row["c_board_pf"]): row["coverage_db"] for row in rows}
    assert found == {("0", "0"): "3.0400", ("0", "0.2"): "2.2200", ("1", "0"): "2.1300", ("1", "0.2"): "3.5600"}
    assert {row["lowest_peak_mhz"] for row in rows} == {"308"} and {row["status"] for row in rows} == {"ok"}


def test_board_record_missing_run_is_recorded_and_fails(tmp_path, records):
    board_kept(tmp_path, {("0.0", "0.0"): 3.04, ("0.0", "1.0"): 2.13, ("2e-13", "1.0"): 3.56})
    with pytest.raises(RecordError, match="tt"):
        record.board(tmp_path, "tt", "0 0.2")
    rows = list(csv.DictReader(open(records / "board.csv")))
    assert [row["status"] for row in rows if row["trim"] == "0" and row["c_board_pf"] == "0.2"] == \
        ["failed: the run is missing"]


@pytest.mark.parametrize("log", [ac_log(peaks=(480, 396, 346)), ac_log().replace("coverage_db = 2.2", "coverage_db = x"),
                                 ac_log() + "coverage_db = 2.5\n"])
def test_board_record_refuses_a_damaged_log(tmp_path, records, log):
    board_run(tmp_path, "tt", "0.0", "0.0", log)
    board_run(tmp_path, "tt", "0.0", "1.0", ac_log())
    with pytest.raises(RecordError):
        record.board(tmp_path, "tt", "0")
    rows = list(csv.DictReader(open(records / "board.csv")))
    assert rows[0]["status"].startswith("failed") and rows[1]["status"] == "ok"


def test_board_record_refuses_an_unknown_run_name(tmp_path, records):
    (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(RecordError, match="not a run"):
        record.board(tmp_path, "tt", "0")
