# ==============================================================================
# datasheet.py   writes the datasheet from sign-off runs and records
# ==============================================================================

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from measure import model_fit  # noqa: E402

DOC     = Path(__file__).resolve().parent
ROOT    = DOC.parent
CONFIG  = "signoff/krabalunfront.toml"
CORE    = "signoff/krabalunfront_core.toml"
SAMPLER = "signoff/sampler.toml"
PENDING = ROOT / "signoff" / "pending"
GDS     = ROOT / "build" / "gds" / "krabalunfront.gds"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CODES         = range(4)
FIRST_BAND    = (320, 480)
HIGH_BAND     = (500, 800)
NOISE_HZ      = 403.5e6
NF_AGREE_DB   = 0.05
DECIMALS      = {"dB": 2, "dBm": 1, "deg": 2, "mA": 2, "us": 2, "pF": 3, "kOhm": 1}

# Records that --allow-missing may leave out, with the target that writes each
OPTIONAL = {
    "linearity":  "make model",
    "model":      "make model",
    "crossed":    "make crossed",
    "phase_grid": "make phase-grid",
}

VIEW_OF_BENCH = {
    "stab":    "schematic",
    "stab_hb": "schematic",
    "loops":   "schematic",
    "sweep_r": "schematic",
    "model":   "model",
    "nf_pad":  "pad alone",
    "idle":    "extracted, no load",
}

# The cap bench measures these two on lna_in's chain and on the bank as leaf
# schematics, beside the extracted core that it uses for the capacitances.
VIEW_OF_ROW = {"rin": "schematic", "rbank_open": "schematic"}

# Times of the off path's gate, printed apart from the settling rows, by bench
OFF_GATE = {"startup_hb": ("off_gate_us",), "bandstep": ("off_gate_up_us", "off_gate_down_us")}

# The first band's rows set against their figures before the high band
FIRST_BAND_ROWS = ("gain_peak", "nf", "coverage", "phase", "idd", "startup", "codestep")

# Status of a row in the crossed record at a corner its configuration leaves out
NOT_HELD = "not held here"

# The locked phase row and the project's at the crossed corner, seeded alike
PHASE_ROWS = ("phase", "phase_crossed")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    value: float
    unit: str


@dataclass(frozen=True)
class Row:
    name: str
    config: str
    bench: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    locked: bool
    corners: tuple | None
    reason: str
    about: str


@dataclass(frozen=True)
class Summary:
    kind: str
    low: float
    high: float


# ------------------------------------------------------------------------------
# Small readers
# ------------------------------------------------------------------------------

def number(text, where):
    return measure.number(text, where, DatasheetError)


def existing(path, hint):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing ({hint})")
    return path


def pairs_in_log(path, key):
    """Every number printed as 'key = number' in a run log, in order."""
    path = existing(path, "the run folder of the last signoff run")
    found = []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.fullmatch(rf"\s*{re.escape(key)}\s*=\s*(\S+)\s*", line)
        if match:
            found.append(number(match.group(1), f"{path} line {line_number}"))
    return found


def one_in_log(path, key):
    found = pairs_in_log(path, key)
    if len(found) != 1:
        raise DatasheetError(f"{path}: expected one line '{key} = ...', found {len(found)}")
    return found[0]


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def load_toml(path):
    path = existing(path, "a sign-off configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(relative):
    """Corners and rows of a configuration, the included limits first, as signoff lists them."""
    own = load_toml(ROOT / relative)
    locked = load_toml(ROOT / own["include"]) if "include" in own else {}
    name = Path(relative).stem

    corners = [corner["name"] for corner in locked.get("corner", []) + own.get("corner", [])]
    details = {corner["name"]: corner for corner in locked.get("corner", []) + own.get("corner", [])}
    rows = []
    for is_locked, specs in ((True, locked.get("spec", [])), (False, own.get("spec", []))):
        for spec in specs:
            bench = spec["figure"].split(".", 1)[0]
            rows.append(Row(spec["name"], name, bench, spec.get("unit", ""), spec.get("min"),
                            spec.get("max"), bool(spec.get("stretch", False)), is_locked,
                            tuple(spec["corners"]) if "corners" in spec else None,
                            spec.get("reason", ""), spec.get("about", "")))
    if not corners or not rows:
        raise DatasheetError(f"{relative} gives no corner or no row")
    return corners, details, rows


def view_of(row):
    return VIEW_OF_ROW.get(row.name) or VIEW_OF_BENCH.get(row.bench, "extracted")


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}"
    raise DatasheetError(f"row {row.name} has no limit")


