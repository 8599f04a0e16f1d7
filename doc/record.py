# ==============================================================================
# record.py   writes the records and the layout picture
# ==============================================================================

import csv
import re
import sys
import time
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

DOC   = Path(__file__).resolve().parent
ROOT  = DOC.parent
PLOTS = DOC / "plots"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(DOC))
sys.path.insert(0, str(ROOT / "bench"))

import datasheet  # noqa: E402
from datasheet import table  # noqa: E402
import phase_grid as grid  # noqa: E402
from measure import MeasureError, model_fit, number  # noqa: E402


class RecordError(Exception):
    pass


def fail(message):
    print(f"record.py: {message}", file=sys.stderr)
    sys.exit(1)


def small_figure():
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


# ------------------------------------------------------------------------------
# IIP3 against g*R
# ------------------------------------------------------------------------------

STAGES  = ("all", "lna_in", "lna_inv", "lna_out")
RECORDS = DOC / "records"


def sweep_points(stage, log_path):
    """IIP3 (dBm) and failure reason by g*R, as bench/sweep_r.py printed them for one stage."""
    name = "iip3" if stage == "all" else f"iip3_{stage}"
    where = "" if stage == "all" else f"{stage} "
    points, failures = {}, {}
    for line in log_path.read_text(errors="replace").splitlines():
        met = re.fullmatch(rf"{name}_gr_([0-9.]+)_dbm = (\S+)", line.strip())
        missed = re.fullmatch(rf"failed at {where}g\*R = ([0-9.]+): (.*)", line.strip())
        if met:
            points[round(float(met.group(1)), 2)] = float(met.group(2))
        elif missed:
            failures[round(float(missed.group(1)), 2)] = missed.group(2)
    return points, failures


def sweep_corner(folders):
    """The corner named on the first line of each run's header ('* tt')."""
    corners = set()
    for folder in folders:
        header = folder / "header.spice"
        if header.is_file():
            first = header.read_text(errors="replace").split("\n", 1)[0]
            if first.startswith("*") and first[1:].strip():
                corners.add(first[1:].strip())
    if len(corners) > 1:
        fail(f"the stage runs were made at different corners: {', '.join(sorted(corners))}")
    return corners.pop() if corners else "unknown"


def sweep_tones(folders):
    """Tones and their available power, from the twotone.par the decks wrote."""
    tones = set()
    for par in sorted(path for folder in folders for path in folder.glob("*/twotone.par")):
        pairs = {}
        for line in par.read_text(errors="replace").splitlines():
            if "=" in line:
                key, value = (word.strip() for word in line.split("=", 1))
                pairs[key] = value
        try:
            f1, f2 = float(pairs["f1_hz"]), float(pairs["f2_hz"])
            pin = 10 * numpy.log10(float(pairs["emf_v"]) ** 2 / (8 * float(pairs["rs_ohm"])) / 1e-3)
        except (KeyError, ValueError):
            continue
        tones.add((round(pin, 1), f1 / 1e6, f2 / 1e6))
    if len(tones) > 1:
        fail(f"the points were run with different tones: {sorted(tones)}")
    if not tones:
        return "tones not recorded (no twotone.par was written)"
    pin, f1, f2 = tones.pop()
    return f"two tones of {pin:g} dBm available each at {f1:g} and {f2:g} MHz"


