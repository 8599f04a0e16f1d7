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
PENDING = ROOT / "signoff" / "pending"
GDS     = ROOT / "build" / "gds" / "krabalunfront.gds"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
OPTIONAL      = ("linearity", "model", "crossed", "phase_grid")
CODES         = range(4)
NOISE_HZ      = 403.5e6
NF_AGREE_DB   = 0.05
DECIMALS      = {"dB": 2, "dBm": 1, "deg": 2, "mA": 2, "us": 2, "pF": 3, "kOhm": 1}

VIEW_OF_BENCH = {
    "stab":    "schematic",
    "loops":   "schematic",
    "sweep_r": "schematic",
    "model":   "model",
    "nf_pad":  "pad alone",
    "idle":    "extracted, no load",
}

# The cap bench measures these two on lna_in's chain and on the bank as leaf
# schematics, beside the extracted core that it uses for the capacitances.
VIEW_OF_ROW = {"rin": "schematic", "rbank_open": "schematic"}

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

        # Bench outputs at every corner
        self.gain = {corner: [two_columns(spec / "ac" / corner / f"gain_code{code}") for code in CODES]
                     for corner in self.corners}
        self.peaks = {corner: peaks_per_code(spec / "ac" / corner / "run.log") for corner in self.corners}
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
        self.pending = read_pending(PENDING)

        for name in ("core_layout.png", "iip3_vs_gr.png"):
            existing(self.plots / name, "made by doc/record.py")

    def optional(self, path, columns, allow_missing):
        name = path.stem
        if path.is_file():
            if name in allow_missing:
                print(f"datasheet.py: note: {path} exists, so --allow-missing {name} is no longer needed",
                      file=sys.stderr)
            return read_record(path, columns)
        if name not in allow_missing:
            raise DatasheetError(f"{path} is missing (pass --allow-missing {name} while it is not built yet)")
        self.missing.append(path.name)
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
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_gain(results, corner, path, note=""):
    figure, axes = small_figure(f"Gain per code, extracted, {corner}{note}")
    for code, data in zip(CODES, results.gain[corner]):
        axes.plot(data[:, 0] / 1e6, data[:, 1], label=f"code {code}")
    axes.axvspan(320, 480, color="grey", alpha=0.15)
    axes.set_xlim(150, 1500)
    axes.set_ylim(-10, 5 * math.ceil(max(data[:, 1].max() for data in results.gain[corner]) / 5) + 2)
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
# Text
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


def peak_range(results, corner):
    peaks = results.peaks[corner].values()
    return f"{min(peaks):.0f} to {max(peaks):.0f} MHz"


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


def stage_name(stage):
    return "every stage" if stage == "all" else f"{stage} alone"


def section_description(results):
    low = min(results.peaks["tt"].values())
    high = max(results.peaks["tt"].values())
    return f"""## 1 Description

krabalunfront takes a single-ended antenna signal through an off-chip 100 nH coil (Q of 30) into an on-chip bank of MIM capacitors. The coil and the bank form a series LC low-pass tank, whose voltage peak gives passive pre-gain and whose roll-off rejects the third harmonic of the downconverter's LO. A 2-bit code moves the peak from {low:.0f} to {high:.0f} MHz in four steps (ac bench at tt, extracted). A chain of self-biased inverter stages then converts the tank voltage into a differential signal at OUTP and OUTN, which drive the 0.5 pF sampling capacitors of an RF-sampling downconverter.

Every gain stage is a transconductor inverter driving the input X of a load inverter of strength g. The load's feedback resistor R_f runs from its output O back to X. The load therefore presents a conductance g at X whatever R_f is, and the stage gain is -g_tc/g. With R_f = 2/g (g*R = 1 in the terms of A 300-800 MHz tunable LC filter and linearized inverter balun LNA for a low-noise harmonic-rejection RF-sampling receiver, section IV), O mirrors X, both inverters of the stage swing through the same trajectory and their third-order currents partly cancel.
"""


