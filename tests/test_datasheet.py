# ==============================================================================
# test_datasheet.py   worst values, inputs and source markers of the datasheet
# ==============================================================================

import importlib.util
import math
import re
from pathlib import Path

import numpy
import pytest

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
HEADER  = "row,where,value,unit,netlist"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def values_file(folder, *lines):
    path = folder / "values.csv"
    path.write_text("\n".join((HEADER,) + lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Worst value
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [[23.7, 25.4], [25.4, 23.7]])
def test_worst_under_a_minimum_is_the_least(order):
    assert datasheet.worst(order, minimum=22) == 23.7


@pytest.mark.parametrize("order", [[0.8, 2.9], [2.9, 0.8]])
def test_worst_under_a_maximum_is_the_greatest(order):
    assert datasheet.worst(order, maximum=5) == 2.9


@pytest.mark.parametrize("order", [[0.01, -0.04], [-0.04, 0.01]])
def test_worst_in_a_band_is_nearest_a_bound(order):
    assert datasheet.worst(order, minimum=-0.05, maximum=0.05) == -0.04


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst([], maximum=5)


# ------------------------------------------------------------------------------
# One corner of a row
# ------------------------------------------------------------------------------

def seeds(row, corner, numbers):
    return [datasheet.Value(row, corner, seed, number, "deg") for seed, number in enumerate(numbers, 1)]


@pytest.mark.parametrize("numbers", [[0.5, 2.88, 1.1], [2.88, 1.1, 0.5]])
def test_seeds_give_the_worst_seed(numbers):
    summary = datasheet.summarize(seeds("phase", "ss_cold", numbers), maximum=5)
    assert (summary.kind, summary.low, summary.high) == ("seeds", 2.88, 2.88)


@pytest.mark.parametrize("numbers", [[27.8, 26.9, 26.1, 25.5], [25.5, 26.1, 26.9, 27.8]])
def test_codes_give_the_range(numbers):
    codes = [datasheet.Value("gain_peak", "tt", None, number, "dB") for number in numbers]
    summary = datasheet.summarize(codes, minimum=22)
    assert (summary.kind, summary.low, summary.high) == ("codes", 25.5, 27.8)
    assert datasheet.cell(summary, "dB") == "25.50 to 27.80"


def test_seeded_and_plain_values_together_fail():
    mixed = seeds("phase", "tt", [0.5]) + [datasheet.Value("phase", "tt", None, 0.7, "deg")]
    with pytest.raises(DatasheetError):
        datasheet.summarize(mixed, maximum=5)


# ------------------------------------------------------------------------------
# NF curve
# ------------------------------------------------------------------------------

def nf_file(folder, spectrum_over_rs, columns=4):
    frequency = numpy.linspace(300e6, 500e6, 5)
    rs = numpy.full(5, 1e-8)
    data = numpy.column_stack([frequency, rs * spectrum_over_rs, frequency, rs])[:, :columns]
    path = folder / "nf_curve"
    numpy.savetxt(path, data)
    return path


def test_nf_from_the_two_noise_columns(tmp_path):
    frequency, nf = datasheet.noise_figure(nf_file(tmp_path, 2.0))
    assert frequency[0] == 300e6
    assert nf == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_nf_of_swapped_columns_is_not_the_answer(tmp_path):
    _, nf = datasheet.noise_figure(nf_file(tmp_path, 0.5))
    assert nf == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("columns", [2, 3])
def test_nf_curve_of_too_few_columns_fails(tmp_path, columns):
    with pytest.raises(DatasheetError):
        datasheet.noise_figure(nf_file(tmp_path, 2.0, columns))


def test_nf_curve_with_a_zero_density_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.noise_figure(nf_file(tmp_path, 0.0))


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def test_values_are_read_with_corner_and_seed(tmp_path):
    path = values_file(tmp_path, "nf,ss_hot,3.0844,dB,schematic", "phase,ss_cold sample 17,2.88461,deg,schematic")
    first, second = datasheet.read_values(path, CORNERS)
    assert (first.row, first.corner, first.sample, first.value) == ("nf", "ss_hot", None, 3.0844)
    assert (second.corner, second.sample, second.value) == ("ss_cold", 17, 2.88461)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


@pytest.mark.parametrize("line", [
    "nf,tt,1.88,dB",
    "nf,tt,1.88,dB,schematic,extra",
    "nf,tt,one,dB,schematic",
    "nf,tt,nan,dB,schematic",
    "nf,typical,1.88,dB,schematic",
    "phase,tt sample x,0.5,deg,schematic",
    "nf,tt,1.88,,schematic",
    "",
])
def test_garbled_values_line_fails(tmp_path, line):
    path = values_file(tmp_path, "nf,ss_hot,3.0844,dB,schematic", line, "idd,tt,7.28,mA,schematic")
    with pytest.raises(DatasheetError, match="line 3"):
        datasheet.read_values(path, CORNERS)


def test_values_file_without_header_or_values_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("nf,tt,1.88,dB,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path, CORNERS)
    path.write_text(HEADER + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path, CORNERS)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_iip3_from_one_point():
    assert datasheet.iip3_dbm(-40, -14, -94) == pytest.approx(0.0)
    assert datasheet.iip3_dbm(-40, -94, -14) == pytest.approx(-80.0)


def test_garbled_record_line_fails(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("corner,code,transistor_peak_db,model_peak_db\ntt,0,27.8,27.6\ntt,4,26.9,26.8\n")
    with pytest.raises(DatasheetError, match="line 3"):
        datasheet.read_record(path, datasheet.model_columns(CORNERS))


# ------------------------------------------------------------------------------
# Source and markers
# ------------------------------------------------------------------------------

def text(value):
    return lambda results: value


def test_markers_are_filled_inline_and_as_blocks():
    source = "# Title\n\nGain is {{gain}} dB at {{corner}}, and {{gain}} dB again.\n\nListed below.\n\n{{rows}}\n"
    fillers = {"gain": text("25.48"), "corner": text("tt"), "rows": text("| a | b |\n|---|---|\n| 1 | 2 |")}
    filled = datasheet.fill(source, fillers, None)
    assert filled == ("# Title\n\nGain is 25.48 dB at tt, and 25.48 dB again.\n\nListed below.\n\n"
                      "| a | b |\n|---|---|\n| 1 | 2 |\n")


def test_marker_with_no_filler_fails():
    with pytest.raises(DatasheetError, match="no filler: trim_pin"):
        datasheet.fill("# Title\n\nTRIM switches {{trim_pin}} pF.\n", {}, None)


def test_filler_with_no_marker_fails():
    with pytest.raises(DatasheetError, match="no marker in the source: board"):
        datasheet.fill("# Title\n\nGain is {{gain}} dB.\n", {"gain": text("25"), "board": text("0.2")}, None)


@pytest.mark.parametrize("source", ["Gain {{ gain }}.", "Gain {{Gain}}.", "Gain {{gain}.", "Gain {{gain}} }}."])
def test_garbled_marker_fails(source):
    with pytest.raises(DatasheetError):
        datasheet.fill(source, {"gain": text("25")}, None)


def test_real_source_and_fillers_agree():
    source = (ROOT / "doc" / "datasheet.in.md").read_text()
    assert set(datasheet.markers(source)) == set(datasheet.FILLERS)


def test_nothing_leaves_out_a_table_with_its_introduction():
    source = "# Title\n\nFirst.\n\nThe misses are listed below.\n\n{{misses}}\n\nLast.\n"
    filled = datasheet.fill(source, {"misses": text(None)}, None)
    assert filled == "# Title\n\nFirst.\n\nLast.\n"


def test_nothing_leaves_out_a_picture_with_its_introduction():
    source = "# Title\n\nFirst.\n\nPlotted below.\n\n![curve]({{plot}})\n\nLast.\n"
    assert datasheet.fill(source, {"plot": text(None)}, None) == "# Title\n\nFirst.\n\nLast.\n"


def test_nothing_leaves_out_only_its_own_sentence():
    source = "# Title\n\nFirst.\n\nThe model is off by {{error}} dB.\n\nLast.\n"
    assert datasheet.fill(source, {"error": text(None)}, None) == "# Title\n\nFirst.\n\nLast.\n"


def test_nothing_without_an_introduction_fails():
    with pytest.raises(DatasheetError, match="introduces"):
        datasheet.fill("# Title\n\n{{misses}}\n", {"misses": text(None)}, None)


def test_filler_giving_a_number_fails():
    with pytest.raises(DatasheetError, match="not text"):
        datasheet.fill("# Title\n\nGain is {{gain}} dB.\n", {"gain": text(25.48)}, None)


def test_hand_written_table_is_aligned():
    source = "Listed below.\n\n| pin | supply |\n|---|---|\n| VDD | {{range}} V |\n"
    filled = datasheet.fill(source, {"range": text("1.62 to 1.98")}, None)
    assert filled.splitlines()[2:] == ["| pin | supply         |", "|-----|----------------|",
                                       "| VDD | 1.62 to 1.98 V |"]


@pytest.mark.parametrize("rows", ["| a | b |\n| 1 | 2 |", "| a | b |\n|---|---|\n| 1 |", "| a | b |\n|---|---|\n| 1 | 2"])
def test_garbled_table_fails(rows):
    with pytest.raises(DatasheetError):
        datasheet.fill(f"Listed below.\n\n{rows}\n", {}, None)


def test_missing_source_fails(tmp_path, capsys):
    assert datasheet.main(["--source", str(tmp_path / "datasheet.in.md"), "--output", str(tmp_path / "out.md")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


# ------------------------------------------------------------------------------
# Application records
# ------------------------------------------------------------------------------

class Application:
    """The parts of the results that the application fillers read."""

    def __init__(self, board=(), blocker=(), summary=()):
        self.corners = ["tt", "ss_hot"]
        self.corner_details = {"tt": {"vdd": 1.8}, "ss_hot": {"vdd": 1.62}}
        self.board = list(board)
        self.blocker = list(blocker)
        self.blocker_summary = list(summary)
        self.rows = [datasheet.Row("coverage", "krabalunfront", "ac", "dB", None, 3, False, True, None, "", "")]


def board_line(corner, trim, c_board, coverage):
    return {"corner": corner, "trim": trim, "c_board_pf": c_board, "coverage_db": coverage}


@pytest.mark.parametrize("order", [1, -1])
def test_board_range_takes_the_worst_corner(order):
    lines = [board_line("tt", 1, 0.0, 2.1), board_line("ss_hot", 1, 0.0, 2.2),
             board_line("tt", 1, 0.1, 2.5), board_line("ss_hot", 1, 0.1, 3.2),
             board_line("tt", 0, 0.0, 3.1), board_line("ss_hot", 0, 0.0, 2.9),
             board_line("tt", 0, 0.1, 2.4), board_line("ss_hot", 0, 0.1, 2.6)]
    results = Application(board=lines[::order])
    assert datasheet.board_range(results, 1) == "0 to 0"
    assert datasheet.board_range(results, 0) == "0.1 to 0.1"
    assert "3.20 (ss_hot)" in datasheet.board_table(results)


def test_board_with_a_corner_missing_fails():
    results = Application(board=[board_line("tt", 1, 0.0, 2.1)])
    with pytest.raises(DatasheetError, match="not one a corner"):
        datasheet.board_range(results, 1)


def test_board_range_where_nothing_holds_fails():
    results = Application(board=[board_line("tt", 1, 0.0, 3.1), board_line("ss_hot", 1, 0.0, 3.3)])
    with pytest.raises(DatasheetError, match="no board"):
        datasheet.board_range(results, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_input_is_the_lowest_desensitisation(order):
    summary = [{"corner": "tt", "desense_1db_dbm": -21.2}, {"corner": "ss_hot", "desense_1db_dbm": -23.6}]
    assert datasheet.largest_input(Application(summary=summary[::order])) == "-24"


def test_blocker_margin_is_taken_against_each_corner_supply():
    lines = [{"corner": "tt", "vmax_v": 1.81}, {"corner": "ss_hot", "vmax_v": 1.65}]
    assert datasheet.blocker_margin(Application(blocker=lines)) == "30"


# ------------------------------------------------------------------------------
# High band
# ------------------------------------------------------------------------------

class HighBand:
    """The parts of the results that the high band's fillers read."""

    def __init__(self, values=(), peaks=None, off_gate=None):
        self.values = list(values)
        self.peaks_hb = {"tt": peaks or {}}
        self.off_gate = dict(off_gate or {})
        self.rows = [datasheet.Row("gain_peak", "krabalunfront", "ac", "dB", 22, None, False, True, None, "", ""),
                     datasheet.Row("nf", "krabalunfront", "noise", "dB", None, 3.5, False, True, None, "", ""),
                     datasheet.Row("phase", "krabalunfront", "balun", "deg", None, 5, False, True, None, "", "")]


def plain(row, corner, number, unit="dB"):
    return datasheet.Value(row, corner, None, number, unit)


def test_high_band_peaks_are_given_code_0_first():
    results = HighBand(peaks={3: 490.0, 1: 633.4, 0: 763.0, 2: 548.6})
    assert datasheet.peaks_hb_tt(results) == "763, 633, 549 and 490"


@pytest.mark.parametrize("order", [1, -1])
def test_first_band_gain_is_its_least_peak_with_its_corner(order):
    values = [plain("gain_peak", "tt", 25.42), plain("gain_peak", "ss_hot", 23.47), plain("gain_peak", "ss_hot", 24.9),
              plain("nf", "ss_hot", 9.0)]
    assert datasheet.worst_text(HighBand(values[::order]), "gain_peak") == "23.47 dB (ss_hot)"


@pytest.mark.parametrize("order", [1, -1])
def test_first_band_nf_is_its_greatest_with_its_corner(order):
    values = [plain("nf", "tt", 1.89), plain("nf", "ss_hot", 3.16), plain("nf", "ff_cold", 1.35)]
    assert datasheet.worst_text(HighBand(values[::order]), "nf") == "3.16 dB (ss_hot)"
    assert datasheet.row_worst(HighBand(values[::order]), "nf") == (3.16, "ss_hot")


def test_first_band_phase_is_its_worst_seed():
    values = seeds("phase", "tt", [0.3, 0.1]) + seeds("phase", "ss_cold", [2.41, 0.8])
    assert datasheet.worst_text(HighBand(values), "phase") == "2.41 deg (ss_cold)"


def test_first_band_row_without_a_value_fails():
    with pytest.raises(DatasheetError, match="no value"):
        datasheet.worst_text(HighBand([plain("nf", "tt", 1.89)]), "gain_peak")


def test_source_sets_every_first_band_row_against_its_figure():
    source = (ROOT / "doc" / "datasheet.in.md").read_text()
    for name in datasheet.FIRST_BAND_ROWS:
        assert re.search(rf"^\| {name} +\| [0-9.]+ \w+.*\| \{{\{{first_band_{name}\}}\}} +\|$", source, re.MULTILINE)


@pytest.mark.parametrize("order", [1, -1])
def test_off_gate_worst_is_the_longest_with_its_figure(order):
    times = [(("off_gate_us", "tt"), 0.91), (("off_gate_down_us", "ss_hot"), 1.42),
             (("off_gate_up_us", "ss_hot"), 1.05)]
    assert datasheet.off_gate_worst(HighBand(off_gate=times[::order])) == "1.42 us (off_gate_down_us at ss_hot)"


@pytest.mark.parametrize("log", ["settle_us = 0.58\n", "off_gate_us = 0.82\noff_gate_us = 0.91\n",
                                 "off_gate_us = slow\n"])
def test_off_gate_log_without_one_number_fails(tmp_path, log):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(DatasheetError):
        datasheet.one_in_log(path, "off_gate_us")


def test_high_band_gain_is_plotted_out_to_its_third_harmonic(tmp_path):
    frequency = numpy.linspace(150e6, 3e9, 50)
    curves = [numpy.column_stack([frequency, 22 - code - 10 * (frequency / 1e9 - 0.6) ** 2]) for code in datasheet.CODES]
    path = tmp_path / "gain.png"
    datasheet.plot_gain(curves, "tt", path, band=datasheet.HIGH_BAND, title="High band, gain per code")
    assert path.stat().st_size > 0
    assert datasheet.harmonic_span(datasheet.HIGH_BAND) == 2500
    assert datasheet.harmonic_span(datasheet.FIRST_BAND) == 1500


@pytest.mark.parametrize("line, hold", [(".param tup=0.2u thold=1.2u tedge=100p", 1.2),
                                        (".param tup=0.2u thold=2e-6", 2.0)])
def test_bandstep_hold_is_read_from_the_deck(tmp_path, line, hold):
    path = tmp_path / "run.sp"
    path.write_text(f"krabalunfront bandstep bench\n{line}\nvband band 0 pwl(0 0 {{tup+thold}} 0)\n.csparam thold={{thold}}\n")
    assert datasheet.hold_us(path) == pytest.approx(hold)


@pytest.mark.parametrize("text", ["* thold=1.2u in a comment\n", ".param thold=1.2u\n.param thold=2u\n",
                                  ".param thold=slow\n"])
def test_bandstep_deck_without_one_hold_fails(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text("krabalunfront bandstep bench\n" + text)
    with pytest.raises(DatasheetError):
        datasheet.hold_us(path)


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

class Reports:
    def __init__(self, front, core):
        self.report = {"name": "krabalunfront", "checks": {"faults": {"items": front}}}
        self.core_report = {"name": "krabalunfront_core", "checks": {"faults": {"items": core}}}


def fault(name, status, text="caught by spec:phase_crossed"):
    return {"name": name, "status": status, "text": text}


def test_every_fault_caught_leaves_nothing_missed():
    assert datasheet.faults_missed(Reports([fault("cbal_wide", "pass")], [fault("xn_track_short", "pass")])) is None


@pytest.mark.parametrize("order", [1, -1])
def test_uncaught_faults_are_listed_with_their_configuration(order):
    front = [fault("cbal_wide", "pass"), fault("load_double", "fail", "no item of spec:model_gain went from pass to fail")]
    missed = datasheet.faults_missed(Reports(front[::order], [fault("xn_track_short", "fail", "lvs matched")]))
    assert "| krabalunfront      | load_double    | no item of spec:model_gain went from pass to fail |" in missed
    assert "xn_track_short" in missed and "cbal_wide" not in missed