def sweep(kept, points_text=""):
    """Record the sweeps kept by make sweep-r, one run folder per stage under kept.

    Every point asked for (points_text, else every point found) gets a row for
    every stage: ok with its IIP3, or its failure reason, or why no result
    was printed.
    """
    kept = Path(kept)
    if not kept.is_dir():
        fail(f"{kept} is missing")
    try:
        asked = [round(float(word), 2) for word in points_text.split()]
    except ValueError:
        fail(f"'{points_text}' is not a list of g*R values")

    folders = {stage: kept / stage for stage in STAGES}
    found, reasons = {}, {}
    for stage, folder in folders.items():
        log_path = folder / "command.log"
        if log_path.is_file():
            found[stage] = sweep_points(stage, log_path)
        else:
            found[stage] = ({}, {})
            reasons[stage] = f"not run: {log_path} is missing"
    grs = sorted(set(asked) | {gr for points, failures in found.values() for gr in (*points, *failures)})
    if not grs:
        fail(f"{kept} holds no sweep point")

    rows = []   # stage, g*R, IIP3 or None, status
    for stage in STAGES:
        points, failures = found[stage]
        for gr in grs:
            if gr in points:
                rows.append((stage, gr, points[gr], "ok"))
            elif gr in failures:
                rows.append((stage, gr, None, failures[gr]))
            else:
                rows.append((stage, gr, None, reasons.get(
                    stage, f"no result printed in {folders[stage] / 'command.log'}")))

    # machine-readable record
    RECORDS.mkdir(exist_ok=True)
    with open(RECORDS / "sweep_r.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("stage", "gr", "iip3_dbm", "status"))
        for stage, gr, iip3, status in rows:
            writer.writerow((stage, f"{gr:.2f}", "" if iip3 is None else f"{iip3:.3f}", status))

    # human record
    corner = sweep_corner(folders.values())
    tones = sweep_tones(folders.values())
    table = {(stage, gr): (iip3, status) for stage, gr, iip3, status in rows}
    notes = []
    lines = [
        "# IIP3 against g*R",
        "",
        "Generated by `make sweep-r` (doc/record.py) from the sweep_r command bench (bench/sweep_r.py),",
        f"run once a stage as `SWEEP_R_STAGE=<stage> SWEEP_R_POINTS=\"...\" signoff sim signoff/krabalunfront.toml sweep_r --corner {corner}`.",
        f"View: schematic (the leaves' schematics, since the drawn core has no parameters). Corner: {corner}.",
        f"Tones: {tones}.",
        "Column all scales every R_f by g*R together; a stage's column changes that stage's g*R alone,",
        "with the other two stages held at g*R = 1. A point whose measurement failed is listed with its reason.",
        "Machine-readable record: doc/records/sweep_r.csv; plot: doc/plots/iip3_vs_gr.png.",
        "",
        "IIP3 (dBm):",
        "",
        "| g*R | " + " | ".join(STAGES) + " |",
        "|---" * (len(STAGES) + 1) + "|",
    ]
    for gr in grs:
        cells = []
        for stage in STAGES:
            iip3, status = table[(stage, gr)]
            if iip3 is not None:
                cells.append(f"{iip3:.2f}")
            else:
                notes.append(f"{stage}, g*R = {gr:.2f}: {status}")
                cells.append(f"failed ({len(notes)})")
        lines.append(f"| {gr:.2f} | " + " | ".join(cells) + " |")
    peaks = []
    for stage in STAGES:
        met = {gr: iip3 for (where, gr), (iip3, _) in table.items() if where == stage and iip3 is not None}
        if met:
            best = max(met, key=met.get)
            peaks.append(f"{best:.2f} ({met[best]:.2f} dBm)")
        else:
            peaks.append("none")
    lines.append("| peak at | " + " | ".join(peaks) + " |")
    if notes:
        lines += ["", "Failed points:", ""] + [f"{index}. {note}" for index, note in enumerate(notes, 1)]
    (DOC / "sweep_r.md").write_text("\n".join(lines) + "\n")

    # plot, one curve a stage
    figure, axes = small_figure()
    for stage in STAGES:
        xs = [gr for gr in grs if table[(stage, gr)][0] is not None]
        missed = len(grs) - len(xs)
        label = stage if not missed else f"{stage} ({missed} failed)"
        axes.plot(xs, [table[(stage, gr)][0] for gr in xs], "o-", markersize=3, label=label)
    axes.axvline(1.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("g*R (all: every stage; else that stage alone)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title(f"IIP3 against g*R, {corner}, schematic")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "iip3_vs_gr.png")


# ------------------------------------------------------------------------------
# Records by corner
# ------------------------------------------------------------------------------

CONFIG           = ROOT / "signoff" / "krabalunfront.toml"
CODES            = range(4)
MODEL_HEADER     = ("corner", "code", "transistor_peak_db", "model_peak_db")
LINEARITY_HEADER = ("corner", "source", "pin_dbm", "fund_dbm", "im3_dbm")
GAIN_HEADER      = ("corner", "source", "pin_dbm", "gain_db")
TRANSISTOR_DBM   = (-45.0, -40.0, -35.0)
MODEL_DBM        = tuple(float(level) for level in range(-50, -24))
COMPRESSION_TOP  = -10.0


def corner_names(config=CONFIG):
    """Corners of the configuration, the included limits first, as signoff lists them."""
    try:
        own = tomllib.loads(config.read_text())
        locked = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"the corners cannot be read from {config}: {error}") from None
    corners = [corner["name"] for corner in locked.get("corner", []) + own.get("corner", [])]
    if not corners:
        raise RecordError(f"{config} gives no corner")
    return corners


def check_run(run_folder, corner, corners):
    """The run folder must exist and its header must name the corner ('* tt')."""
    if corner not in corners:
        raise RecordError(f"'{corner}' is not a corner of {CONFIG.name} ({', '.join(corners)})")
    header = run_folder / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header} is missing, so the run's corner is unknown")
    first = header.read_text(errors="replace").split("\n", 1)[0]
    if first[1:].strip() != corner or not first.startswith("*"):
        raise RecordError(f"{header} begins '{first}', not '* {corner}'")


def recorded_rows(path, header, corners):
    """Rows of an existing record as lists of fields, none when there is no record yet."""
    if not path.is_file():
        return []
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != list(header):
        raise RecordError(f"{path}: the first line is not {','.join(header)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = next(csv.reader([line]), [])
        if len(fields) != len(header) or fields[0] not in corners:
            raise RecordError(f"{path} line {line_number}: '{line}' is not a row of {','.join(header)} "
                              f"at a corner of the configuration")
        rows.append(fields)
    return rows


def merge(path, header, corner, rows, corners):
    """Writes a record with the rows of one corner replaced and every other corner's kept.

    Rows are ordered by corner as the configuration lists them, each
    corner's in the order given. Nothing is written when the old record
    cannot be read.
    """
    kept = [fields for fields in recorded_rows(path, header, corners) if fields[0] != corner]
    merged = sorted(kept + [[str(field) for field in row] for row in rows], key=lambda row: corners.index(row[0]))

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(merged)
    return merged


def log_number(text, where):
    return number(text, where, RecordError)


def log_pairs(log_path, keys):
    """Lines of the bench's log as (place, key, number) for the given key patterns.

    A line that starts with one of the keys must read 'key = number'.
    """
    if not log_path.is_file():
        raise RecordError(f"{log_path} is missing, so the run printed nothing to record")
    pairs = []
    for line_number, line in enumerate(log_path.read_text(errors="replace").splitlines(), 1):
        where = f"{log_path} line {line_number}"
        word = re.match(r"\s*(\w+)", line)
        if not word or not any(re.fullmatch(key, word.group(1)) for key in keys):
            continue
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not found:
            raise RecordError(f"{where}: '{line.strip()}' is not '{word.group(1)} = number'")
        pairs.append((where, found.group(1), log_number(found.group(2), where)))
    return pairs


def log_errors(log_path):
    return [line.strip() for line in log_path.read_text(errors="replace").splitlines()
            if line.strip().startswith("error:")]


def model_peaks(log_path):
    """Peak gain in dB of the transistors and of the model by code, as bench/model.py printed them.

    'code = N' opens a code, which gain_peak_db_codeN and one
    model_peak_gain_db then belong to.
    """
    transistor, model, code = {}, {}, None
    for where, key, value in log_pairs(log_path, (r"code", r"gain_peak_db_code\d+", r"model_peak_gain_db")):
        if key == "code":
            if value not in CODES:
                raise RecordError(f"{where}: code {value:g} is not 0 to 3")
            code = int(value)
            continue
        if code is None:
            raise RecordError(f"{where}: {key} comes before any 'code = N'")
        if key not in ("model_peak_gain_db", f"gain_peak_db_code{code}"):
            raise RecordError(f"{where}: {key} follows 'code = {code}'")
        found = model if key == "model_peak_gain_db" else transistor
        if code in found:
            raise RecordError(f"{where}: {key} is given twice for code {code}")
        found[code] = value
    return transistor, model


def model(run_folder, corner):
    """Records the model's peak gain against the transistors' at one corner from the model bench's log.

    Every code that the log gives in full is recorded, in place of the
    corner's old rows, and a run that gave fewer than four fails after
    that.
    """
    run_folder = Path(run_folder)
    corners = corner_names()
    check_run(run_folder, corner, corners)
    log_path = run_folder / "command.log"
    transistor, model_db = model_peaks(log_path)
    codes = sorted(set(transistor) & set(model_db))
    rows = [(corner, code, f"{transistor[code]:.4f}", f"{model_db[code]:.4f}") for code in codes]
    merge(RECORDS / "model.csv", MODEL_HEADER, corner, rows, corners)
    print(f"record.py: {len(rows)} codes of {corner} recorded in doc/records/model.csv")
    if len(rows) != len(CODES):
        errors = log_errors(log_path)
        raise RecordError(f"the run at {corner} gave {len(rows)} of {len(CODES)} codes"
                          + (f" ({errors[-1]})" if errors else ""))


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

LINEARITY_MD = DOC / "linearity.md"
SECTION      = re.compile(r"^## \d+ Corner (\S+)$", re.MULTILINE)


def run_rows(path, header, corner):
    """Rows of a table that the model bench wrote in its run folder, numbers as floats."""
    if not path.is_file():
        raise RecordError(f"{path} is missing (the model bench writes it with MODEL_LINEARITY=1 when the sweep succeeds)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != list(header):
        raise RecordError(f"{path}: the first line is not {','.join(header)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path} line {line_number}"
        fields = next(csv.reader([line]), [])
        if len(fields) != len(header):
            raise RecordError(f"{where}: '{line}' does not hold {len(header)} fields")
        if fields[0] != corner:
            raise RecordError(f"{where}: the corner is '{fields[0]}', not {corner}")
        if fields[1] not in ("transistor", "model"):
            raise RecordError(f"{where}: source '{fields[1]}' is neither transistor nor model")
        rows.append({"source": fields[1]} | {name: log_number(field, where)
                                             for name, field in zip(header[2:], fields[2:])})
    return rows


def levels_of(rows, source, expected, path):
    points = sorted((row for row in rows if row["source"] == source), key=lambda row: row["pin_dbm"])
    levels = tuple(round(point["pin_dbm"], 2) for point in points)
    if levels != expected:
        raise RecordError(f"{path}: the {source} levels are {levels}, not {expected}")
    return points


def fit_figures(log_path):
    """Fitted code, a3 and a5 and the view of the transistors from the bench's log."""
    figures = {}
    for where, key, value in log_pairs(log_path, ("fit_code", "a3_per_v2", "a5_per_v4")):
        if key in figures:
            raise RecordError(f"{where}: {key} is given twice")
        figures[key] = value
    if missing := [key for key in ("fit_code", "a3_per_v2", "a5_per_v4") if key not in figures]:
        raise RecordError(f"{log_path} gives no {', '.join(missing)}")
    views = re.findall(r"^view: (schematic|extracted),", log_path.read_text(errors="replace"), re.MULTILINE)
    if len(views) != 1:
        raise RecordError(f"{log_path} names the view {len(views)} times, once expected")
    figures["view"] = views[0]
    return figures


def analyse(transistor, model_points, upper, gains):
    """Slopes, intercepts and the compression point of one corner."""
    pin = [point["pin_dbm"] for point in model_points]
    fund = [point["fund_dbm"] for point in model_points]
    im3 = [point["im3_dbm"] for point in model_points]
    run = model_fit.slope_run(pin, im3)
    return {
        "model_slopes":      model_fit.im3_slopes(pin, im3),
        "run":               run,
        "model_iip3":        None if run is None else model_fit.intercept_dbm(pin[run[0]:run[1] + 1],
                                                                               fund[run[0]:run[1] + 1],
                                                                               im3[run[0]:run[1] + 1]),
        "transistor_slopes": {product: model_fit.im3_slopes([point["pin_dbm"] for point in points],
                                                            [point["im3_dbm"] for point in points])
                              for product, points in (("390", transistor), ("420", upper))},
        "compression":       model_fit.compression_point([point["pin_dbm"] for point in gains],
                                                         [point["gain_db"] for point in gains]),
    }


def single_iip3(point):
    return point["pin_dbm"] + (point["fund_dbm"] - point["im3_dbm"]) / 2


def compared_rows(transistor, model_points):
    """Transistor points beside the model's at the same level."""
    at_level = {round(point["pin_dbm"], 2): point for point in model_points}
    rows = []
    for point in transistor:
        model_point = at_level[round(point["pin_dbm"], 2)]
        rows.append([f"{point['pin_dbm']:.1f}", f"{point['fund_dbm']:.2f}", f"{model_point['fund_dbm']:.2f}",
                     f"{point['im3_dbm']:.2f}", f"{model_point['im3_dbm']:.2f}",
                     f"{model_point['im3_dbm'] - point['im3_dbm']:+.2f}",
                     f"{single_iip3(point):.2f}", f"{single_iip3(model_point):.2f}"])
    return rows


def meets_slope(slope):
    return abs(slope - model_fit.IM3_SLOPE) <= model_fit.SLOPE_TOLERANCE


def corner_section(corner, run_folder, figures, lower, upper, result):
    """Text of one corner's section, without its numbered heading."""
    view = figures["view"]
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((run_folder / "command.log").stat().st_mtime))
    header = ["P_in", f"fund, {view}", "fund, model", f"IM3, {view}", "IM3, model", f"IM3, model - {view}",
              f"IIP3, {view}", "IIP3, model"]

    slopes = []
    for product, values in result["transistor_slopes"].items():
        for first, last, slope in zip(TRANSISTOR_DBM, TRANSISTOR_DBM[1:], values):
            slopes.append([f"{product} MHz", f"{first:g} to {last:g}", f"{slope:.2f}",
                           "yes" if meets_slope(slope) else "no"])
    if any(row[-1] == "yes" for row in slopes):
        slope_note = "A single-point IIP3 of the transistors is an intercept only at points joined by a slope marked yes."
    else:
        slope_note = ("No slope is 3 within 0.3, so the transistors' single-point IIP3 values are readings at "
                      "their levels and none of them is an intercept.")

    run = result["run"]
    if run is None:
        intercept = ["IIP3 from the slope-3 run", "none", "no neighbouring model points have a slope of 3 within 0.3"]
    else:
        first, last = lower["model"][run[0]]["pin_dbm"], lower["model"][run[1]]["pin_dbm"]
        intercept = ["IIP3 from the slope-3 run", f"{result['model_iip3']:.2f} dBm",
                     f"{first:.0f} to {last:.0f} dBm, {run[1] - run[0] + 1} points"]
    compression = result["compression"]
    if compression is None:
        p1db = ["input P1dB, single tone", "none", f"the gain stays within 1 dB up to {COMPRESSION_TOP:g} dBm"]
    elif compression[1] < 0:
        p1db = ["input P1dB, single tone", f"{compression[0]:.2f} dBm", "extrapolated from the fitted polynomial"]
    else:
        p1db = ["input P1dB, single tone", "none",
                f"the gain first rises by 1 dB, at {compression[0]:.2f} dBm, and no compression is read"]

    sweep = []
    model_slopes = list(result["model_slopes"]) + [None]
    for index, point in enumerate(lower["model"]):
        inside = run is not None and run[0] <= index <= run[1]
        sweep.append([f"{point['pin_dbm']:.1f}", f"{point['fund_dbm']:.2f}", f"{point['im3_dbm']:.2f}",
                      "" if model_slopes[index] is None else f"{model_slopes[index]:.2f}", "yes" if inside else ""])

    return f"""The figures of this section come from `make model CORNER={corner}` of {when}. The transistor points are simulated on the {view} core, and the model's a3 = {figures['a3_per_v2']:.5g} /V^2 and a5 = {figures['a5_per_v4']:.5g} /V^4 were fitted at code {figures['fit_code']:.0f}.

The recorded product at 390 MHz and the tone at 400 MHz are compared with the model below. Powers are in dBm, differences in dB, and IIP3 is P_in + (P_fund - P_IM3)/2 at each point.

{table(header, compared_rows(lower["transistor"], lower["model"]))}

The product at 420 MHz and the tone at 410 MHz are compared in the same way below.

{table(header, compared_rows(upper["transistor"], upper["model"]))}

The IM3 slopes of the {view} core between its points are listed below. {slope_note}

{table(["product", "P_in (dBm)", "slope (dB/dB)", "3 within 0.3"], slopes)}

The model's intercept at 390 MHz and its compression point are listed below. Both are model figures.

{table(["figure", "value", "read from"], [intercept, p1db])}

The model points at 390 MHz are listed below with the IM3 slope to the next point. The points marked yes form the run that the intercept is read from, so the slope listed at its last point is the one that leads out of it.

{table(["P_in (dBm)", "fund, model (dBm)", "IM3, model (dBm)", "slope to next (dB/dB)", "in run"], sweep)}
"""


def kept_sections(path):
    """Corner sections of the existing document by corner name, without their headings."""
    if not path.is_file():
        return {}
    text = path.read_text()
    marks = list(SECTION.finditer(text))
    return {mark.group(1): text[mark.end():marks[index + 1].start() if index + 1 < len(marks) else len(text)].strip("\n")
            for index, mark in enumerate(marks)}


def linearity_document(sections, corners):
    head = f"""# krabalunfront linearity

This file is generated by `make model CORNER=<corner>` (doc/record.py linearity) from the model bench's run folder, one section a corner, and is not edited by hand. Its rows are kept in doc/records/linearity.csv.

## 1 Measurement

Two tones at 400 and 410 MHz of equal available power from the 50 Ohm source (P_in) drive the front end at the code selected for 403.5 MHz. Every output power is that of the differential output voltage into {model_fit.REFERENCE_OHM:g} Ohm. The transistor points are two-tone transients of the core at -45, -40 and -35 dBm, and the model is run at every level from -50 to -25 dBm in 1 dB steps. The model's a3 and a5 are fitted at -40 and -35 dBm, so its point at -45 dBm is a prediction.

The record holds the tone at 400 MHz and the IM3 product below it at 390 MHz. The product at 420 MHz is listed beside it, because the transistors' two products differ by up to a few dB while the memoryless model gives both alike. a3 and a5 are fitted to the larger product of the transistors at each fitted level, which is the one the two-tone bench reads IIP3 from.

The intercept is read only where the IM3 slope is 3 within 0.3 dB/dB. The slope is taken between neighbouring model points, and the longest run of points whose every slope meets it is kept (the lower one when two are equally long). IIP3 is the mean of P_in + (P_fund - P_IM3)/2 over that run, which is the least-squares intercept of lines of slope 1 and 3 through its points.

The input P1dB is a model figure. The 400 MHz tone alone is swept on the model from -50 to {COMPRESSION_TOP:g} dBm in 0.25 dB steps, and P1dB is the level where the gain first falls 1 dB below its value at -50 dBm, interpolated between points. Because a3 and a5 are fitted at -40 and -35 dBm, P1dB extrapolates that polynomial and has no transistor counterpart.
"""
    body = [f"## {number} Corner {corner}\n\n{sections[corner]}\n"
            for number, corner in enumerate((corner for corner in corners if corner in sections), 2)]
    return "\n".join([head] + body)


def linearity(run_folder, corner):
    """Records the linearity sweep of one corner, rows and document, from the model bench's run folder."""
    run_folder = Path(run_folder)
    corners = corner_names()
    check_run(run_folder, corner, corners)
    sides = {}
    for side, name in (("lower", "linearity.csv"), ("upper", "linearity_upper.csv")):
        rows = run_rows(run_folder / name, LINEARITY_HEADER, corner)
        sides[side] = {"transistor": levels_of(rows, "transistor", TRANSISTOR_DBM, run_folder / name),
                       "model":      levels_of(rows, "model", MODEL_DBM, run_folder / name)}
    gains = run_rows(run_folder / "compression.csv", GAIN_HEADER, corner)
    span = sorted(round(row["pin_dbm"], 2) for row in gains)
    if any(row["source"] != "model" for row in gains) or span[:1] + span[-1:] != [MODEL_DBM[0], COMPRESSION_TOP]:
        raise RecordError(f"{run_folder / 'compression.csv'} is not a model sweep "
                          f"from {MODEL_DBM[0]:g} to {COMPRESSION_TOP:g} dBm")
    figures = fit_figures(run_folder / "command.log")
    lower, upper = sides["lower"], sides["upper"]
    try:
        result = analyse(lower["transistor"], lower["model"], upper["transistor"],
                         sorted(gains, key=lambda row: row["pin_dbm"]))
    except MeasureError as error:
        raise RecordError(f"{run_folder}: {error}") from None

    sections = kept_sections(LINEARITY_MD)
    sections[corner] = corner_section(corner, run_folder, figures, lower, upper, result).strip("\n")
    record_path = RECORDS / "linearity.csv"
    recorded = {fields[0] for fields in recorded_rows(record_path, LINEARITY_HEADER, corners)} | {corner}
    if recorded != set(sections):
        raise RecordError(f"{LINEARITY_MD} has sections for {sorted(sections)} but {record_path} rows for "
                          f"{sorted(recorded)}; run `make model` again at the corners that differ")

    new_rows = [(corner, row["source"], f"{row['pin_dbm']:.3f}", f"{row['fund_dbm']:.3f}", f"{row['im3_dbm']:.3f}")
                for row in lower["transistor"] + lower["model"]]
    merge(record_path, LINEARITY_HEADER, corner, new_rows, corners)
    LINEARITY_MD.write_text(linearity_document(sections, corners))
    print(f"record.py: {len(new_rows)} rows of {corner} recorded in doc/records/linearity.csv and doc/linearity.md")


# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------

CROSSED        = ROOT / "bench" / "crossed.toml"
CROSSED_MD     = DOC / "crossed.md"
CROSSED_HEADER = ("corner", "row", "worst", "unit", "status")
NOT_HELD       = datasheet.NOT_HELD


def crossed_corners(config=CROSSED):
    """The crossed corners, which the configuration adds to the front end's own."""
    try:
        own = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"the corners cannot be read from {config}: {error}") from None
    corners = {corner["name"]: corner for corner in own.get("corner", [])}
    if not corners:
        raise RecordError(f"{config} adds no corner")
    return corners


def crossed_rows(benches):
    """Rows of the front end's configuration whose bench was run, in signoff's table order."""
    try:
        _, _, rows = datasheet.read_config(datasheet.CONFIG)
    except datasheet.DatasheetError as error:
        raise RecordError(str(error)) from None
    if unknown := sorted(set(benches) - {row.bench for row in rows}):
        raise RecordError(f"no row of {datasheet.CONFIG} is measured by {', '.join(unknown)}")
    return [row for row in rows if row.bench in benches]


def crossed_results(kept, corner, rows):
    """Record lines of one corner from signoff's table of its run; a row the run left out fails."""
    table_path = kept / corner / "spec" / "table.md"
    try:
        cells = datasheet.read_table_rows(table_path, rows, f"`make crossed` for {corner}")
    except datasheet.DatasheetError as error:
        return None, str(error)
    lines = []
    for row in rows:
        found = cells[row.name]
        where = f"{table_path}, row {row.name}"
        if found["Unit"] != row.unit:
            raise RecordError(f"{where}: the unit is {found['Unit']}, not {row.unit}")
        status = found["Status"] if row.corners is None or corner in row.corners else NOT_HELD
        if found["Status"].startswith("not measured"):
            worst = ""
        else:
            worst = f"{log_number(found['Worst'], where):.5g}"
        lines.append((corner, row.name, worst, row.unit, status))
    return lines, None


def crossed_document(corners, rows, lines, failed, when):
    by_key = {(line[0], line[1]): line for line in lines}
    definitions = []
    for name, corner in corners.items():
        passives = corner.get("res", "nominal")
        definitions.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])

    body = []
    for row in rows:
        cells = []
        for name in corners:
            line = by_key.get((name, row.name))
            if line is None:
                cells.append("not run")
            elif not line[2]:
                cells.append("not measured")
            elif line[4] == NOT_HELD:
                cells.append(f"({line[2]})")
            elif line[4].startswith("met"):
                cells.append(line[2])
            else:
                cells.append(f"{line[2]} {line[4].replace(' on the schematic', '')}")
        body.append([f"{row.name} ({row.unit})", datasheet.limit_text(row)] + cells)

    misses = [[line[1], line[0], line[2] or "none", line[4]] for line in lines
              if not line[4].startswith("met") and (line[4] != NOT_HELD or not line[2])]
    miss_text = (table(["row", "corner", "worst", "status"], misses) if misses
                 else "No row held at a crossed corner was missed.")
    failed_text = ""
    if failed:
        failed_text = ("\n\nThe corners below gave no table, so none of their rows is recorded.\n\n"
                       + table(["corner", "reason"], [[name, reason.replace("|", "/")] for name, reason in failed]))

    return f"""# krabalunfront crossed corners

This file is generated by `make crossed` (doc/record.py crossed) from its runs of {when} and is not edited by hand. Its rows are kept in doc/records/crossed.csv.

## 1 Corners

The locked corners pair slow transistors with high R and C and fast ones with low R and C, each at the supply and temperature that worsen it. The corners below cross those pairings within the specification's ranges, which are 1.62 to 1.98 V, -20 to 85 C, every process corner, and R and C high or low together. The corner ss_hot_low (ss, 1.62 V, 85 C, low R and C) is held with every row by signoff/krabalunfront.toml, so it is left out here.

{table(["corner", "process", "supply (V)", "temperature (C)", "R and C"], definitions)}

## 2 Results

Every bench of the front end except nf_pad and sweep_r was run once at each corner by `signoff sim bench/crossed.toml`, on the extracted core, with the phase row's mismatch seeds. nf_pad depends on the temperature alone, which the locked corners already reach, and sweep_r is a schematic record at tt. Each cell gives signoff's worst value of the row at that corner. A value in brackets belongs to a row that its configuration limits to other corners, so it is shown and not held.

{table(["row", "limit"] + list(corners), body)}

## 3 Misses

The rows held at a crossed corner and missed there, and every row whose bench gave no value, are listed below with signoff's status. Each is explained in Design failures (doc/failures.md).

{miss_text}{failed_text}
"""