def section_pins(results):
    supplies = [results.corner_details[corner]["vdd"] for corner in results.corners]
    pins = [
        ["RFIN", "in", "tank node, from the off-chip coil"],
        ["CODE0, CODE1", "in", "tank code, CMOS levels, CODE0 switches one unit and CODE1 two"],
        ["OUTP, OUTN", "out", "differential output, self-biased at the inverters' trip point, into the samplers"],
        ["VDD", "supply", f"{min(supplies):g} to {max(supplies):g} V"],
        ["VSS", "supply", "ground"],
    ]
    return f"""## 2 Pins

The pins of the top cell krabalunfront are listed below.

{table(["pin", "direction", "description"], pins)}
"""


def section_blocks(results):
    blocks = [
        ["bank", "fixed trim, a 1-unit and a 2-unit branch of equal MIM units switched by nfet_01v8_lvt, "
                 "res_high_po pull-ups, two inverters per bit as gate drivers",
         "unit 0.50 pF with its bottom plate on RFIN, trim 0.46 pF, switches 40 and 80 um, pull-ups 279 and 139 kOhm"],
        ["lna_in", "Cc as four MIM units, Rb from X1 to the gate, 2g1 into g1", "Cc 4.0 pF, Rb 48 kOhm, g1 7.7 mS, R_f 277 Ohm"],
        ["lna_inv", "g2 into g2, R_d with a transmission gate beside it, and C_bal as the gate capacitance of an "
                    "lvt pair on XP",
         "g2 6.0 mS, R_f 355 Ohm, R_d 274 Ohm, gate 12 and 24 um, C_bal 0.12 pF"],
        ["lna_out", "two matched halves, 2g3 into g3 each", "g3 4.3 mS, R_f 497 Ohm"],
        ["sampler", "downconverter input, a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt into 0.5 pF MIM, drawn "
                    "as a cell of its own", "N 90 um, P 24 um"],
    ]
    peaks = sweep_peak(results)
    if "all" in peaks:
        best = peaks["all"]["gr"]
        peak_text = ("Among the measured points of the g*R sweep with every R_f scaled together, "
                     f"the highest IIP3 lies at g*R = {best:.2f} (section 4.7, tt, schematic)")
        if abs(best - 1) >= 0.05:
            peak_text += f", so a further trim of R_f by about {abs(best - 1) * 100:.0f}% is open"
    else:
        stages = ", ".join(f"g*R = {record['gr']:.2f} for {stage} alone" for stage, record in peaks.items())
        peak_text = f"The g*R sweep peaks at {stages} (section 4.7, tt, schematic)"
    return f"""## 3 Blocks

The blocks and their design values are listed below. Every inverter uses nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um with P/N width ratio 2, in fingers of 2 um (N) and 4 um (P), except lna_out's loads, whose fingers are 2.5 and 5 um so that each splits into two equal halves. The values of g are the sizing targets at tt.

{table(["block", "contents", "main values"], blocks)}

Each R_f is 2/(g - gds) of its own load inverter, taken from an .op of the whole front end at tt on the schematic, so that O mirrors X with the load's own output conductance included. {peak_text}. The trim, the pull-ups and C_bal were set on the extracted core (Design failures, sections 13, 15 and 16). The transmission gate beside R_d carries about half of its conductance, so that the direct path's delay follows g2 over the corners that cross the locked ones (Design failures, section 19).
"""