def corner_text(name, corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    res, cap = corner.get("res"), corner.get("cap")
    if res and res == cap:
        parts.append(f"{res} R and C")
    else:
        parts += [f"{res} R"] if res else []
        parts += [f"{cap} C"] if cap else []
    return f"{name} ({', '.join(parts)})"


# ------------------------------------------------------------------------------
# Sign-off results
# ------------------------------------------------------------------------------

def read_values(path, corners, config="the configuration"):
    path = existing(path, f"run `signoff run {config}` first")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")

    values = []
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path} line {line_number}"
        fields = next(csv.reader([line]), [])
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: '{line}' does not hold {len(VALUES_HEADER)} fields")
        row, place, text, unit, netlist = (field.strip() for field in fields)
        match = re.fullmatch(r"(\S+?)(?: sample ([1-9][0-9]*))?", place)
        if not row or not unit or not netlist:
            raise DatasheetError(f"{where}: '{line}' has an empty field")
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{where}: '{place}' is neither a corner nor 'CORNER sample N'")
        sample = int(match.group(2)) if match.group(2) else None
        values.append(Value(row, match.group(1), sample, number(text, where), unit))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_table_rows(path, rows, config="the configuration"):
    """Cells of signoff's table by row name, checked against the rows' about texts."""
    path = existing(path, f"run `signoff run {config}` first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    body = cells[2:]
    if len(body) != len(rows):
        raise DatasheetError(f"{path} lists {len(body)} rows, the configuration {len(rows)}")

    found = {}
    for row, line in zip(rows, body):
        if len(line) != len(TABLE_HEADER) or line[0] != row.about:
            raise DatasheetError(f"{path}: '{line[0]}' does not match row {row.name}")
        found[row.name] = dict(zip(TABLE_HEADER, line))
    return found


def read_table(path, rows, config="the configuration"):
    """Status of each row from signoff's table."""
    return {name: cells["Status"] for name, cells in read_table_rows(path, rows, config).items()}


def check_rows(values, rows, path):
    units = {row.name: row.unit for row in rows}
    for value in values:
        if value.row not in units:
            raise DatasheetError(f"{path}: row {value.row} is in no configuration")
        if value.unit != units[value.row]:
            raise DatasheetError(f"{path}: row {value.row} is in {value.unit}, not {units[value.row]}")


def read_report(path, config="the configuration"):
    path = existing(path, f"run `signoff run {config}` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "figures", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path} has no '{key}'")
    return report


def check_inputs(report, config):
    """Stops when a file that the run read has changed since, so the datasheet never mixes runs."""
    changed = []
    for name, digest in report["inputs"].items():
        path = ROOT / name
        if not path.is_file() or sha256(path) != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{', '.join(changed)} changed after the last `signoff run {config}`; run it again")


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

def worst(values, minimum=None, maximum=None):
    """The value nearest to failing: the least under a minimum, the greatest under a maximum."""
    values = list(values)
    if not values:
        raise DatasheetError("no value to take the worst of")
    if minimum is not None and maximum is not None:
        return min(values, key=lambda value: min(value - minimum, maximum - value))
    if minimum is not None:
        return min(values)
    if maximum is not None:
        return max(values)
    raise DatasheetError("a row with no limit has no worst value")


def summarize(values, minimum=None, maximum=None):
    """One corner of one row: the worst seed, the range over the codes, or the single value."""
    values = list(values)
    if not values:
        raise DatasheetError("no value at this corner")
    seeded = [value for value in values if value.sample is not None]
    if seeded and len(seeded) != len(values):
        raise DatasheetError(f"{values[0].row} at {values[0].corner} mixes seeded and plain values")
    numbers = [value.value for value in values]
    if seeded:
        picked = worst(numbers, minimum, maximum)
        return Summary("seeds", picked, picked)
    if len(numbers) > 1:
        return Summary("codes", min(numbers), max(numbers))
    return Summary("value", numbers[0], numbers[0])


def shown(value, unit):
    digits = DECIMALS.get(unit)
    text = f"{value:.{digits}f}" if digits is not None else f"{value:.4g}"
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


def cell(summary, unit):
    if summary.kind == "codes":
        return f"{shown(summary.low, unit)} to {shown(summary.high, unit)}"
    return shown(summary.low, unit)


# ------------------------------------------------------------------------------
# Bench outputs
# ------------------------------------------------------------------------------

def two_columns(path):
    path = existing(path, "the ac bench's run folder of the last signoff run")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not numpy.isfinite(data).all():
        raise DatasheetError(f"{path} is not two finite columns")
    return data


def noise_figure(path):
    """Frequency and NF in dB from wrdata of onoise_spectrum and onoise_rs, source at 290 K."""
    path = existing(path, "the noise bench's run folder of the last signoff run")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != 4 or len(data) < 2 or not numpy.isfinite(data).all():
        raise DatasheetError(f"{path} is not four finite columns")
    if not numpy.allclose(data[:, 0], data[:, 2], rtol=1e-9):
        raise DatasheetError(f"{path}: the two frequency columns differ")
    if (data[:, 1] <= 0).any() or (data[:, 3] <= 0).any():
        raise DatasheetError(f"{path}: a noise density is not positive")
    return data[:, 0], 20 * numpy.log10(data[:, 1] / data[:, 3])


def hold_us(path):
    """The hold of each band in the bandstep deck as run, from its '.param ... thold=' line, in us."""
    path = existing(path, "the bandstep bench's run folder of the last signoff run")
    found = re.findall(r"^\.param\b.*\bthold\s*=\s*([0-9.]+(?:e-?[0-9]+)?)(u?)\s", path.read_text(errors="replace") + "\n",
                       re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: expected one '.param' line that sets thold, found {len(found)}")
    value = number(found[0][0], str(path))
    return value if found[0][1] == "u" else value * 1e6


def peaks_per_code(path):
    """Peak frequency of each code from the ac bench's log, where 'code = N' precedes 'peak_mhz'."""
    path = existing(path, "the ac bench's run folder of the last signoff run")
    peaks, code = {}, None
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found_code = re.fullmatch(r"\s*code\s*=\s*(\d+)\s*", line)
        found_peak = re.fullmatch(r"\s*peak_mhz\s*=\s*(\S+)\s*", line)
        if found_code:
            code = int(found_code.group(1))
        elif found_peak:
            if code is None or code in peaks:
                raise DatasheetError(f"{path} line {line_number}: peak_mhz without a new code before it")
            peaks[code] = number(found_peak.group(1), f"{path} line {line_number}")
    if sorted(peaks) != list(CODES):
        raise DatasheetError(f"{path} gives peak_mhz for codes {sorted(peaks)}, not 0 to 3")
    return peaks


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def text_field(text, where):
    if not text:
        raise DatasheetError(f"{where}: empty field")
    return text


def read_record(path, columns):
    """Lines of a committed CSV record, each field parsed by its column's reader."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split(",") != list(columns):
        raise DatasheetError(f"{path}: the first line is not {','.join(columns)}")

    records = []
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path} line {line_number}"
        fields = next(csv.reader([line]), [])
        if len(fields) != len(columns):
            raise DatasheetError(f"{where}: '{line}' does not hold {len(columns)} fields")
        records.append({name: parse(field.strip(), where)
                        for (name, parse), field in zip(columns.items(), fields)})
    if not records:
        raise DatasheetError(f"{path} holds no line")
    return records


def sweep_columns():
    def optional_number(text, where):
        return None if text == "" else number(text, where)
    return {"stage": text_field, "gr": number, "iip3_dbm": optional_number, "status": text_field}


def linearity_columns(corners):
    def corner(text, where):
        if text not in corners:
            raise DatasheetError(f"{where}: '{text}' is not a corner")
        return text

    def source(text, where):
        if text not in ("transistor", "model"):
            raise DatasheetError(f"{where}: source '{text}' is neither transistor nor model")
        return text
    return {"corner": corner, "source": source, "pin_dbm": number, "fund_dbm": number, "im3_dbm": number}


def model_columns(corners):
    def corner(text, where):
        if text not in corners:
            raise DatasheetError(f"{where}: '{text}' is not a corner")
        return text

    def code(text, where):
        if text not in {str(code) for code in CODES}:
            raise DatasheetError(f"{where}: code '{text}' is not 0 to 3")
        return int(text)
    return {"corner": corner, "code": code, "transistor_peak_db": number, "model_peak_db": number}


def crossed_columns():
    def worst_or_none(text, where):
        return None if text == "" else number(text, where)
    return {"corner": text_field, "row": text_field, "worst": worst_or_none, "unit": text_field,
            "status": text_field}


def phase_grid_columns():
    def view(text, where):
        if text not in ("schematic", "extracted"):
            raise DatasheetError(f"{where}: view '{text}' is neither schematic nor extracted")
        return text
    def seeds(text, where):
        value = number(text, where)
        if value < 0 or value != int(value):
            raise DatasheetError(f"{where}: '{text}' is not a count of seeds")
        return int(value)
    return {"corner": text_field, "view": view, "seeds": seeds, "least_deg": number, "greatest_deg": number}


def status_field(text, where):
    """The status of a record line, which must be ok for the line to be shown."""
    if text != "ok":
        raise DatasheetError(f"{where}: the run failed ({text}); make its record again before the datasheet")
    return text


def extracted_field(text, where):
    if text != "extracted":
        raise DatasheetError(f"{where}: view '{text}' is not extracted")
    return text


def board_columns():
    return {"corner": text_field, "view": extracted_field, "status": status_field, "trim": number,
            "c_board_pf": number, "coverage_db": number, "lowest_peak_mhz": number, "highest_peak_mhz": number}


def sampler_columns():
    return {"corner": text_field, "view": extracted_field, "status": status_field, "track_gain_db": number,
            "clocked_gain_db": number, "out_cm_v": number, "rout_ohm": number, "rout_403_ohm": number}


def supply_columns():
    return {"corner": text_field, "view": extracted_field, "status": status_field, "f_mhz": number,
            "dm_gain_db": number, "cm_gain_db": number, "signal_gain_db": number, "dm_rejection_db": number,
            "cm_rejection_db": number}


def blocker_columns():
    return {"corner": text_field, "view": extracted_field, "status": status_field, "blocker_dbm": number,
            "tone_gain_db": number, "desense_db": number, "vmax_v": number, "vmax_device": text_field}


def blocker_summary_columns():
    def optional_number(text, where):
        return None if text == "" else number(text, where)
    return {"corner": text_field, "view": extracted_field, "status": text_field, "desense_1db_dbm": number,
            "overstress_dbm": optional_number, "blocker_rejection_db": number}


def check_corners(records, corners, path, each=None):
    """Every corner of the sign-off, or the ones given, must have lines in a record, and no other corner."""
    found = {record["corner"] for record in records}
    expected = set(corners if each is None else each)
    if found != expected:
        raise DatasheetError(f"{path} holds the corners {', '.join(sorted(found))}, not {', '.join(sorted(expected))}")
    return records


def iip3_dbm(pin_dbm, fund_dbm, im3_dbm):
    """Input-referred intercept from one point of the slope-1 and slope-3 lines."""
    return pin_dbm + (fund_dbm - im3_dbm) / 2


def check_sweep(records, path):
    seen = set()
    for record in records:
        key = (record["stage"], record["gr"])
        if key in seen:
            raise DatasheetError(f"{path}: stage {key[0]} at g*R = {key[1]:g} is given twice")
        seen.add(key)
    return records


def check_model(records, path):
    seen = set()
    for record in records:
        key = (record["corner"], record["code"])
        if key in seen:
            raise DatasheetError(f"{path}: code {key[1]} at {key[0]} is given twice")
        seen.add(key)
    return records


# ------------------------------------------------------------------------------
# Gathering
# ------------------------------------------------------------------------------

class Results:
    """Everything the datasheet shows, read once and checked."""

    def __init__(self, signoff, records, plots, allow_missing):
        self.signoff = Path(signoff)
        self.plots = Path(plots)
        spec = self.signoff / "krabalunfront" / "spec"
        core_spec = self.signoff / "krabalunfront_core" / "spec"

        # Configurations and runs
        self.corners, self.corner_details, rows = read_config(CONFIG)
        core_corners, _, core_rows = read_config(CORE)
        self.rows = rows + core_rows
        self.values = read_values(spec / "values.csv", self.corners, CONFIG)
        core_values = read_values(core_spec / "values.csv", core_corners, CORE)
        check_rows(self.values, rows, spec / "values.csv")
        check_rows(core_values, core_rows, core_spec / "values.csv")
        self.values += core_values
        self.status = read_table(spec / "table.md", rows, CONFIG) | read_table(core_spec / "table.md", core_rows, CORE)

        self.report = read_report(self.signoff / "krabalunfront" / "report.json", CONFIG)
        self.core_report = read_report(self.signoff / "krabalunfront_core" / "report.json", CORE)
        check_inputs(self.report, CONFIG)
        check_inputs(self.core_report, CORE)
        self.run_date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((spec / "values.csv").stat().st_mtime))
        self.core_date = time.strftime("%Y-%m-%d %H:%M UTC",
                                       time.gmtime((self.signoff / "krabalunfront_core" / "report.json").stat().st_mtime))
        self.sampler_report = read_report(self.signoff / "sampler" / "report.json", SAMPLER)
        check_inputs(self.sampler_report, SAMPLER)
        self.sampler_date = time.strftime("%Y-%m-%d %H:%M UTC",
                                          time.gmtime((self.signoff / "sampler" / "report.json").stat().st_mtime))

        # Bench outputs at every corner
        self.gain = {corner: [two_columns(spec / "ac" / corner / f"gain_code{code}") for code in CODES]
                     for corner in self.corners}
        self.peaks = {corner: peaks_per_code(spec / "ac" / corner / "run.log") for corner in self.corners}
        self.gain_hb = {corner: [two_columns(spec / "ac_hb" / corner / f"gain_code{code}") for code in CODES]
                        for corner in self.corners}
        self.peaks_hb = {corner: peaks_per_code(spec / "ac_hb" / corner / "run.log") for corner in self.corners}
        self.off_gate = {(key, corner): one_in_log(spec / bench / corner / "run.log", key)
                         for bench, keys in OFF_GATE.items() for key in keys for corner in self.corners}
        holds = {hold_us(spec / "bandstep" / corner / "run.sp") for corner in self.corners}
        if len(holds) != 1:
            raise DatasheetError(f"the bandstep decks of the corners hold each band for different times ({holds})")
        self.bandstep_hold = holds.pop()
        self.idd = {corner: one_in_log(spec / "startup" / corner / "run.log", "idd_ma") for corner in self.corners}
        self.noise_code = {corner: int(one_in_log(spec / "noise" / corner / "run.log", "code"))
                           for corner in self.corners}
        self.nf = {corner: noise_figure(spec / "noise" / corner / "nf_curve") for corner in self.corners}
        self.check_idd()
        self.check_nf()
        self.seeds = self.seed_count(PHASE_ROWS)

        # Core figures
        figures = self.core_report["figures"]
        if "krabalunfront.area_um2" not in figures:
            raise DatasheetError("the core's report.json gives no krabalunfront.area_um2")
        self.area = figures["krabalunfront.area_um2"]
        self.width, self.height = outline(GDS)

        # Records
        records = Path(records)
        self.missing = []
        self.sweep = check_sweep(read_record(existing(records / "sweep_r.csv", "written by `make sweep-r`"),
                                             sweep_columns()), records / "sweep_r.csv")
        self.linearity = self.optional(records / "linearity.csv", linearity_columns(self.corners), allow_missing)
        self.model = self.optional(records / "model.csv", model_columns(self.corners), allow_missing)
        if self.model is not None:
            check_model(self.model, records / "model.csv")
        self.crossed = self.optional(records / "crossed.csv", crossed_columns(), allow_missing)
        self.phase_grid = self.optional(records / "phase_grid.csv", phase_grid_columns(), allow_missing)
        if self.crossed is not None:
            check_rows([Value(record["row"], record["corner"], None, record["worst"], record["unit"])
                        for record in self.crossed], rows, records / "crossed.csv")
            if any(record["worst"] is None and not record["status"].startswith("not measured")
                   for record in self.crossed):
                raise DatasheetError(f"{records / 'crossed.csv'} has a row without a value that is not 'not measured'")
        self.board = check_corners(read_record(existing(records / "board.csv", "written by `make board`"),
                                               board_columns()), self.corners, records / "board.csv")
        self.sampler = check_corners(read_record(existing(records / "sampler.csv", "written by `make sampler`"),
                                                 sampler_columns()), self.corners, records / "sampler.csv")
        self.supply = check_corners(read_record(existing(records / "supply.csv", "written by `make supply`"),
                                                supply_columns()), self.corners, records / "supply.csv")
        self.blocker = read_record(existing(records / "blocker.csv", "written by `make blocker`"), blocker_columns())
        self.blocker_summary = read_record(existing(records / "blocker_summary.csv", "written by `make blocker`"),
                                           blocker_summary_columns())
        check_corners(self.blocker, self.corners, records / "blocker.csv",
                      [record["corner"] for record in self.blocker_summary])
        self.trim_out = {corner: one_in_log(spec / "cap" / corner / "run.log", "c_trim_pf") for corner in self.corners}
        self.rbank_board = {corner: one_in_log(spec / "cap" / corner / "run.log", "rbank_board_kohm")
                            for corner in self.corners}
        self.pending = read_pending(PENDING)

    def optional(self, path, columns, allow_missing):
        name = path.stem
        if path.is_file():
            if name in allow_missing:
                print(f"datasheet.py: note: {path} exists, so --allow-missing {name} is no longer needed",
                      file=sys.stderr)
            return read_record(path, columns)
        if name not in allow_missing:
            raise DatasheetError(f"{path} is missing (pass --allow-missing {name} while it is not built yet)")
        self.missing.append(name)
        return None

    def check_idd(self):
        listed = [value.value for value in self.values if value.row == "idd"]
        if len(listed) != 1 or not math.isclose(listed[0], self.idd["tt"], rel_tol=1e-4):
            raise DatasheetError("the idd row of values.csv and the startup log at tt disagree")

    def check_nf(self):
        """The curve must be of the same run and code as the nf row, read at 403.5 MHz."""
        for corner in self.corners:
            frequency, nf = self.nf[corner]
            listed = [value.value for value in self.of("nf", corner)]
            if not frequency[0] <= NOISE_HZ <= frequency[-1]:
                raise DatasheetError(f"the NF curve at {corner} does not span 403.5 MHz")
            if len(listed) != 1 or abs(numpy.interp(NOISE_HZ, frequency, nf) - listed[0]) > NF_AGREE_DB:
                raise DatasheetError(f"the NF curve at {corner} and the nf row of values.csv disagree at 403.5 MHz")

    def seed_count(self, names):
        """Seeds of the seeded rows, which together must give the same count at every corner."""
        counts = {corner: len(self.phase_at(corner, names)) for corner in self.corners}
        if len(set(counts.values())) != 1 or not all(value.sample for corner in self.corners
                                                     for value in self.phase_at(corner, names)):
            raise DatasheetError(f"the rows {', '.join(names)} do not hold the same seeds at every corner ({counts})")
        return counts[self.corners[0]]

    def phase_at(self, corner, names=None):
        """The seeded phase values at a corner, from whichever phase row holds there."""
        return [value for name in (names or PHASE_ROWS) for value in self.of(name, corner)]

    def of(self, row, corner):
        return [value for value in self.values if value.row == row and value.corner == corner]

    def corner_of(self, row, pick):
        """The corner whose values of a row hold the least (pick = min) or greatest (pick = max)."""
        candidates = [value for value in self.values if value.row == row]
        if not candidates:
            raise DatasheetError(f"row {row} has no value")
        return pick(candidates, key=lambda value: value.value).corner


def outline(gds):
    gds = existing(gds, "the core's GDS, made by `make gds`")
    try:
        import klayout.db
    except ImportError:
        raise DatasheetError("the klayout Python module is missing") from None
    layout = klayout.db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width(), box.height()


def read_pending(path):
    path = existing(path, "the project's pending list")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise DatasheetError(f"{path}: '{key}' has no reason")
            rows.append((key, reason.strip()))
    return rows


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def small_figure(title):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.grid(True, alpha=0.3)
    axes.set_title(title, fontsize=10)
    return figure, axes


def save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def harmonic_span(band):
    """The plot's top frequency in MHz, the next 500 MHz at or above three times the band's top."""
    return 500 * math.ceil(3 * band[1] / 500)


def plot_gain(curves, corner, path, note="", band=FIRST_BAND, title="Gain per code"):
    figure, axes = small_figure(f"{title}, extracted, {corner}{note}")
    for code, data in zip(CODES, curves):
        axes.plot(data[:, 0] / 1e6, data[:, 1], label=f"code {code}")
    axes.axvspan(*band, color="grey", alpha=0.15)
    axes.set_xlim(150, harmonic_span(band))
    axes.set_ylim(-10, 5 * math.ceil(max(data[:, 1].max() for data in curves) / 5) + 2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain EMF to OUTP-OUTN (dB)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_nf(results, corners, limit, path):
    figure, axes = small_figure(f"NF at the code for 403.5 MHz, extracted, {' and '.join(corners)}")
    for corner in corners:
        frequency, nf = results.nf[corner]
        axes.plot(frequency / 1e6, nf, label=f"{corner}, code {results.noise_code[corner]}")
    axes.axvline(NOISE_HZ / 1e6, color="grey", linestyle=":")
    axes.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_phase(results, limit, path):
    figure, axes = small_figure(f"Balun phase error at 480 MHz, {results.seeds} seeds, extracted, every corner")
    for corner in results.corners:
        seeds = sorted(results.phase_at(corner), key=lambda value: value.sample)
        axes.plot([value.sample for value in seeds], [value.value for value in seeds], "o", markersize=3,
                  label=corner)
    axes.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} deg")
    axes.set_ylim(0, limit * 1.15)
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("phase error (deg)")
    axes.legend(fontsize=7, ncol=5, loc="upper center")
    save(figure, path)


def plot_linearity(records, corner, path):
    figure, axes = small_figure(f"IM3 and fundamental, extracted and model, {corner}")
    styles = {"transistor": ("-", "o", "extracted"), "model": ("--", "", "model")}
    for source, (line, marker, label) in styles.items():
        points = sorted((record for record in records if record["corner"] == corner and record["source"] == source),
                        key=lambda record: record["pin_dbm"])
        if not points:
            raise DatasheetError(f"linearity.csv has no {source} line at {corner}")
        pin = [point["pin_dbm"] for point in points]
        axes.plot(pin, [point["fund_dbm"] for point in points], line, marker=marker, markersize=3,
                  color="tab:blue", label=f"fundamental, {label}")
        axes.plot(pin, [point["im3_dbm"] for point in points], line, marker=marker, markersize=3,
                  color="tab:red", label=f"IM3, {label}")
    axes.set_xlabel("input power per tone (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7)
    save(figure, path)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(header, rows):
    """A markdown table with its columns padded to one width."""
    rows = [[str(item) for item in row] for row in rows]
    widths = [max(len(item) for item in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(item.ljust(width) for item, width in zip(line, widths)) + " |"
             for line in [header] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def status_text(results, row):
    text = results.status[row.name].replace(" on the schematic", "")
    keys = {key for key, _ in results.pending}
    if f"{row.config}:spec:{row.name}" in keys:
        text += ", pending"
    return text


def row_cells(results, row):
    cells = []
    for corner in results.corners:
        values = results.of(row.name, corner)
        if row.corners is not None and corner not in row.corners:
            cells.append("n/a")
        elif not values:
            cells.append("not measured")
        else:
            cells.append(cell(summarize(values, row.minimum, row.maximum), row.unit))
    return cells


def rows_table(results, rows):
    header = ["row", "limit"] + results.corners + ["view", "status"]
    body = [[f"{row.name} ({row.unit})", limit_text(row)] + row_cells(results, row)
            + [view_of(row), status_text(results, row)] for row in rows]
    return table(header, body)


def value_at(results, row, corner="tt"):
    values = results.of(row, corner)
    if len(values) != 1:
        raise DatasheetError(f"row {row} has {len(values)} values at {corner}, not one")
    return values[0].value


def find_row(results, name):
    for row in results.rows:
        if row.name == name:
            return row
    raise DatasheetError(f"no configuration has a row named {name}")


def sweep_peak(results):
    """Stage and g*R of the highest IIP3 in the g*R sweep, per stage."""
    peaks = {}
    for record in results.sweep:
        if record["iip3_dbm"] is None:
            continue
        best = peaks.get(record["stage"])
        if best is None or record["iip3_dbm"] > best["iip3_dbm"]:
            peaks[record["stage"]] = record
    if not peaks:
        raise DatasheetError("sweep_r.csv holds no measured point")
    return peaks


def sweep_peak_all(results):
    peaks = sweep_peak(results)
    if "all" not in peaks:
        raise DatasheetError("sweep_r.csv holds no measured point with every R_f scaled together")
    return peaks["all"]["gr"]


def stage_name(stage):
    return "every stage" if stage == "all" else f"{stage} alone"


def crossed_summary(results):
    """Worst value over the crossed corners of every row held there, with its corner and misses."""
    summary = []
    for row in results.rows:
        held = [record for record in results.crossed if record["row"] == row.name and record["status"] != NOT_HELD]
        measured = [record for record in held if record["worst"] is not None]
        if not measured:
            continue
        picked = worst([record["worst"] for record in measured], row.minimum, row.maximum)
        at = [record["corner"] for record in measured if record["worst"] == picked][0]
        missed = [record["corner"] for record in measured if not record["status"].startswith("met")]
        unmeasured = [record["corner"] for record in held if record["worst"] is None]
        summary.append((row, picked, at, missed, unmeasured))
    if not summary:
        raise DatasheetError("crossed.csv holds no row held at a crossed corner")
    return summary


def crossed_phase(results):
    """The worst seeded phase value at a crossed corner, as a record."""
    phases = [record for record in results.crossed if record["row"] == "phase" and record["worst"] is not None]
    if not phases:
        raise DatasheetError("crossed.csv gives the phase row no value at any crossed corner")
    return max(phases, key=lambda record: record["worst"])


def fault_text(text):
    """signoff's result of a fault without LVS's lists of unmatched nets, which stay in report.json."""
    parts = [part for part in text.split("; ") if not part.startswith("unmatched nets")]
    return "; ".join(parts).replace("|", "/")


def largest_model_error(results):
    return max(results.model, key=lambda record: abs(record["model_peak_db"] - record["transistor_peak_db"]))


def phase_worst(results):
    """The worst phase seed at each corner, from whichever phase row holds there."""
    return {corner: max(value.value for value in results.phase_at(corner)) for corner in results.corners}


def supplies(results):
    return [results.corner_details[corner]["vdd"] for corner in results.corners]


# ------------------------------------------------------------------------------
# Fillers
# ------------------------------------------------------------------------------
# Each marker of the source has one filler here and one entry in FILLERS. A
# filler gives None when it has nothing to show, for example a record that
# --allow-missing lets through, and the paragraph that holds its marker is then
# left out.

def specification_rows(results):
    return rows_table(results, [row for row in results.rows if row.locked and not row.stretch])


def project_rows(results):
    return rows_table(results, [row for row in results.rows if not row.locked and not row.stretch])


def stretch_rows(results):
    return rows_table(results, [row for row in results.rows if row.stretch])


def supply_current(results):
    return table([""] + results.corners,
                 [["supply current (mA)"] + [shown(results.idd[corner], "mA") for corner in results.corners]])


def row_definitions(results):
    return table(["row", "definition", "corners", "reason"],
                 [[row.name, row.about, ", ".join(row.corners) if row.corners else "every corner", row.reason or ""]
                  for row in results.rows])


def peak_frequencies(results):
    return table(["code"] + results.corners,
                 [[str(code)] + [f"{results.peaks[corner][code]:.0f}" for corner in results.corners]
                  for code in CODES])


def bank_span(results):
    return f"{value_at(results, 'cap_code3') - value_at(results, 'cap_code0'):.3f}"


def rf_trim_open(results):
    """The R_f trim that the g*R sweep leaves open, in percent."""
    best = sweep_peak_all(results)
    if abs(best - 1) < 0.05:
        raise DatasheetError(f"the g*R sweep now peaks at g*R = {best:.2f}, so the open R_f trim that section 3 "
                             "of the source describes is gone; rewrite that sentence and its filler")
    return f"{abs(best - 1) * 100:.0f}"


def plot_gain_tt(results):
    plot_gain(results.gain["tt"], "tt", results.plots / "gain_per_code.png")
    return "plots/gain_per_code.png"


def plot_gain_low(results):
    corner = results.corner_of("gain_peak", min)
    plot_gain(results.gain[corner], corner, results.plots / "gain_per_code_worst.png", ", lowest gain_peak")
    return "plots/gain_per_code_worst.png"


def plot_gain_hb_tt(results):
    plot_gain(results.gain_hb["tt"], "tt", results.plots / "gain_per_code_hb.png", band=HIGH_BAND,
              title="High band, gain per code")
    return "plots/gain_per_code_hb.png"


def plot_gain_hb_low(results):
    corner = results.corner_of("gain_peak_hb", min)
    plot_gain(results.gain_hb[corner], corner, results.plots / "gain_per_code_hb_worst.png",
              ", lowest gain_peak_hb", HIGH_BAND, "High band, gain per code")
    return "plots/gain_per_code_hb_worst.png"


def peaks_hb_tt(results):
    peaks = [f"{results.peaks_hb['tt'][code]:.0f}" for code in CODES]
    return f"{', '.join(peaks[:-1])} and {peaks[-1]}"


def row_worst(results, name):
    """A row's worst value over every corner and seed of the run, and its corner."""
    row = find_row(results, name)
    values = [value for value in results.values if value.row == name]
    if not values:
        raise DatasheetError(f"row {name} has no value")
    picked = worst([value.value for value in values], row.minimum, row.maximum)
    return picked, next(value.corner for value in values if value.value == picked)


def worst_text(results, name):
    value, corner = row_worst(results, name)
    unit = find_row(results, name).unit
    return f"{shown(value, unit)} {unit} ({corner})"


def off_gate_worst(results):
    """The longest time of an off path's gate over the benches and corners that print one."""
    (key, corner), value = max(results.off_gate.items(), key=lambda item: item[1])
    return f"{shown(value, 'us')} us ({key} at {corner})"


def plot_nf_curve(results):
    worst_nf = results.corner_of("nf", max)
    plot_nf(results, ["tt"] if worst_nf == "tt" else ["tt", worst_nf], find_row(results, "nf").maximum,
            results.plots / "nf_vs_frequency.png")
    return "plots/nf_vs_frequency.png"


def plot_phase_seeds(results):
    plot_phase(results, find_row(results, "phase").maximum, results.plots / "phase_seeds.png")
    return "plots/phase_seeds.png"


def phase_worst_corner(results):
    worst_seeds = phase_worst(results)
    return max(worst_seeds, key=worst_seeds.get)


def linearity(results):
    summary = []
    for corner in results.corners:
        points = {source: sorted((record for record in results.linearity
                                  if record["corner"] == corner and record["source"] == source),
                                 key=lambda record: record["pin_dbm"])
                  for source in ("transistor", "model")}
        if not points["transistor"] and not points["model"]:
            continue
        transistor = ", ".join(f"{iip3_dbm(point['pin_dbm'], point['fund_dbm'], point['im3_dbm']):.1f} at "
                               f"{point['pin_dbm']:g}" for point in points["transistor"]) or "none"
        model = points["model"]
        run = model_fit.slope_run([point["pin_dbm"] for point in model],
                                  [point["im3_dbm"] for point in model]) if len(model) > 1 else None
        if run is None:
            intercept = "no run of slope 3 within 0.3"
        else:
            chosen = model[run[0]:run[1] + 1]
            value = model_fit.intercept_dbm([point["pin_dbm"] for point in chosen],
                                            [point["fund_dbm"] for point in chosen],
                                            [point["im3_dbm"] for point in chosen])
            intercept = f"{value:.1f} from {chosen[0]['pin_dbm']:g} to {chosen[-1]['pin_dbm']:g}"
        summary.append([corner, transistor, intercept])
    return table(["corner", "IIP3, extracted, at each tone level (dBm at dBm)",
                  "IIP3, model, slope-filtered (dBm, over dBm)"], summary)


def plot_linearity_record(results):
    path = results.plots / "im3_vs_pin.png"
    if results.linearity is None:
        path.unlink(missing_ok=True)
        return None
    plot_linearity(results.linearity, "tt", path)
    return "plots/im3_vs_pin.png"


def sweep_tables(results):
    """IIP3 against g*R per stage, and the points without a result with their reasons."""
    stages = list(dict.fromkeys(record["stage"] for record in results.sweep))
    peaks = sweep_peak(results)
    points = {(record["stage"], record["gr"]): record for record in results.sweep}
    lines, failures = [], []
    for gr in sorted({record["gr"] for record in results.sweep}):
        line = [f"{gr:.2f}"]
        for stage in stages:
            record = points.get((stage, gr))
            if record is None:
                line.append("not run")
            elif record["iip3_dbm"] is None:
                line.append("not run" if record["status"].startswith("not run") else "failed")
                failures.append([stage_name(stage), f"{gr:.2f}", record["status"].replace("|", "/")])
            else:
                line.append(f"{record['iip3_dbm']:.2f}")
        lines.append(line)
    lines.append(["peak at"] + [f"{peaks[stage]['gr']:.2f}" if stage in peaks else "none" for stage in stages])
    return table(["g*R"] + [stage_name(stage) for stage in stages], lines), failures


def sweep_failures(results):
    failures = sweep_tables(results)[1]
    return table(["sweep", "g*R", "reason"], failures) if failures else None


def plot_sweep(results):
    existing(results.plots / "iip3_vs_gr.png", "made by doc/record.py")
    return "plots/iip3_vs_gr.png"


def model(results):
    lines = []
    for corner in results.corners:
        for record in sorted((record for record in results.model if record["corner"] == corner),
                             key=lambda record: record["code"]):
            lines.append([corner, record["code"], f"{record['transistor_peak_db']:.2f}",
                          f"{record['model_peak_db']:.2f}",
                          f"{record['model_peak_db'] - record['transistor_peak_db']:+.2f}"])
    return table(["corner", "code", "extracted (dB)", "model (dB)", "difference (dB)"], lines)


def model_largest(results):
    record = largest_model_error(results)
    return f"{abs(record['model_peak_db'] - record['transistor_peak_db']):.2f}"


def crossed_corners(results):
    return list(dict.fromkeys(record["corner"] for record in results.crossed))


def crossed(results):
    lines = []
    for row, picked, at, missed, unmeasured in crossed_summary(results):
        parts = [f"missed at {', '.join(missed)}"] if missed else []
        parts += [f"not measured at {', '.join(unmeasured)}"] if unmeasured else []
        status = "; ".join(parts) if parts else "met at every crossed corner"
        lines.append([f"{row.name} ({row.unit})", limit_text(row), shown(picked, row.unit), at, status])
    return table(["row", "limit", "worst", "at", "status"], lines)


def phase_grid(results):
    """The balun's phase over the corner grid, without mismatch and over the seeds at its ends."""
    lines = []
    for view in ("schematic", "extracted"):
        nominal = [record for record in results.phase_grid if record["view"] == view and record["seeds"] == 0]
        seeded = [record for record in results.phase_grid if record["view"] == view and record["seeds"] > 0]
        if not nominal or not seeded:
            raise DatasheetError(f"phase_grid.csv lacks the {view} runs without or with mismatch")
        low = min(nominal, key=lambda record: record["least_deg"])
        high = max(nominal, key=lambda record: record["greatest_deg"])
        seeded_low = min(seeded, key=lambda record: record["least_deg"])
        seeded_high = max(seeded, key=lambda record: record["greatest_deg"])
        lines.append([view, str(len(nominal)), f"{low['least_deg']:.2f} ({low['corner']})",
                      f"{high['greatest_deg']:.2f} ({high['corner']})", f"{seeded[0]['seeds']} at {len(seeded)} corners",
                      f"{seeded_low['least_deg']:.2f} ({seeded_low['corner']})",
                      f"{seeded_high['greatest_deg']:.2f} ({seeded_high['corner']})"])
    return table(["view", "corners", "least, nominal", "greatest, nominal", "seeds", "least, seeded",
                  "greatest, seeded"], lines)


def coverage_worst(results):
    return f"{max(value.value for value in results.values if value.row == 'coverage'):.2f}"


def plot_core_layout(results):
    existing(results.plots / "core_layout.png", "made by doc/record.py")
    return "plots/core_layout.png"


def checks_table(report):
    lines = []
    for name in ("drc", "lvs", "pex", "spec"):
        check = report["checks"].get(name)
        if check is None:
            raise DatasheetError(f"the report.json of {report['name']} has no {name} check")
        items = "; ".join(f"{item['name']}: {item['text']}" for item in check["items"]) or "no item"
        notes = "; ".join(check["notes"]) or ""
        lines.append([name, check["status"], items.replace("|", "/"), notes.replace("|", "/")])
    return table(["check", "status", "result", "notes"], lines)


def core_checks(results):
    return checks_table(results.core_report)


def sampler_checks(results):
    return checks_table(results.sampler_report)


def faults(results):
    lines = []
    for report in (results.report, results.core_report):
        check = report["checks"].get("faults")
        if check is None or not check["items"]:
            raise DatasheetError(f"the report.json of {report['name']} has no faults check")
        lines += [[report["name"], item["name"], item["status"], fault_text(item["text"])] for item in check["items"]]
    return table(["configuration", "fault", "status", "result"], lines)


def faults_missed(results):
    """The planted faults that the last runs did not catch, or None when every one was caught."""
    lines = [[report["name"], item["name"], fault_text(item["text"])]
             for report in (results.report, results.core_report)
             for item in report["checks"].get("faults", {}).get("items", []) if item["status"] != "pass"]
    return table(["configuration", "fault", "result"], lines) if lines else None


def rows_met(results):
    """The count of binding and project rows while signoff/pending is empty, when every one is met."""
    if results.pending:
        return None
    rows = [row for row in results.rows if not row.stretch]
    unmet = [row.name for row in rows if not results.status[row.name].startswith("met")]
    if unmet:
        raise DatasheetError(f"{', '.join(unmet)} not met, and signoff/pending holds no item")
    return str(len(rows))


def pending(results):
    if not results.pending:
        return None
    return table(["item", "reason"], [[f"`{key}`", reason] for key, reason in results.pending])


def stretch_missed(results):
    rows = [row for row in results.rows if row.stretch and results.status[row.name].startswith("missed")]
    if not rows:
        return None
    return table(["row", "limit", "tt", "view"],
                 [[f"{row.name} ({row.unit})", limit_text(row),
                   cell(summarize(results.of(row.name, "tt"), row.minimum, row.maximum), row.unit), view_of(row)]
                  for row in rows])


def crossed_missed(results):
    lines = [[f"{row.name} ({row.unit})", ", ".join(missed), ", ".join(unmeasured)]
             for row, _, _, missed, unmeasured in crossed_summary(results) if missed or unmeasured]
    return table(["row", "missed at", "no value at"], lines) if lines else None


def records_missing(results):
    if not results.missing:
        return None
    return table(["record", "made by"], [[f"doc/records/{name}.csv", f"`{OPTIONAL[name]}`"]
                                         for name in results.missing])


def idd_corner(results, pick):
    return pick(results.corners, key=results.idd.get)


def trim_out_range(results):
    return f"{min(results.trim_out.values()):.2f} to {max(results.trim_out.values()):.2f}"


def board_worst(results, trim, c_board):
    lines = [record for record in results.board if record["trim"] == trim and record["c_board_pf"] == c_board]
    if len(lines) != len(results.corners):
        raise DatasheetError(f"doc/records/board.csv holds {len(lines)} lines for TRIM {trim:g} and {c_board:g} pF, "
                             f"not one a corner")
    return max(lines, key=lambda record: record["coverage_db"])


def board_table(results):
    boards = sorted({record["c_board_pf"] for record in results.board})
    rows = []
    for c_board in boards:
        cells = []
        for trim in (1, 0):
            worst_line = board_worst(results, trim, c_board)
            cells.append(f"{worst_line['coverage_db']:.2f} ({worst_line['corner']})")
        rows.append([f"{c_board:g}"] + cells)
    return table(["board beyond the pad (pF)", "TRIM high, worst coverage (dB)", "TRIM low, worst coverage (dB)"],
                 rows)


def board_range(results, trim):
    """The board capacitances, as a range in pF, at which coverage holds at every corner."""
    limit = find_row(results, "coverage").maximum
    held = [c_board for c_board in sorted({record["c_board_pf"] for record in results.board})
            if board_worst(results, trim, c_board)["coverage_db"] <= limit]
    if not held:
        raise DatasheetError(f"no board capacitance holds coverage with TRIM {trim}")
    return f"{min(held):g} to {max(held):g}"


def sampler_table(results):
    by_corner = {record["corner"]: record for record in results.sampler}
    lines = [("output common mode (V)", "out_cm_v", "{:.3f}"), ("output resistance at 1 MHz (Ohm)", "rout_ohm", "{:.0f}"),
             ("output resistance at 403.5 MHz (Ohm)", "rout_403_ohm", "{:.0f}"),
             ("gain to the hold capacitors, track (dB)", "track_gain_db", "{:.2f}"),
             ("gain to the hold capacitors, clocked (dB)", "clocked_gain_db", "{:.2f}")]
    return table([""] + results.corners,
                 [[name] + [form.format(by_corner[corner][key]) for corner in results.corners]
                  for name, key, form in lines])


def sampler_least(results):
    least = min(results.sampler, key=lambda record: record["clocked_gain_db"])
    return f"{least['clocked_gain_db']:.1f} dB at {least['corner']}"


def supply_table(results):
    rows = []
    for corner in results.corners:
        lines = {record["f_mhz"]: record for record in results.supply if record["corner"] == corner}
        least = min(lines.values(), key=lambda record: record["dm_rejection_db"])
        rows.append([corner, f"{lines[403.5]['signal_gain_db']:.2f}"]
                    + [f"{lines[frequency]['dm_gain_db']:.2f}" for frequency in (1.0, 100.0, 403.5)]
                    + [f"{max(record['cm_gain_db'] for record in lines.values()):.2f}",
                       f"{least['dm_rejection_db']:.2f} at {least['f_mhz']:g} MHz"])
    return table(["corner", "signal gain (dB)", "supply to OUTP - OUTN at 1 MHz (dB)", "at 100 MHz (dB)",
                  "at 403.5 MHz (dB)", "supply to common mode, largest (dB)", "least rejection (dB)"], rows)


def supply_least(results):
    least = min(results.supply, key=lambda record: record["dm_rejection_db"])
    return f"{least['dm_rejection_db']:.1f} dB ({least['corner']}, {least['f_mhz']:g} MHz)"


def blocker_table(results):
    rows = []
    for summary in results.blocker_summary:
        lines = [record for record in results.blocker if record["corner"] == summary["corner"]]
        top = max(lines, key=lambda record: record["blocker_dbm"])
        rows.append([summary["corner"], f"{summary['desense_1db_dbm']:.1f}", f"{top['blocker_dbm']:g}",
                     f"{top['vmax_v']:.3f}", top["vmax_device"], summary["status"]])
    return table(["corner", "1 dB desensitisation (dBm)", "highest level run (dBm)",
                  "largest voltage on a bank device there (V)", "device and terminals", "1.98 V check"], rows)


def largest_input(results):
    return f"{min(summary['desense_1db_dbm'] for summary in results.blocker_summary):.0f}"


def blocker_margin(results):
    """How far the largest voltage on a bank device rises above the supply, in mV, over every level run."""
    vdd = {name: details["vdd"] for name, details in results.corner_details.items()}
    return f"{max((record['vmax_v'] - vdd[record['corner']]) * 1000 for record in results.blocker):.0f}"


def needing(record, filler):
    """The filler, giving None while the optional record is not built."""
    return lambda results: None if getattr(results, record) is None else filler(results)


FILLERS = {
    "run_date":             lambda results: results.run_date,
    "run_verdict":          lambda results: results.report["verdict"],
    "core_date":            lambda results: results.core_date,
    "core_verdict":         lambda results: results.core_report["verdict"],
    "peak_low_tt":          lambda results: f"{min(results.peaks['tt'].values()):.0f}",
    "peak_high_tt":         lambda results: f"{max(results.peaks['tt'].values()):.0f}",
    "vdd_range":            lambda results: f"{min(supplies(results)):g} to {max(supplies(results)):g}",
    "sweep_peak_gr":        lambda results: f"{sweep_peak_all(results):.2f}",
    "rf_trim_open":         rf_trim_open,
    "corners":              lambda results: ", ".join(corner_text(name, results.corner_details[name])
                                                      for name in results.corners),
    "seeds":                lambda results: str(results.seeds),
    "specification_rows":   specification_rows,
    "supply_current":       supply_current,
    "project_rows":         project_rows,
    "bank_span":            bank_span,
    "stretch_rows":         stretch_rows,
    "row_definitions":      row_definitions,
    "peak_frequencies":     peak_frequencies,
    "gain_low_corner":      lambda results: results.corner_of("gain_peak", min),
    "plot_gain_tt":         plot_gain_tt,
    "plot_gain_low":        plot_gain_low,
    "nf_high_corner":       lambda results: results.corner_of("nf", max),
    "nf_limit":             lambda results: f"{find_row(results, 'nf').maximum:g}",
    "plot_nf":              plot_nf_curve,
    "phase_worst":          lambda results: shown(max(phase_worst(results).values()), "deg"),
    "phase_worst_corner":   phase_worst_corner,
    "phase_limit":          lambda results: f"{find_row(results, 'phase').maximum:g}",
    "plot_phase":           plot_phase_seeds,
    "linearity":            needing("linearity", linearity),
    "plot_linearity":       plot_linearity_record,
    "sweep":                lambda results: sweep_tables(results)[0],
    "sweep_failures":       sweep_failures,
    "plot_sweep":           plot_sweep,
    "model_limit":          lambda results: f"{find_row(results, 'model').maximum:g}",
    "model":                needing("model", model),
    "model_largest":        needing("model", model_largest),
    "model_largest_code":   needing("model", lambda results: str(largest_model_error(results)["code"])),
    "model_largest_corner": needing("model", lambda results: largest_model_error(results)["corner"]),
    "crossed_count":        needing("crossed", lambda results: str(len(crossed_corners(results)))),
    "crossed_corners":      needing("crossed", lambda results: ", ".join(crossed_corners(results))),
    "crossed":              needing("crossed", crossed),
    "crossed_phase_worst":  needing("crossed", lambda results: shown(crossed_phase(results)["worst"], "deg")),
    "crossed_phase_corner": needing("crossed", lambda results: crossed_phase(results)["corner"]),
    "phase_grid":           needing("phase_grid", phase_grid),
    "peaks_hb_tt":          peaks_hb_tt,
    "gain_hb_low_corner":   lambda results: results.corner_of("gain_peak_hb", min),
    "plot_gain_hb_tt":      plot_gain_hb_tt,
    "plot_gain_hb_low":     plot_gain_hb_low,
    "nf_hb_tt":             lambda results: shown(value_at(results, "nf_hb"), "dB"),
    "nf_hb_worst":          lambda results: shown(row_worst(results, "nf_hb")[0], "dB"),
    "nf_hb_worst_corner":   lambda results: row_worst(results, "nf_hb")[1],
    **{f"first_band_{name}": lambda results, name=name: worst_text(results, name) for name in FIRST_BAND_ROWS},
    "off_gate_worst":       off_gate_worst,
    "bandstep_hold":        lambda results: f"{results.bandstep_hold:g}",
    "coverage_worst":       coverage_worst,
    "trim_out_tt":          lambda results: f"{results.trim_out['tt']:.2f}",
    "trim_out_range":       trim_out_range,
    "board_table":          board_table,
    "board_range_high":     lambda results: board_range(results, 1),
    "board_range_low":      lambda results: board_range(results, 0),
    "coverage_limit":       lambda results: f"{find_row(results, 'coverage').maximum:g}",
    "rbank_board_least":    lambda results: f"{min(results.rbank_board.values()):.0f}",
    "sampler_table":        sampler_table,
    "sampler_least":        sampler_least,
    "supply_table":         supply_table,
    "supply_least":         supply_least,
    "blocker_table":        blocker_table,
    "largest_input":        largest_input,
    "blocker_margin":       blocker_margin,
    "core_width":           lambda results: f"{results.width:.1f}",
    "core_height":          lambda results: f"{results.height:.1f}",
    "core_area":            lambda results: f"{results.area:.0f}",
    "plot_core_layout":     plot_core_layout,
    "core_checks":          core_checks,
    "sampler_date":         lambda results: results.sampler_date,
    "sampler_verdict":      lambda results: results.sampler_report["verdict"],
    "sampler_checks":       sampler_checks,
    "faults":               faults,
    "rows_met":             rows_met,
    "pending":              pending,
    "faults_missed":        faults_missed,
    "stretch_missed":       stretch_missed,
    "crossed_missed":       needing("crossed", crossed_missed),
    "records_missing":      records_missing,
    "idd_high":             lambda results: shown(results.idd[idd_corner(results, max)], "mA"),
    "idd_high_corner":      lambda results: idd_corner(results, max),
    "idd_low":              lambda results: shown(results.idd[idd_corner(results, min)], "mA"),
    "idd_low_corner":       lambda results: idd_corner(results, min),
}


# ------------------------------------------------------------------------------
# Source
# ------------------------------------------------------------------------------

MARKER  = re.compile(r"\{\{(.*?)\}\}")
NAME    = re.compile(r"[a-z][a-z0-9_]*")
PICTURE = re.compile(r"!\[[^\]]*\]\([^)]*\)")


def markers(source):
    """The marker names of a source in order, each checked for its form."""
    names = []
    for match in MARKER.finditer(source):
        if not NAME.fullmatch(match.group(1)):
            raise DatasheetError(f"'{match.group(0)}' is not a marker of the form {{{{name}}}}")
        names.append(match.group(1))
    rest = MARKER.sub("", source)
    if "{{" in rest or "}}" in rest:
        raise DatasheetError("the source holds a '{{' or '}}' that opens or closes no marker")
    return names


def aligned(paragraph):
    """A paragraph of table lines padded as table() pads them, any other paragraph unchanged."""
    lines = paragraph.splitlines()
    if not all(line.startswith("|") for line in lines):
        return paragraph
    rows = []
    for line in lines:
        line = line.rstrip()
        if len(line) < 2 or not line.endswith("|"):
            raise DatasheetError(f"table line '{line}' does not end in '|'")
        rows.append([item.strip() for item in line[1:-1].split("|")])
    if len(rows) < 2 or not all(re.fullmatch(r":?-+:?", item) for item in rows[1]):
        raise DatasheetError(f"the table that starts '{lines[0]}' has no separator line")
    if any(len(row) != len(rows[0]) for row in rows):
        raise DatasheetError(f"the table that starts '{lines[0]}' has rows of unequal length")
    return table(rows[0], rows[2:])


def fill(source, fillers, results):
    """The source with every marker replaced by the text of its filler.

    A marker with no filler and a filler with no marker both fail. When a filler
    gives None, the paragraph that holds its marker is left out, and a table or
    picture goes together with the sentence before it that introduces it.
    """
    names = list(dict.fromkeys(markers(source)))
    unknown = [name for name in names if name not in fillers]
    if unknown:
        raise DatasheetError(f"the source has markers with no filler: {', '.join(unknown)}")
    unused = [name for name in fillers if name not in names]
    if unused:
        raise DatasheetError(f"fillers with no marker in the source: {', '.join(unused)}")

    texts = {}
    for name in names:
        text = fillers[name](results)
        if text is not None and not isinstance(text, str):
            raise DatasheetError(f"the filler of {{{{{name}}}}} gives {type(text).__name__}, not text")
        texts[name] = text

    paragraphs = re.split(r"\n[ \t]*\n", source.strip("\n"))
    left_out = set()
    for index, paragraph in enumerate(paragraphs):
        if not any(texts[name] is None for name in MARKER.findall(paragraph)):
            continue
        left_out.add(index)
        alone = paragraph.strip()
        if MARKER.fullmatch(alone) or PICTURE.fullmatch(alone):
            if index == 0 or paragraphs[index - 1].startswith("#"):
                raise DatasheetError(f"'{alone}' gives nothing, and no sentence before it introduces it")
            left_out.add(index - 1)

    kept = [MARKER.sub(lambda match: texts[match.group(1)], paragraph)
            for index, paragraph in enumerate(paragraphs) if index not in left_out]
    return "\n\n".join(aligned(paragraph) for paragraph in kept) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--source", default=DOC / "datasheet.in.md", type=Path)
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff", type=Path)
    parser.add_argument("--records", default=DOC / "records", type=Path)
    parser.add_argument("--output", default=DOC / "datasheet.md", type=Path)
    parser.add_argument("--allow-missing", action="append", default=[], choices=OPTIONAL, metavar="NAME",
                        help=f"leave out what a record not built yet would show ({', '.join(OPTIONAL)})")
    options = parser.parse_args(arguments)

    try:
        source = existing(options.source, "the datasheet's source").read_text()
        results = Results(options.signoff, options.records, options.output.parent / "plots", options.allow_missing)
        text = fill(source, FILLERS, results)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"datasheet.py: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