def crossed(kept, corners_text, benches_text):
    """Records every row of every crossed corner from the runs kept by make crossed.

    A corner without a table is recorded as failed, and the record is
    written before that failure is passed on.
    """
    kept = Path(kept)
    corners = crossed_corners()
    asked = corners_text.split()
    if unknown := [name for name in asked if name not in corners]:
        raise RecordError(f"{', '.join(unknown)} is not a corner of {CROSSED.name}")
    corners = {name: corners[name] for name in asked}
    rows = crossed_rows(benches_text.split())

    lines, failed = [], []
    for name in corners:
        found, reason = crossed_results(kept, name, rows)
        if found is None:
            failed.append((name, reason))
        else:
            lines += found
    if not lines:
        raise RecordError(f"{kept} holds no table of a crossed corner ({failed[0][1]})")

    RECORDS.mkdir(parents=True, exist_ok=True)
    with open(RECORDS / "crossed.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CROSSED_HEADER)
        writer.writerows(lines)
    tables = [kept / name / "spec" / "table.md" for name in corners if (kept / name / "spec" / "table.md").is_file()]
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(max(path.stat().st_mtime for path in tables)))
    CROSSED_MD.write_text(crossed_document(corners, rows, lines, failed, when))
    print(f"record.py: {len(lines)} rows of {len(corners) - len(failed)} corners recorded in doc/records/crossed.csv")
    if failed:
        raise RecordError(f"no table at {', '.join(name for name, _ in failed)}")
    if unmeasured := [f"{line[1]} at {line[0]}" for line in lines if not line[2]]:
        raise RecordError(f"no value for {', '.join(unmeasured)}")