def section_performance(results):
    corners = ", ".join(corner_text(name, results.corner_details[name]) for name in results.corners)
    spec_rows = [row for row in results.rows if row.locked and not row.stretch]
    project_rows = [row for row in results.rows if not row.locked and not row.stretch]
    stretch_rows = [row for row in results.rows if row.stretch]
    verdict = results.report["verdict"]
    core_verdict = results.core_report["verdict"]

    idd_rows = [["supply current (mA)"] + [shown(results.idd[corner], "mA") for corner in results.corners]]
    c0, c3 = value_at(results, "cap_code0"), value_at(results, "cap_code3")

    definitions = [[row.name, row.about, ", ".join(row.corners) if row.corners else "every corner",
                    row.reason or ""] for row in results.rows]

    peak_rows = [[str(code)] + [f"{results.peaks[corner][code]:.0f}" for corner in results.corners]
                 for code in CODES]
    nf_row = find_row(results, "nf")
    phase_row = find_row(results, "phase")
    low_gain = results.corner_of("gain_peak", min)
    worst_nf = results.corner_of("nf", max)
    nf_corners = ["tt"] if worst_nf == "tt" else ["tt", worst_nf]
    phase_worst = {corner: max(value.value for value in results.phase_at(corner)) for corner in results.corners}
    phase_max_corner = max(phase_worst, key=phase_worst.get)

    return f"""## 4 Performance

The figures below come from `signoff run {CONFIG}` of {results.run_date}, whose verdict is {verdict}, and from `signoff run {CORE}` of {results.core_date}, whose verdict is {core_verdict}. Every bench on the front end's configuration simulates the core extracted flat from its GDS (Magic, capacitance only), loaded by the samplers extracted from theirs. That view is called extracted below. The stab, loops and sweep_r benches drive the leaf schematics by design, and the cap bench takes rin and rbank_open from lna_in's chain and the bank alone as schematics. The view column gives what each bench simulates.

The corners are {corners}. Each cell gives the worst value at that corner. Where a row is printed once per code, the cell gives the range over the four codes, and the phase row gives the worst of its {results.seeds} mismatch seeds. A cell reads n/a where the row's configuration leaves the corner out.

### 4.1 Specification rows

The rows of the specification, with their limits as locked, are listed below.

{rows_table(results, spec_rows)}

The supply current at every corner is listed below (startup bench, extracted). It follows the process, because every stage is a self-biased inverter, and the specification bounds it at tt only.

{table([""] + results.corners, idd_rows)}

### 4.2 Project rows

The project's own rows, from the same runs, are listed below. core_idd comes from the core's own configuration, with the outputs open.

{rows_table(results, project_rows)}

The bank spans {c3 - c0:.3f} pF between code 0 at 480 MHz and code 3 at 320 MHz (cap bench, tt, extracted).

### 4.3 Stretch rows

The stretch rows gate nothing and are listed below. iip3_cancellation is taken on the schematic, because the extracted R_f is fixed.

{rows_table(results, stretch_rows)}

### 4.4 Row definitions

Each row is defined below as its configuration gives it, with the corners it is limited to and the reason.

{table(["row", "definition", "corners", "reason"], definitions)}

### 4.5 Gain and noise

The peak frequency of each code in MHz is listed below (ac bench, extracted).

{table(["code"] + results.corners, peak_rows)}

The gain per code is plotted below at tt and at {low_gain}, the corner of the lowest gain_peak (ac bench of the run above, extracted).

![gain per code at tt, extracted](plots/gain_per_code.png)

![gain per code at {low_gain}, extracted](plots/gain_per_code_worst.png)

The noise figure is plotted below at tt and at {worst_nf}, the corner of the highest NF at 403.5 MHz, each at the code selected for 403.5 MHz (noise bench of the run above, extracted, source at 290 K). The NF limit is {nf_row.maximum:g} dB.

![NF against frequency, extracted](plots/nf_vs_frequency.png)

### 4.6 Balun phase

The phase error at 480 MHz of every mismatch seed is plotted below at each corner (balun bench of the run above, extracted, {results.seeds} seeds). The worst seed reads {shown(phase_worst[phase_max_corner], "deg")} deg at {phase_max_corner}, against {phase_row.maximum:g} deg.

![balun phase error over {results.seeds} seeds, extracted](plots/phase_seeds.png)

{section_linearity(results)}

{section_model(results)}

{section_crossed(results)}"""


