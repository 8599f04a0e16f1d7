# ==============================================================================
# test_sampler_record.py   clocked sampler record of doc/record.py
# ==============================================================================

import csv
import importlib.util
import re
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

EXTRACTED = ("* The cells of bench sampler_clocked\n* krabalunfront, extracted by Magic\n"
             ".subckt krabalunfront RFIN CODE0 CODE1 OUTP OUTN VDD VSS\n.ends\n"
             "* sampler, extracted by Magic\n.subckt sampler OUT CK VSS\n.ends\n")
LOG = ("code = 1\nac_gain_db = 26.2\ntrack_gain_db = 26.253\nout_cm_v = 0.91796\n"
       "rout_ohm = 232.11\nrout_403_ohm = 231.81\ntedge               =  2.030000e-08\n"
       "clocked_gain_db = 21.068\n")


@pytest.fixture
def records(tmp_path, monkeypatch):
    folder = tmp_path / "records"
    monkeypatch.setattr(record, "RECORDS", folder)
    return folder


def run(tmp_path, corner, log=LOG, cells=EXTRACTED, ran_at=None):
    folder = tmp_path / "runs" / "spec" / "sampler_clocked" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{record.corner_title(ran_at or corner)}\n.param MC_MM_SWITCH=0\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.log").write_text(log)
    return tmp_path / "runs"


def lines(records):
    return (records / "sampler.csv").read_text().splitlines()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_record_of_two_corners(tmp_path, records):
    run(tmp_path, "tt")
    kept = run(tmp_path, "ss_hot", LOG.replace("21.068", "13.4").replace("0.91796", "0.84312"))
    record.sampler(kept, "tt ss_hot")
    assert lines(records) == [
        "corner,view,status,track_gain_db,clocked_gain_db,out_cm_v,rout_ohm,rout_403_ohm",
        "tt,extracted,ok,26.253,21.068,0.91796,232.11,231.81",
        "ss_hot,extracted,ok,26.253,13.4,0.84312,232.11,231.81"]


def test_view_names_each_cell_when_they_differ(tmp_path, records):
    cells = EXTRACTED.replace("* sampler, extracted by Magic\n", "* sampler\n")
    record.sampler(run(tmp_path, "tt", cells=cells), "tt")
    assert lines(records)[1].startswith('tt,"krabalunfront extracted, sampler schematic",ok,')


def test_schematic_view(tmp_path, records):
    cells = ("* krabalunfront\n.subckt krabalunfront RFIN CODE0 CODE1 TRIM OUTP OUTN VDD VSS\n.ends\n"
             "* sampler\n.subckt sampler OUT CK VSS\n.ends\n")
    record.sampler(run(tmp_path, "tt", cells=cells), "tt")
    assert lines(records)[1].startswith("tt,schematic,ok,")


# ------------------------------------------------------------------------------
# Failures, recorded before they are passed on
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("log, reason", [
    (LOG.replace("clocked_gain_db = 21.068\n", "error: 96 of 160 hold values were not read\n"),
     "gives no clocked_gain_db.*96 of 160"),
    (LOG.replace("clocked_gain_db = 21.068", "clocked_gain_db = 21.0x"), "not a number"),
    (LOG.replace("rout_ohm = 232.11", "rout_ohm 232.11"), "is not 'rout_ohm = number'"),
    (LOG + "track_gain_db = 26.0\n", "given twice"),
])
def test_garbled_log_is_recorded_then_fails(tmp_path, records, log, reason):
    run(tmp_path, "tt")
    kept = run(tmp_path, "ss_hot", log)
    with pytest.raises(RecordError, match="ss_hot"):
        record.sampler(kept, "tt ss_hot")
    rows = lines(records)
    assert rows[1] == "tt,extracted,ok,26.253,21.068,0.91796,232.11,231.81"
    corner, view, status, *figures = next(csv.reader([rows[2]]))
    assert (corner, view, figures) == ("ss_hot", "extracted", [""] * 5)
    assert status.startswith("failed:") and re.search(reason, status)


def test_corner_that_never_ran_is_recorded_then_fails(tmp_path, records):
    kept = run(tmp_path, "tt")
    with pytest.raises(RecordError, match="ff_cold"):
        record.sampler(kept, "tt ff_cold")
    assert lines(records)[2].startswith('ff_cold,,"failed:')
    assert "did not run" in lines(records)[2]


def test_run_of_another_corner_fails(tmp_path, records):
    with pytest.raises(RecordError):
        record.sampler(run(tmp_path, "tt", ran_at="ss_cold"), "tt")
    assert "begins '* run at ss, 1.62 V, -20 C, res high, cap high'" in lines(records)[1]


def test_missing_log_fails(tmp_path, records):
    kept = run(tmp_path, "tt")
    (kept / "spec" / "sampler_clocked" / "tt" / "run.log").unlink()
    with pytest.raises(RecordError):
        record.sampler(kept, "tt")
    assert "run.log is missing" in lines(records)[1]


def test_unknown_corner_fails_and_writes_nothing(tmp_path, records):
    with pytest.raises(RecordError, match="hot_cold"):
        record.sampler(run(tmp_path, "tt"), "tt hot_cold")
    assert not (records / "sampler.csv").exists()