# ------------------------------------------------------------------------------
# Phase over the corner grid
# ------------------------------------------------------------------------------

PHASE_GRID_HEADER = ("corner", "view", "seeds", "least_deg", "greatest_deg")
PHASE_VIEWS       = ("schematic", "extracted")


def grid_names():
    return [name for name, *_ in grid.corners()]


def signed_phases(folder):
    """Signed phase error by run folder name, from each balun run's log under folder."""
    found = {}
    runs = folder / "spec" / "balun"
    if not runs.is_dir():
        raise RecordError(f"{runs} is missing")
    for run in sorted(runs.iterdir()):
        values = [value for _, _, value in log_pairs(run / "run.log", ("phase_signed_deg",))]
        if len(values) != 1:
            raise RecordError(f"{run / 'run.log'} gives {len(values)} values of phase_signed_deg, one expected")
        found[run.name] = values[0]
    return found


def nominal_phases(kept):
    """Signed phase error without mismatch by view and corner; every grid corner must be there."""
    names = grid_names()
    phases = {}
    for view in PHASE_VIEWS:
        found = signed_phases(Path(kept) / view)
        if missing := [name for name in names if name not in found]:
            raise RecordError(f"the {view} grid run gives no phase at {', '.join(missing[:3])}"
                              f"{' and more' if len(missing) > 3 else ''}")
        phases[view] = {name: found[name] for name in names}
    return phases