def section_linearity(results):
    text = """### 4.7 Linearity

IIP3 depends on the tone level, because the cancelled third-order term leaves the fifth order in view. The twotone bench therefore fixes its tones at -40 dBm. At -45 dBm the IM3 products near the IIP3 peak of a g*R sweep came too close to the numerical floor for the measurement to accept them.
"""
    if results.linearity is None:
        text += "\nThe linearity record (doc/records/linearity.csv), with IM3 and fundamental against input power for the transistors and the model, is not built yet.\n"
    else:
        summary = []
        for corner in results.corners:
            points = {source: sorted((record for record in results.linearity
                                      if record["corner"] == corner and record["source"] == source),
                                     key=lambda record: record["pin_dbm"])
                      for source in ("transistor", "model")}
            if not points["transistor"] and not points["model"]:
                continue
            transistor = ", ".join(f"{iip3_dbm(point['pin_dbm'], point['fund_dbm'], point['im3_dbm']):.1f} at {point['pin_dbm']:g}"
                                   for point in points["transistor"]) or "none"
            model = points["model"]
            run = model_fit.slope_run([point["pin_dbm"] for point in model], [point["im3_dbm"] for point in model]) if len(model) > 1 else None
            if run is None:
                intercept = "no run of slope 3 within 0.3"
            else:
                chosen = model[run[0]:run[1] + 1]
                value = model_fit.intercept_dbm([point["pin_dbm"] for point in chosen],
                                                [point["fund_dbm"] for point in chosen],
                                                [point["im3_dbm"] for point in chosen])
                intercept = f"{value:.1f} from {chosen[0]['pin_dbm']:g} to {chosen[-1]['pin_dbm']:g}"
            summary.append([corner, transistor, intercept])
        text += f"""
The linearity record (doc/records/linearity.csv, written by `make model`) holds the fundamental and the lower IM3 product against the input power of each tone, for the extracted core at three tone levels and for the model from -50 to -25 dBm. The table below gives IIP3 at each transistor point, read as P_in + (P_fund - P_IM3)/2, and the model's intercept, read only from its longest run of points whose IM3 slope is 3 within 0.3. The IM3 slope of the transistors is not 3 between every pair of points, so their single-point figures depend on the level. The model's input P1dB and both IM3 products are in the generated linearity record (doc/linearity.md).

{table(["corner", "IIP3, extracted, at each tone level (dBm at dBm)", "IIP3, model, slope-filtered (dBm, over dBm)"], summary)}

The record at tt is plotted below (extracted and model).

![IM3 and fundamental against input power at tt](plots/im3_vs_pin.png)
"""

    stages = list(dict.fromkeys(record["stage"] for record in results.sweep))
    peaks = sweep_peak(results)
    levels = sorted({record["gr"] for record in results.sweep})
    points = {(record["stage"], record["gr"]): record for record in results.sweep}
    sweep_rows, failures = [], []
    for gr in levels:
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
        sweep_rows.append(line)
    sweep_rows.append(["peak at"] + [f"{peaks[stage]['gr']:.2f}" if stage in peaks else "none" for stage in stages])
    text += f"""
IIP3 against g*R at tt, on the schematic, is listed below in dBm from the record of `make sweep-r` (doc/records/sweep_r.csv). The first column scales every R_f by g*R together, and each other column scales one stage's R_f alone with the rest held at g*R = 1. The tones are -40 dBm each, at 400 and 410 MHz.

{table(["g*R"] + [stage_name(stage) for stage in stages], sweep_rows)}
"""
    if failures:
        text += f"\nThe points without a result are listed below with the reason that the record gives.\n\n{table(['sweep', 'g*R', 'reason'], failures)}\n"
    text += "\nThe sweep is plotted below (sweep_r, tt, schematic).\n\n![IIP3 against g*R, schematic](plots/iip3_vs_gr.png)"
    return text


def section_model(results):
    row = find_row(results, "model")
    if results.model is None:
        return f"""### 4.8 Model

The model row compares the real-number model's peak gain with the transistors' at each code and corner, within {row.maximum:g} dB. The model record (doc/records/model.csv) is not built yet.
"""
    lines = []
    for corner in results.corners:
        for record in sorted((record for record in results.model if record["corner"] == corner),
                             key=lambda record: record["code"]):
            lines.append([corner, record["code"], f"{record['transistor_peak_db']:.2f}",
                          f"{record['model_peak_db']:.2f}",
                          f"{record['model_peak_db'] - record['transistor_peak_db']:+.2f}"])
    largest = max(results.model, key=lambda record: abs(record["model_peak_db"] - record["transistor_peak_db"]))
    return f"""### 4.8 Model

The peak gain of each code from the model record (doc/records/model.csv) is listed below against the transistors (extracted) at the same corner, with the model's difference. The row allows {row.maximum:g} dB.

{table(["corner", "code", "extracted (dB)", "model (dB)", "difference (dB)"], lines)}

The largest difference is {abs(largest['model_peak_db'] - largest['transistor_peak_db']):.2f} dB, at code {largest['code']} and {largest['corner']}.
"""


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


def phase_grid_text(results):
    """The balun's phase over the corner grid, without mismatch and over the seeds at its ends."""
    if results.phase_grid is None:
        return "The record of the phase over the corner grid (doc/records/phase_grid.csv) is not built yet."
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
    return f"""The balun bench alone was also run by `make phase-grid` at every crossing of process (tt, ss, ff, sf, fs), supply (1.62, 1.8, 1.98 V), temperature (-20, 27, 85 C) and the R and C corners (nominal, high, low), on the schematic and on the extracted core, and then with the phase row's seeds at the five corners at either end. A corner is named process_supply_temperature_passives, with m for a negative temperature. The signed phase error in degrees is listed below (doc/records/phase_grid.csv).

{table(["view", "corners", "least, nominal", "greatest, nominal", "seeds", "least, seeded", "greatest, seeded"], lines)}"""


def section_crossed(results):
    if results.crossed is None:
        return f"""### 4.9 Crossed corners

The record of the crossed corners (doc/records/crossed.csv) is not built yet.

{phase_grid_text(results)}
"""
    corners = list(dict.fromkeys(record["corner"] for record in results.crossed))
    lines = []
    for row, picked, at, missed, unmeasured in crossed_summary(results):
        parts = [f"missed at {', '.join(missed)}"] if missed else []
        parts += [f"not measured at {', '.join(unmeasured)}"] if unmeasured else []
        status = "; ".join(parts) if parts else "met at every crossed corner"
        lines.append([f"{row.name} ({row.unit})", limit_text(row), shown(picked, row.unit), at, status])
    return f"""### 4.9 Crossed corners

The locked corners pair slow transistors with high R and C and fast ones with low R and C. `make crossed` runs every bench but nf_pad and sweep_r once at {len(corners)} further corners that cross those pairings within the specification's ranges ({", ".join(corners)}), on the extracted core and with the phase row's seeds. Their definitions and every value are in the generated record doc/crossed.md. The worst value over those corners of every row held there is listed below, with the corners where it was missed or gave no value. ss_hot_low, where the phase balance once failed, is a corner of the front end's configuration and appears in the tables above.

{table(["row", "limit", "worst", "at", "status"], lines)}

Every miss is explained in Design failures (doc/failures.md). {crossed_phase_text(results)}

{phase_grid_text(results)}
"""


def crossed_phase_text(results):
    phases = [record for record in results.crossed if record["row"] == "phase" and record["worst"] is not None]
    if not phases:
        return "The phase row gave no value at a crossed corner."
    top = max(phases, key=lambda record: record["worst"])
    limit = find_row(results, "phase").maximum
    return (f"The phase rows name their own corners, so doc/crossed.md shows their values in brackets. Over the "
            f"seeds the worst at a crossed corner is {shown(top['worst'], 'deg')} deg at {top['corner']}, "
            f"against {limit:g} deg.")