def phase_ends(kept, count):
    """The corners at either end of the grid, over both views, for the seeded runs."""
    phases = nominal_phases(kept)
    lowest = {name: min(phases[view][name] for view in PHASE_VIEWS) for name in grid_names()}
    highest = {name: max(phases[view][name] for view in PHASE_VIEWS) for name in grid_names()}
    count = int(count)
    ends = sorted(lowest, key=lowest.get)[:count] + sorted(highest, key=highest.get, reverse=True)[:count]
    print(",".join(dict.fromkeys(ends)))


def phase_grid(kept):
    """Records the grid's phase without mismatch and over the seeds at its ends, in both views."""
    kept = Path(kept)
    phases = nominal_phases(kept)
    rows = [(name, view, 0, f"{phases[view][name]:.3f}", f"{phases[view][name]:.3f}")
            for name in grid_names() for view in PHASE_VIEWS]
    for view in PHASE_VIEWS:
        seeded = {}
        for run, value in signed_phases(kept / f"{view}_seeds").items():
            corner, _, sample = run.rpartition("_sample_")
            if not sample.isdigit() or corner not in phases[view]:
                raise RecordError(f"{kept / f'{view}_seeds'}: run {run} is not CORNER_sample_N of the grid")
            seeded.setdefault(corner, []).append(value)
        for corner, values in seeded.items():
            rows.append((corner, view, len(values), f"{min(values):.3f}", f"{max(values):.3f}"))

    RECORDS.mkdir(parents=True, exist_ok=True)
    with open(RECORDS / "phase_grid.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(PHASE_GRID_HEADER)
        writer.writerows(rows)
    print(f"record.py: {len(rows)} rows recorded in doc/records/phase_grid.csv")


# ------------------------------------------------------------------------------
# Supply and blocker
# ------------------------------------------------------------------------------

SUPPLY_HEADER   = ("corner", "view", "status", "f_mhz", "dm_gain_db", "cm_gain_db", "signal_gain_db",
                   "dm_rejection_db", "cm_rejection_db")
SUPPLY_KEYS     = ("dm_gain_db", "cm_gain_db", "dm_rejection_db", "cm_rejection_db")
SUPPLY_MHZ      = (1.0, 100.0, 403.5)
BLOCKER_HEADER  = ("corner", "view", "status", "blocker_dbm", "tone_gain_db", "desense_db", "vmax_v", "vmax_device")
BLOCKER_KEYS    = ("tone_gain_db", "desense_db", "vmax_v")
BLOCKER_SUMMARY = ("corner", "view", "status", "desense_1db_dbm", "overstress_dbm", "blocker_rejection_db")
SUMMARY_KEYS    = ("desense_1db_dbm", "overstress_dbm", "blocker_rejection_db")
VIEWS           = ("schematic", "extracted")
CONSISTENCY_DB  = 0.01


def corner_title(corner, config=CONFIG):
    """The first line that signoff gives a deck run at the corner ('* run at ss, 1.62 V, 85 C, res high, cap high')."""
    try:
        own = tomllib.loads(config.read_text())
        locked = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"the corners cannot be read from {config}: {error}") from None
    found = [entry for entry in locked.get("corner", []) + own.get("corner", []) if entry["name"] == corner]
    if len(found) != 1:
        raise RecordError(f"{config} defines the corner {corner} {len(found)} times")
    entry = found[0]
    passives = "".join(f", {part} {entry[part]}" for part in ("res", "cap") if part in entry)
    return f"* run at {entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C{passives}"


def deck_run(run_folder, corner):
    """The view of the core that a deck's run simulated, after checking that it ran at the corner."""
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise RecordError(f"{deck} is missing, so the corner did not run")
    first = deck.read_text(errors="replace").split("\n", 1)[0].strip()
    if first != (title := corner_title(corner)):
        raise RecordError(f"{deck} begins '{first}', not '{title}'")
    cells = run_folder / "cells.spice"
    found = re.findall(r"^\* krabalunfront(, extracted by Magic)?$", cells.read_text(errors="replace")
                       if cells.is_file() else "", re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{cells} does not say once how krabalunfront was netlisted")
    return "extracted" if found[0] else "schematic"


def run_failure(log_path):
    """The first error line of a log, None when there is none."""
    if not log_path.is_file():
        return f"{log_path.name} is missing"
    for line in log_path.read_text(errors="replace").splitlines():
        if re.match(r"\s*(error:|error\b)", line, re.IGNORECASE):
            return line.strip()
    return None


def supply_figures(log_path):
    """The signal gain, and the supply's gains and rejections by frequency, from the supply deck's log.

    'f_mhz = F' opens a frequency, whose four figures follow it once each.
    A frequency given in part is left out.
    """
    signal, groups, frequency = None, {}, None
    for where, key, value in log_pairs(log_path, ("signal_gain_db", "f_mhz") + SUPPLY_KEYS):
        if key == "signal_gain_db":
            if signal is not None or groups:
                raise RecordError(f"{where}: signal_gain_db must come once, before every frequency")
            signal = value
        elif key == "f_mhz":
            if value not in SUPPLY_MHZ or value in groups:
                raise RecordError(f"{where}: {value:g} MHz is not one of {SUPPLY_MHZ} given once")
            frequency = value
            groups[frequency] = {}
        elif frequency is None:
            raise RecordError(f"{where}: {key} comes before any 'f_mhz = F'")
        elif key in groups[frequency]:
            raise RecordError(f"{where}: {key} is given twice at {frequency:g} MHz")
        else:
            groups[frequency][key] = value
    if signal is None:
        raise RecordError(f"{log_path} gives no signal_gain_db")

    complete = {}
    for frequency, figures in groups.items():
        if set(figures) != set(SUPPLY_KEYS):
            continue
        for gain, rejection in (("dm_gain_db", "dm_rejection_db"), ("cm_gain_db", "cm_rejection_db")):
            if abs(signal - figures[gain] - figures[rejection]) > CONSISTENCY_DB:
                raise RecordError(f"{log_path}: at {frequency:g} MHz {rejection} is not signal_gain_db less {gain}")
        complete[frequency] = figures
    return signal, complete


def supply_corner(run_folder, corner, view):
    """Record lines of one corner, one a frequency, each with its status."""
    try:
        found = deck_run(run_folder, corner)
        if found != view:
            raise RecordError(f"the run simulated the {found} core, not the {view}")
        failure = run_failure(run_folder / "run.log")
        signal, groups = supply_figures(run_folder / "run.log")
    except RecordError as error:
        return [(corner, view, f"failed: {error}", f"{frequency:g}", "", "", "", "", "") for frequency in SUPPLY_MHZ]

    lines = []
    for frequency in SUPPLY_MHZ:
        if frequency not in groups:
            status = f"failed: {failure or 'no result printed'}"
            lines.append((corner, view, status, f"{frequency:g}", "", "", f"{signal:.4f}", "", ""))
            continue
        figures = groups[frequency]
        lines.append((corner, view, f"failed: {failure}" if failure else "ok", f"{frequency:g}",
                      *(f"{figures[key]:.4f}" for key in ("dm_gain_db", "cm_gain_db")), f"{signal:.4f}",
                      *(f"{figures[key]:.4f}" for key in ("dm_rejection_db", "cm_rejection_db"))))
    return lines


def write_record(path, header, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(lines)


def asked_corners(corners_text, view):
    corners = corner_names()
    asked = corners_text.split()
    if not asked or (unknown := [name for name in asked if name not in corners]):
        raise RecordError(f"'{corners_text}' is not a list of corners of {CONFIG.name} ({', '.join(corners)})")
    if view not in VIEWS:
        raise RecordError(f"the view '{view}' is neither {' nor '.join(VIEWS)}")
    return asked


def supply(kept, corners_text, view):
    """Records the supply bench at every corner asked, a failed corner too, then fails if any did."""
    asked = asked_corners(corners_text, view)
    lines = [line for corner in asked for line in supply_corner(Path(kept) / "spec" / "supply" / corner, corner, view)]
    write_record(RECORDS / "supply.csv", SUPPLY_HEADER, lines)
    print(f"record.py: {len(lines)} rows of {len(asked)} corners recorded in doc/records/supply.csv")
    if failed := sorted({line[0] for line in lines if line[2] != "ok"}):
        raise RecordError(f"the supply bench failed at {', '.join(failed)}")


def blocker_figures(log_path):
    """Levels, summary and notes from the blocker bench's post log.

    'blocker_dbm = L' opens a level, which its three figures and its
    'vmax_device: DEVICE A-B' line follow once each. Only a complete level
    is returned, and an error line of the log raises.
    """
    if not log_path.is_file():
        raise RecordError(f"{log_path} is missing, so the run printed nothing to record")
    levels, summary, notes, level = {}, {}, [], None
    for line_number, line in enumerate(log_path.read_text(errors="replace").splitlines(), 1):
        where = f"{log_path} line {line_number}"
        line = line.strip()
        if line.startswith("error:"):
            raise RecordError(f"{log_path}: {line}")
        if line.startswith("note:"):
            notes.append(line[5:].strip())
            continue
        device = re.fullmatch(r"vmax_device: (\S+ \w+-\w+)", line)
        pair = re.fullmatch(r"(\w+) = (\S+)", line)
        if device or pair:
            key = "vmax_device" if device else pair.group(1)
            if key == "blocker_dbm":
                level = log_number(pair.group(2), where)
                if level in levels or (levels and level <= max(levels)):
                    raise RecordError(f"{where}: {level:g} dBm does not rise from the level before")
                levels[level] = {}
            elif key in SUMMARY_KEYS:
                if key in summary:
                    raise RecordError(f"{where}: {key} is given twice")
                summary[key] = log_number(pair.group(2), where)
            elif key in BLOCKER_KEYS + ("vmax_device",):
                if level is None:
                    raise RecordError(f"{where}: {key} comes before any 'blocker_dbm = L'")
                if key in levels[level]:
                    raise RecordError(f"{where}: {key} is given twice at {level:g} dBm")
                levels[level][key] = device.group(1) if device else log_number(pair.group(2), where)
            else:
                raise RecordError(f"{where}: '{line}' is not a figure of the blocker bench")
        elif line:
            raise RecordError(f"{where}: '{line}' is neither a figure nor a note")

    complete = {level: figures for level, figures in levels.items() if len(figures) == len(BLOCKER_KEYS) + 1}
    if complete:
        reference = complete[min(complete)]["tone_gain_db"]
        for level, figures in complete.items():
            if abs(reference - figures["tone_gain_db"] - figures["desense_db"]) > CONSISTENCY_DB:
                raise RecordError(f"{log_path}: at {level:g} dBm desense_db is not the lowest level's "
                                  f"tone_gain_db less this level's")
    return complete, summary, notes


def blocker_corner(run_folder, corner, view):
    """Record lines of one corner, one a level, and its summary line."""
    try:
        found = deck_run(run_folder, corner)
        if found != view:
            raise RecordError(f"the run simulated the {found} core, not the {view}")
        failure = run_failure(run_folder / "run.log")
        if failure:
            raise RecordError(f"run.log: {failure}")
        levels, summary, notes = blocker_figures(run_folder / "post.log")
        if not levels:
            raise RecordError("no level was printed in full")
    except RecordError as error:
        status = f"failed: {error}"
        return [(corner, view, status, "", "", "", "", "")], (corner, view, status, "", "", "")

    lines = [(corner, view, "ok", f"{level:g}", f"{figures['tone_gain_db']:.4f}", f"{figures['desense_db']:.4f}",
              f"{figures['vmax_v']:.4f}", figures["vmax_device"]) for level, figures in sorted(levels.items())]
    missing = [key for key in SUMMARY_KEYS if key not in summary]
    unexplained = "blocker_rejection_db" in missing or len(notes) < len(missing)
    status = "failed: no summary printed" if unexplained else "; ".join(notes) or "ok"
    return lines, (corner, view, status, *(f"{summary[key]:.4f}" if key in summary else "" for key in SUMMARY_KEYS))


def blocker(kept, corners_text, view):
    """Records the blocker bench's levels and summary at every corner asked, a failed corner too, then fails if any did."""
    asked = asked_corners(corners_text, view)
    lines, summaries = [], []
    for corner in asked:
        found, summary = blocker_corner(Path(kept) / "spec" / "blocker" / corner, corner, view)
        lines += found
        summaries.append(summary)
    write_record(RECORDS / "blocker.csv", BLOCKER_HEADER, lines)
    write_record(RECORDS / "blocker_summary.csv", BLOCKER_SUMMARY, summaries)
    print(f"record.py: {len(lines)} rows of {len(asked)} corners recorded in doc/records/blocker.csv "
          f"and doc/records/blocker_summary.csv")
    if failed := [summary[0] for summary in summaries if summary[2].startswith("failed")]:
        raise RecordError(f"the blocker bench failed at {', '.join(failed)}")


# ------------------------------------------------------------------------------
# Board capacitance
# ------------------------------------------------------------------------------

BOARD_HEADER = ("corner", "view", "status", "trim", "c_board_pf", "coverage_db", "lowest_peak_mhz",
                "highest_peak_mhz")
BOARD_RUN    = re.compile(r"(\w+?)_c_board_(\S+)_trim_(\S+)")
TRIMS        = (0, 1)


def board_runs(folder):
    """Run folders of the ac bench by (corner, c_board in pF, trim), from signoff's names."""
    runs = {}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        found = BOARD_RUN.fullmatch(run.name)
        if not found:
            raise RecordError(f"{run} is not a run of one corner, c_board and trim")
        key = (found.group(1), round(log_number(found.group(2), run) * 1e12, 4), int(log_number(found.group(3), run)))
        runs[key] = run
    return runs


def board_line(run, corner, c_board, trim):
    """One record line: the coverage and the span of the peaks, or why there is none."""
    fields = (corner, "", "", str(trim), f"{c_board:g}")
    try:
        if run is None:
            raise RecordError("the run is missing")
        view = deck_run(run, corner)
        fields = (corner, view, "", str(trim), f"{c_board:g}")
        pairs = log_pairs(run / "run.log", ("coverage_db", "peak_mhz"))
        coverage = [value for _, key, value in pairs if key == "coverage_db"]
        peaks = [value for _, key, value in pairs if key == "peak_mhz"]
        if len(coverage) != 1 or len(peaks) != len(CODES):
            raise RecordError(f"{run / 'run.log'} gives {len(coverage)} coverage and {len(peaks)} peaks, "
                              f"not 1 and {len(CODES)}")
    except RecordError as error:
        return (*fields[:2], f"failed: {error}", *fields[3:], "", "", "")
    return (*fields[:2], "ok", *fields[3:], f"{coverage[0]:.4f}", f"{min(peaks):g}", f"{max(peaks):g}")


def board(kept, corners_text, board_text):
    """Records coverage against board capacitance and TRIM at every corner asked, a failed run too."""
    asked = asked_corners(corners_text, "extracted")
    try:
        boards = [round(float(value), 4) for value in board_text.split()]
    except ValueError:
        raise RecordError(f"'{board_text}' is not a list of capacitances in pF") from None
    if not boards:
        raise RecordError("no board capacitance was asked")
    runs = board_runs(Path(kept) / "spec" / "ac")
    lines = [board_line(runs.get((corner, c_board, trim)), corner, c_board, trim)
             for corner in asked for trim in TRIMS for c_board in boards]
    write_record(RECORDS / "board.csv", BOARD_HEADER, lines)
    print(f"record.py: {len(lines)} runs of {len(asked)} corners recorded in doc/records/board.csv")
    if failed := sorted({line[0] for line in lines if line[2] != "ok"}):
        raise RecordError(f"the ac bench failed or is missing at {', '.join(failed)}")


# ------------------------------------------------------------------------------
# Clocked sampler
# ------------------------------------------------------------------------------

SAMPLER_FIGURES = ("track_gain_db", "clocked_gain_db", "out_cm_v", "rout_ohm", "rout_403_ohm")
SAMPLER_HEADER  = ("corner", "view", "status") + SAMPLER_FIGURES


def run_view(cells_path):
    """extracted or schematic, from the cells that signoff wrote for a run, or each cell's view when they differ."""
    if not cells_path.is_file():
        raise RecordError(f"{cells_path} is missing, so the run's view is unknown")
    views = {}
    for line in cells_path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\.subckt\s+(\S+).*", line.strip(), re.IGNORECASE)
        if found:
            views.setdefault(found.group(1).lower(), "schematic")
        found = re.fullmatch(r"\* (\S+), extracted by Magic", line.strip())
        if found:
            views[found.group(1).lower()] = "extracted"
    if not views:
        raise RecordError(f"{cells_path} holds no cell")
    if len(set(views.values())) == 1:
        return views.popitem()[1]
    return ", ".join(f"{cell} {view}" for cell, view in sorted(views.items()))


def sampler_figures(log_path):
    """Each figure of the clocked sampler bench, printed once in its log."""
    figures = {}
    for where, key, value in log_pairs(log_path, SAMPLER_FIGURES):
        if key in figures:
            raise RecordError(f"{where}: {key} is given twice")
        figures[key] = value
    if missing := [key for key in SAMPLER_FIGURES if key not in figures]:
        errors = log_errors(log_path)
        raise RecordError(f"{log_path} gives no {', '.join(missing)}" + (f" ({errors[-1]})" if errors else ""))
    return figures


def sampler_row(run_folder, corner):
    """Record fields of one corner: view, status and figures, with the reason in status when it failed."""
    view = ""
    try:
        deck_run(run_folder, corner)
        view = run_view(run_folder / "cells.spice")
        figures = sampler_figures(run_folder / "run.log")
    except RecordError as error:
        return [corner, view, f"failed: {error}"] + [""] * len(SAMPLER_FIGURES)
    return [corner, view, "ok"] + [f"{figures[key]:.5g}" for key in SAMPLER_FIGURES]


def sampler(kept, corners_text):
    """Records the clocked sampler bench at every corner asked, from the runs that make sampler kept.

    A corner that gave no figures is recorded with its reason, and the
    record is written before that failure is passed on.
    """
    asked = asked_corners(corners_text, "extracted")
    rows = [sampler_row(Path(kept) / "spec" / "sampler_clocked" / corner, corner) for corner in asked]
    write_record(RECORDS / "sampler.csv", SAMPLER_HEADER, rows)
    print(f"record.py: {len(rows)} corners recorded in doc/records/sampler.csv")
    if failed := [row[0] for row in rows if row[2] != "ok"]:
        raise RecordError(f"no figures at {', '.join(failed)}")


# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

def layout(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        fail(f"{gds_path} is missing")
    try:
        import klayout.lay
    except ImportError:
        fail("the klayout Python module is missing")

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds_path), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PLOTS / "core_layout.png"), 1400, 420)