def section_port(results):
    coverage = max(value.value for value in results.values if value.row == "coverage")
    supplies = [results.corner_details[corner]["vdd"] for corner in results.corners]
    phase = max(value.value for value in results.values if value.row in PHASE_ROWS)
    port = [
        ["supply", "65 nm core supply", f"1.8 V, {min(supplies):g} to {max(supplies):g} V", "SKY130 1.8 V devices"],
        ["devices and P/N sizing", "65 nm inverters", "lvt N and P at L = 0.35 um, P/N width 2",
         "Standard-Vt inverters at 1.62 V and -20 C run near threshold and lose most of their gm "
         "(Design failures, section 1). lvt devices hold it over the corners, and P/N 2 centres the trip point."],
        ["feedback resistors", "R = 1/g, 2R for g", "R_f = 2/(g - gds) per stage, res_high_po",
         "The load's own gds takes part of its current, so R = 2/g leaves O short of mirroring X "
         "(Design failures, section 6)."],
        ["phase balance", "suggested capacitor at the direct path",
         "R_d and a transmission gate in parallel, into C_bal as the gate capacitance of an lvt pair on XP",
         f"Delays XP by the unit stage's pole. The gate's share of the conductance follows g2 where the resistor "
         f"corner runs against the transistors', and C_bal follows the oxide of the lna_out inputs, not the MIM "
         f"corner. The phase error stays within {phase:.2f} deg over {results.seeds} seeds at every corner "
         f"(sections 4.6 and 4.9)."],
        ["tank capacitors", "0.5 and 1.2 pF, MOS switched",
         "2-bit bank of equal MIM units with their bottom plates on RFIN, a trim, lvt switches, res_high_po pull-ups to VDD",
         f"Equal units keep the binary steps even, and coverage stays within {coverage:.2f} dB at every corner. "
         "The bottom plates' parasitic adds to every code and the trim takes it back. The pull-ups reverse-bias the off switch."],
    ]
    return f"""## 5 Port to SKY130

The changes from the reference design (A 300-800 MHz tunable LC filter and linearized inverter balun LNA, 65 nm CMOS, sections III and IV) are listed below with their reasons.

{table(["item", "reference design", "this design", "reason"], port)}
"""


def section_measurement(results):
    benches = [
        ["codestep", "settling after the code is stepped 3 to 0 and 0 to 3 through the bank's drivers during a "
                     "-60 dBm 403.5 MHz tone, until both switch nodes are within 1% of VDD and the output envelope within 0.5 dB"],
        ["loops (command)", "loop gain and phase margin of Rb's loop and each R_f loop by Tian's two-injection method, "
                            "with the probe inserted at run time into the leaf schematics that signoff passes "
                            "(M. Tian and others, Striving for small-signal stability, IEEE Circuits and Devices Magazine, 2001)"],
        ["idle", "supply current of the extracted core alone after power-up, the row of the core's own configuration"],
    ]
    return f"""## 6 Measurement

Every bench is a plain ngspice deck in bench/ unless it is a command. The fixture holds a 50 Ohm source, the coil as 100 nH with 8.45 Ohm, a 0.15 pF pad, krabalunfront, and a sampler on each output, held in track by its clock drivers. The code for 403.5 MHz is the one with the highest .ac gain there, found by each deck. The noise bench holds the source at 290 K by `dtemp` from the circuit temperature, because ngspice 45 offsets a resistor's instance temperature by tnom in its noise. It also writes the NF curve over 300 to 500 MHz at the selected code, plotted in section 4.5. The two-tone window is 100 ns long and starts 200 ns after the tones, so that the Cc and Rb start-up tail lies below the floor bins. The IIP3 and NF arithmetic is in measure/ with pytest cases in tests/. The known-answer deck bench/nf_pad.sp checks the noise path at every corner.

The benches added with the layout are listed below.

{table(["bench", "what it prints"], benches)}
"""


def section_layout(results):
    checks = []
    for name in ("drc", "lvs", "pex", "spec"):
        check = results.core_report["checks"].get(name)
        if check is None:
            raise DatasheetError(f"the core's report.json has no {name} check")
        items = "; ".join(f"{item['name']}: {item['text']}" for item in check["items"]) or "no item"
        notes = "; ".join(check["notes"]) or ""
        checks.append([name, check["status"], items.replace("|", "/"), notes.replace("|", "/")])
    faults = []
    for report in (results.report, results.core_report):
        check = report["checks"].get("faults")
        if check is None or not check["items"]:
            raise DatasheetError(f"the report.json of {report['name']} has no faults check")
        faults += [[report["name"], item["name"], item["status"], fault_text(item["text"])] for item in check["items"]]
    placement = [
        ["bank", "the four MIMs in a 2 by 2 array, the switches beside the units' top-plate connections, the pull-ups "
                 "as snakes over the array and between the bits, RFIN gathering the units' bottom plates and the trim's "
                 "top plate on metal4 and leaving on the right edge"],
        ["lna_in", "Cc as a 2 by 2 array of 22.3 um units, RFIN entering on metal4, G taken off the array's edge at "
                   "two short points, Rb as a snake over the transconductor"],
        ["lna_inv", "R_d at the left edge, C_bal's N and P gate capacitors in a column beside it and the "
                    "transmission gate in the next, the two inverters side by side in the same orientation, XP and XN "
                    "leaving as a pair of tracks through the same channel"],
        ["lna_out", "one row of N and one of P devices, common-centroid (load, transconductor for P, N, N, P, mirrored), "
                    "each transconductor split in two halves of five fingers and each load in two of two fingers, a "
                    "shorted dummy at each end, the nets on metal4 tracks between the rows"],
        ["top", "XP and XN cross one gap with jogs of equal height, and every probed inner net is labelled in the top cell"],
    ]
    return f"""## 7 Layout

The core is drawn by one Magic Tcl script, layout/core.tcl, with the kit's device generators for every MOS, MIM and poly resistor. The leaves are cells of their own, named as their subcircuits and placed as instances named as in the parent netlist (xbank, xlna_in, xlna_inv, xlna_out), so that the extracted inner nets carry the schematic's names. They sit in a row in signal order on a common VSS rail of metal3, and their VDD rails rise to one bus over the row. The core measures {results.width:.1f} by {results.height:.1f} um ({results.area:.0f} um2, from the LVS check of the core's configuration). The picture below is rendered from the GDS by `make datasheet`.

![core layout](plots/core_layout.png)

The placement choices that the figures depend on are listed below.

{table(["block", "layout"], placement)}

The drawn core is signed off by its own configuration, {CORE}, of kind analog. Its last run of {results.core_date} gives the verdict {results.core_report['verdict']} with the checks below. The planted faults follow in the next table.

{table(["check", "status", "result", "notes"], checks)}

The front end's configuration gives krabalunfront its layout key, so every bench simulates the extracted core. Both configurations carry a planted fault, each a slip made where a designer could make it: C_bal's gate capacitors drawn and netlisted 1.5 um long for 0.5 um, which the phase row must catch, and XN's channel track in lna_inv set at XP's height, which LVS must catch. The last runs give the results below.

{table(["configuration", "fault", "status", "result"], faults)}
"""


def fault_text(text):
    """signoff's result of a fault without LVS's lists of unmatched nets, which stay in report.json."""
    parts = [part for part in text.split("; ") if not part.startswith("unmatched nets")]
    return "; ".join(parts).replace("|", "/")