if __name__ == "__main__":
    commands = {"sweep": sweep, "layout": layout, "model": model, "linearity": linearity, "crossed": crossed,
                "phase-ends": phase_ends, "phase-grid": phase_grid, "supply": supply, "blocker": blocker,
                "board": board, "sampler": sampler}
    arguments = {"sweep": (3, 4), "layout": (3,), "model": (4,), "linearity": (4,), "crossed": (5,),
                 "phase-ends": (4,), "phase-grid": (3,), "supply": (5,), "blocker": (5,),
                 "board": (5,), "sampler": (4,)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) not in arguments[sys.argv[1]]:
        fail("usage: record.py sweep KEPT_FOLDER [\"GR POINTS\"] | layout GDS"
             " | model RUN_FOLDER CORNER | linearity RUN_FOLDER CORNER"
             " | crossed KEPT_FOLDER \"CORNERS\" \"BENCHES\" | phase-ends KEPT_FOLDER COUNT | phase-grid KEPT_FOLDER"
             " | supply KEPT_FOLDER \"CORNERS\" VIEW | blocker KEPT_FOLDER \"CORNERS\" VIEW"
             " | board KEPT_FOLDER \"CORNERS\" \"C_BOARD PF\" | sampler KEPT_FOLDER \"CORNERS\"")
    PLOTS.mkdir(exist_ok=True)
    try:
        commands[sys.argv[1]](*sys.argv[2:])
    except RecordError as error:
        fail(str(error))