def section_open(results):
    high = max(results.corners, key=results.idd.get)
    low = min(results.corners, key=results.idd.get)
    if results.pending:
        text = f"""## 8 Open items

Every open item stands in signoff/pending and is printed by CI. The items are listed below with their reasons.

{table(["item", "reason"], [[f"`{key}`", reason] for key, reason in results.pending])}
"""
    else:
        text = "## 8 Open items\n\nsignoff/pending holds no item, so every binding and project row of both configurations is met and every part is built.\n"
    stretch = [row for row in results.rows if row.stretch and results.status[row.name].startswith("missed")]
    if stretch:
        text += "\nThe stretch rows below are missed. They gate nothing, and signoff prints each as a note.\n\n"
        text += table(["row", "limit", "tt", "view"],
                      [[f"{row.name} ({row.unit})", limit_text(row), cell(summarize(results.of(row.name, "tt"), row.minimum,
                                                                                   row.maximum), row.unit), view_of(row)]
                       for row in stretch]) + "\n"
    if results.crossed is not None:
        listed = [[f"{row.name} ({row.unit})", ", ".join(missed), ", ".join(unmeasured)]
                  for row, _, _, missed, unmeasured in crossed_summary(results) if missed or unmeasured]
        if listed:
            text += ("\nAt the crossed corners of section 4.9, which CI does not run, the rows below are missed or gave "
                     "no value. Each is listed with its cause in Design failures (doc/failures.md).\n\n")
            text += table(["row", "missed at", "no value at"], listed) + "\n"
    sections = {"linearity.csv": "4.7", "model.csv": "4.8", "crossed.csv": "4.9", "phase_grid.csv": "4.9"}
    for name in results.missing:
        text += f"\nThe record {name} in doc/records/ is not built yet, and section {sections[name]} says so.\n"
    text += (f"\nThe supply current follows the process ({shown(results.idd[high], 'mA')} mA at {high}, "
             f"{shown(results.idd[low], 'mA')} mA at {low}), and a bias that holds g*R and current over the corners is later work.\n")
    return text


def compose(results):
    head = f"""# krabalunfront datasheet

This file is generated by `make datasheet` (doc/datasheet.py) from the last `signoff run` on {CONFIG} ({results.run_date}) and on {CORE} ({results.core_date}), and from the records in doc/records/. It is not edited by hand.

Tunable LC pre-filter and inverter balun LNA, 320 to 480 MHz, SKY130, 1.8 V.
"""
    sections = [head, section_description(results), section_pins(results), section_blocks(results),
                section_performance(results), section_port(results), section_measurement(results),
                section_layout(results), section_open(results)]
    return "\n".join(section.rstrip("\n") + "\n" for section in sections)


def draw(results):
    results.plots.mkdir(parents=True, exist_ok=True)
    low_gain = results.corner_of("gain_peak", min)
    worst_nf = results.corner_of("nf", max)
    plot_gain(results, "tt", results.plots / "gain_per_code.png")
    plot_gain(results, low_gain, results.plots / "gain_per_code_worst.png", ", lowest gain_peak")
    plot_nf(results, ["tt"] if worst_nf == "tt" else ["tt", worst_nf], find_row(results, "nf").maximum,
            results.plots / "nf_vs_frequency.png")
    plot_phase(results, find_row(results, "phase").maximum, results.plots / "phase_seeds.png")
    if results.linearity is not None:
        plot_linearity(results.linearity, "tt", results.plots / "im3_vs_pin.png")
    else:
        (results.plots / "im3_vs_pin.png").unlink(missing_ok=True)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff", type=Path)
    parser.add_argument("--records", default=DOC / "records", type=Path)
    parser.add_argument("--output", default=DOC / "datasheet.md", type=Path)
    parser.add_argument("--allow-missing", action="append", default=[], choices=OPTIONAL, metavar="NAME",
                        help=f"list a record as not built yet instead of failing ({', '.join(OPTIONAL)})")
    options = parser.parse_args(arguments)

    try:
        results = Results(options.signoff, options.records, options.output.parent / "plots", options.allow_missing)
        text = compose(results)
        draw(results)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"datasheet.py: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
