# ==============================================================================
# model.py   real-number model fitted and run at one corner
# ==============================================================================

import csv
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

from deck import signoff_environment, spliced

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_pairs
from measure import model_fit, nf, twotone

FIXTURE    = ROOT / "bench" / "fixture.sp"
FIXTURE_HB = ROOT / "bench" / "fixture_hb.sp"
TWOTONE    = ROOT / "bench" / "twotone.sp"
TWOTONE_HB = ROOT / "bench" / "twotone_hb.sp"
MODEL      = ROOT / "model" / "krabalunfront.sv"
TESTBENCH  = ROOT / "model" / "testbench.cpp"
CELLS      = ("krabalunfront", "sampler")
LEAVES     = ("bank", "bank_hb", "lna_in", "gm_hb", "lna_inv", "lna_out")
CODES      = range(4)

SWEEP_LOW   = 150e6       # peak search, as the ac bench
SWEEP_HIGH  = 1e9
SWEEP_STEP  = 1e6
RS_OHM      = 50.0

SAMPLE_HZ     = 20e9      # 50 ps step, 8 samples a period at three times the high band's 840 MHz peak
IMPULSE_V     = 1e-3
IMPULSE_STEPS = 200000    # 10 us, bins of 100 kHz
NOISE_STEPS   = 2 ** 20
NOISE_SEED    = 1
SELF_CHECK_DB = 0.5       # model against its own fitted noise and IM3

LINEARITY_SWITCH   = "MODEL_LINEARITY"
TRANSISTOR_LEVELS  = (-45.0, -40.0, -35.0)
MODEL_LEVELS       = numpy.arange(-50.0, -24.5, 1.0)
COMPRESSION_LEVELS = numpy.arange(-50.0, -9.9, 0.25)
LINEARITY_HEADER   = ("corner", "source", "pin_dbm", "fund_dbm", "im3_dbm")
SIDES              = ("low", "high")    # IM3 below the lower tone, then above the upper


class BenchError(Exception):
    pass


class Band(NamedTuple):
    name: str
    level: int              # of the BAND pin
    tag: str                # in figure and parameter names
    pin: str                # the tank's node at the RF pin
    fixture: Path
    twotone: Path
    select_hz: float        # code selection and .noise
    tone_levels: tuple      # dBm available each tone, tried from the lowest
    fit_levels: int         # two for a3 and a5, one for a3 alone
    max_step: str           # of the fit's two-tone transient, empty for the bench's own


# The first band tries levels until two give IM3 above the two-tone floor. A
# core of lower gain is more linear, and its products can sit in the floor at
# -40 dBm. The high band fits a3 alone at one level, and only with the
# linearity sweep, because its two-tone run costs about a third of the bench
# at every corner of the sign-off; without it the high band's model is linear.
FIRST_BAND = Band("first band", 0, "",    "rfin",    FIXTURE,    TWOTONE,    403.5e6, (-40.0, -35.0, -30.0, -25.0), 2, "")
HIGH_BAND  = Band("high band",  1, "_hb", "rfin_hb", FIXTURE_HB, TWOTONE_HB, 650e6,   (-40.0, -35.0, -30.0),        1, "10p")
BANDS      = (FIRST_BAND, HIGH_BAND)

UNITS = ("_db_per_db", "_nv_rthz", "_per_v2", "_per_v4", "_mhz", "_deg", "_dbm", "_dbc", "_db")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def without_parent(text):
    """A spliced deck with the parent's schematic removed, so the netlist's own core is used."""
    text, count = re.subn(r"^\.subckt krabalunfront\b.*?^\.ends krabalunfront\b[^\n]*\n", "",
                          text, flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if count != 1:
        raise BenchError(f"expected one schematic of krabalunfront in the spliced deck, found {count}")
    return text


def headed(title, body, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def response_deck(band, header, netlist):
    """.ac of the band's RF pin and the outputs at every code, then .noise at the band's selection frequency."""
    points = round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP) + 1
    circuit = "\n".join([
        ".param code0=0 code1=0",
        spliced(band.fixture),
        "",
        "vdd   vdd   0     {vdd}",
        "vemf  emf   0     dc 0 ac 1",
        "vc0   code0 0     {code0*vdd}",
        "vc1   code1 0     {code1*vdd}",
        "btemp temp_c 0    v=temper"])

    control = [
        ".control",
        "set num_threads=1",
        "foreach k 0 1 2 3",
        "  let b0 = $k % 2",
        "  let b1 = floor($k / 2)",
        "  alterparam code0 = $&b0",
        "  alterparam code1 = $&b1",
        "  reset",
        f"  ac lin {points} {SWEEP_LOW:g} {SWEEP_HIGH:g}",
        f"  wrdata code$k/ac.txt v({band.pin}) v(outp) v(outn)",
        "",
        "* source at 290 K, by dtemp as in the noise bench",
        "  op",
        "  let offset = 16.85 - v(temp_c)",
        "  alter rs dtemp = $&offset",
        f"  ac lin 1 {band.select_hz:g} {band.select_hz:g}",
        "  let gain = db(v(outp) - v(outn))",
        f'  echo "rs_ohm = {RS_OHM:g}" > code$k/noise.par',
        '  echo "t_source_k = 290" >> code$k/noise.par',
        f'  echo "freq_hz = {band.select_hz:g}" >> code$k/noise.par',
        '  echo "gain_db = $&gain" >> code$k/noise.par',
        '  echo "source = rs" >> code$k/noise.par',
        f"  noise v(outp,outn) vemf lin 1 {band.select_hz:g} {band.select_hz:g} 1",
        "  print all > code$k/noise.dat",
        "end",
        ".endc",
        ".end"]
    return headed(f"krabalunfront model bench, {band.name} response per code",
                  circuit + "\n\n" + "\n".join(control), header, netlist)


def emf_for(pin_dbm):
    """Peak EMF of a tone of the given available power into the source."""
    return math.sqrt(8 * RS_OHM * 1e-3 * 10 ** (pin_dbm / 10))


def twotone_deck(band, level, header, netlist):
    """The band's two-tone bench at another tone level, on the netlist's core."""
    body = without_parent(spliced(band.twotone))
    body, count = re.subn(r"\batone=\S+", f"atone={emf_for(level):.6e}", body)
    if count != 1:
        raise BenchError(f"the spliced deck {band.twotone.name} has no single 'atone=' parameter")
    if band.max_step:
        body, count = re.subn(r"^(\s*tran(\s+\S+){3}\s+)\S+", rf"\g<1>{band.max_step}", body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"the spliced deck {band.twotone.name} has no single 'tran' line with a largest step")
    body = re.sub(r"^\* two tones of .*$", f"* two tones of {level:g} dBm available each", body, flags=re.MULTILINE)
    title, rest = body.split("\n", 1)
    return headed(f"{title}, {level:g} dBm", rest, header, netlist)


def simulate(folder, deck, outputs):
    """Runs a deck in its folder, after removing the files that it is to write."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (folder / "run.log").write_text(log)
    if sim.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed, see {folder / 'run.log'}")
    return log


def selected_code(log):
    found = re.findall(r"^code = (\d)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the two-tone deck printed {len(found)} selected codes, one expected")
    return int(found[0])


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit_code(folder):
    """Transistor figures and model parameters of one code from its .ac and .noise."""
    freq, (rfin, outp, outn) = model_fit.read_ac(folder / "ac.txt", 3)
    diff = outp - outn
    f_peak, gain_db = model_fit.peak(freq, diff, SWEEP_LOW, SWEEP_HIGH)

    tank = model_fit.fit_tank(freq, rfin)
    tank_fit = model_fit.low_pass_response(freq, tank["gain"], tank["f0_hz"], tank["q"])
    lna = model_fit.fit_low_pass(freq, diff / rfin, numpy.abs(tank_fit) ** 2)

    at_peak = numpy.flatnonzero(freq == f_peak)[0]
    balun_db, balun_deg = model_fit.balun_error(outp[at_peak], outn[at_peak])

    noise = nf.measure(folder)
    noise_par = read_pairs(folder / "noise.par", text_keys=("source",))
    return {
        "freq": freq, "diff": diff,
        "peak_hz": f_peak, "gain_peak_db": gain_db, "gain_select_db": noise_par["gain_db"],
        "tank": tank, "lna": lna,
        "balun_db": balun_db, "balun_deg": balun_deg,
        "nf_db": noise["nf_db"], "noise_v_rthz": model_fit.noise_density(noise["nf_db"], noise_par["rs_ohm"]),
    }


def two_tone_point(folder, level, fit):
    """Tone amplitudes at RFIN and the IM3 ratio and phase at the distortion, for one tone level."""
    figures = twotone.measure(folder, both_sides=False)
    par = read_pairs(folder / "twotone.par")
    side, im3_dbc = model_fit.worse_side(figures)
    near, far, phase_deg = model_fit.im3_phase(folder, par, side)

    # The tank comes before the distortion and the LNA after it, so the
    # product is referred back through the LNA's own gain and phase.
    tank, lna = fit["tank"], fit["lna"]
    tones = numpy.array([near, far, 2 * near - far])
    at_rfin = numpy.abs(model_fit.low_pass_response(tones, tank["gain"], tank["f0_hz"], tank["q"]))
    after = model_fit.low_pass_response(tones, lna["gain"], lna["f0_hz"], lna["q"])
    shift = numpy.angle(after[2]) - 2 * numpy.angle(after[0]) + numpy.angle(after[1])

    return {
        "level": level, "figures": figures, "par": par, "im3_dbc": im3_dbc,
        "phase_deg": math.degrees(math.remainder(math.radians(phase_deg) - shift, 2 * math.pi)),
        "near": par["emf_v"] * at_rfin[0], "far": par["emf_v"] * at_rfin[1],
        "ratio": 10 ** ((im3_dbc + float(model_fit.decibels(after[0] / after[2]))) / 20),
    }


# ------------------------------------------------------------------------------
# Model build and run
# ------------------------------------------------------------------------------

def start_build(folder):
    shutil.rmtree(folder / "obj", ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "build.log", "w")
    command = ["verilator", "--cc", "--exe", "--build", "-O2", "-j", "1", "-Wall",
               "--Mdir", str(folder / "obj"), "-o", "model_run", str(MODEL), str(TESTBENCH)]
    environment = dict(os.environ, OBJCACHE="")
    try:
        return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, start_new_session=True)
    except OSError as error:
        raise BenchError(f"verilator cannot be started: {error}") from None
    finally:
        log.close()


def finish_build(build, folder):
    if build.wait() != 0:
        tail = (folder / "build.log").read_text(errors="replace").splitlines()[-15:]
        raise BenchError("the Verilator build failed:\n" + "\n".join(tail))
    binary = folder / "obj" / "model_run"
    if not binary.is_file():
        raise BenchError(f"the Verilator build left no {binary}")
    return binary


def write_parameters(path, fitted, noise_on):
    lines = [("sample_hz", SAMPLE_HZ), ("noise_on", int(noise_on)), ("noise_seed", NOISE_SEED)]
    for band, each in zip(BANDS, fitted):
        a3, a5 = each["odd"]
        for code in CODES:
            fit = each["fits"][code]
            lines += [(f"{name}{band.tag}_code{code}", value) for name, value in (
                ("tank_f0_hz",      fit["tank"]["f0_hz"]),
                ("tank_q",          fit["tank"]["q"]),
                ("tank_gain",       fit["tank"]["gain"]),
                ("lna_gain",        fit["lna"]["gain"]),
                ("lna_fn_hz",       fit["lna"]["f0_hz"]),
                ("lna_q",           fit["lna"]["q"]),
                ("a3_per_v2",       a3),
                ("a5_per_v4",       a5),
                ("noise_v_rthz",    fit["noise_v_rthz"]),
                ("balun_gain_db",   fit["balun_db"]),
                ("balun_phase_deg", fit["balun_deg"]),
                ("balun_hz",        fit["peak_hz"]))]
    path.write_text("".join(f"{name} = {float(value):.17g}\n" for name, value in lines))


def run_model(binary, folder, name, parameters, segments):
    """Runs the model on segments of (band, code, emf samples), each after a reset; returns (outp, outn) per segment."""
    records = []
    for band, code, emf in segments:
        block = numpy.zeros((len(emf) + 1, 4))
        block[0, 0] = 1
        block[:, 1] = band
        block[:, 2] = code
        block[1:, 3] = emf
        records.append(block)
    stimulus, response = folder / f"{name}.in", folder / f"{name}.out"
    numpy.concatenate(records).tofile(stimulus)
    response.unlink(missing_ok=True)

    run = subprocess.run([str(binary), str(parameters), str(stimulus), str(response)],
                         cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model run {name} failed: {(run.stdout + run.stderr).strip()}")
    if not response.is_file():
        raise BenchError(f"the model run {name} wrote no {response.name}")
    values = numpy.fromfile(response)
    if len(values) != 2 * sum(len(block) for block in records) or not numpy.isfinite(values).all():
        raise BenchError(f"{response.name} is short or holds a value that is not finite")

    outputs, start = [], 0
    for block in records:
        pairs = values[2 * start:2 * (start + len(block))].reshape(-1, 2)[1:]
        outputs.append((pairs[:, 0], pairs[:, 1]))
        start += len(block)
    return outputs


def tone_pair(par):
    steps = round((par["lead_ns"] + par["window_ns"]) * 1e-9 * SAMPLE_HZ) + 1
    time = numpy.arange(steps) / SAMPLE_HZ
    emf = par["emf_v"] * (numpy.sin(2 * numpy.pi * par["f1_hz"] * time) + numpy.sin(2 * numpy.pi * par["f2_hz"] * time))
    return time, emf


def model_two_tone(folder, point, time, diff, response):
    """IIP3 of the model's own two-tone waveform, by the two-tone bench's arithmetic."""
    folder.mkdir(parents=True, exist_ok=True)
    par = dict(point["par"])
    freq = response["freq"]
    for index, key in ((1, "f1_hz"), (2, "f2_hz")):
        bin_index = int(round(par[key] / (freq[1] - freq[0])))
        par[f"ac_gain{index}_db"] = float(model_fit.decibels(response["gain"][bin_index]))
    (folder / "twotone.par").write_text("".join(f"{key} = {float(value):.17g}\n" for key, value in par.items()))
    numpy.savetxt(folder / "twotone.dat", numpy.column_stack([time, diff]), fmt="% .10e")
    return twotone.measure(folder)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def transistor_fits(band, header, netlist, run_dir):
    """Fits of every code, and the code of highest gain at the band's selection frequency."""
    folder = run_dir / f"response{band.tag}"
    outputs = [f"code{code}/{name}" for code in CODES for name in ("ac.txt", "noise.par", "noise.dat")]
    for code in CODES:
        (folder / f"code{code}").mkdir(parents=True, exist_ok=True)
    simulate(folder, response_deck(band, header, netlist), outputs)
    fits = [fit_code(folder / f"code{code}") for code in CODES]
    return fits, max(CODES, key=lambda code: fits[code]["gain_select_db"])


def odd_fit(band, header, netlist, run_dir, fits, best):
    """a3 and a5 from the two-tone bench at two tone levels, or a3 alone at one, on the selected code."""
    points = []
    for level in band.tone_levels:
        folder = run_dir / f"twotone{band.tag}_{-level:g}dbm"
        deck = twotone_deck(band, level, header, netlist)
        code = selected_code(simulate(folder, deck, ("twotone.par", "twotone.dat")))
        if code != best:
            raise BenchError(f"the two-tone deck selected code {code}, but code {best} has the highest "
                             f".ac gain at {band.select_hz / 1e6:g} MHz")
        try:
            points.append(two_tone_point(folder, level, fits[code]))
        except MeasureError as error:
            if "above the floor" not in str(error):
                raise
            print(f"fit level {level:g} dBm left out: {error}")
            continue
        if len(points) == band.fit_levels:
            break
    if len(points) < band.fit_levels:
        raise BenchError(f"{len(points)} of the levels {', '.join(f'{level:g}' for level in band.tone_levels)} dBm "
                         f"give IM3 above the two-tone floor in the {band.name}, {band.fit_levels} needed")

    # An IM3 product near 90 deg to the fundamental gives the real cubic no
    # sign. The band then runs linear at this corner, and its linear figures
    # are still printed and compared.
    try:
        sign = model_fit.im3_sign(points[0]["phase_deg"])
    except MeasureError as error:
        print(f"the {band.name} runs linear at this corner: {error}")
        return [], (0.0, 0.0)
    signed = [dict(point, ratio=sign * point["ratio"]) for point in points]
    odd = model_fit.fit_odd_terms(signed) if band.fit_levels == 2 else (model_fit.fit_cubic(signed[0]), 0.0)
    for point in points:
        terms = model_fit.odd_products(point["near"], point["far"])
        if not point["near"] + odd[0] * terms["f3"] + odd[1] * terms["f5"] > 0:
            raise BenchError(f"a3 and a5 turn the fundamental's sign at {point['level']:g} dBm")
    return points, odd


def fit_band(band, header, netlist, run_dir):
    fits, best = transistor_fits(band, header, netlist, run_dir)
    if band.fit_levels == 1 and not linearity_wanted():
        return {"fits": fits, "best": best, "points": [], "odd": (0.0, 0.0)}
    points, odd = odd_fit(band, header, netlist, run_dir, fits, best)
    return {"fits": fits, "best": best, "points": points, "odd": odd}


def spectrum(outp, outn):
    freq, gain_p = model_fit.impulse_response(outp, IMPULSE_V, SAMPLE_HZ)
    _, gain_n = model_fit.impulse_response(outn, IMPULSE_V, SAMPLE_HZ)
    return {"freq": freq, "gain_p": gain_p, "gain_n": gain_n, "gain": gain_p - gain_n, "impulse": outp - outn}


def model_runs(binary, model_dir, fitted):
    """Per band, an impulse per code and the fitted tone pairs with noise off, then a noise record at the selected code."""
    quiet, noisy = model_dir / "quiet.par", model_dir / "noisy.par"
    write_parameters(quiet, fitted, noise_on=False)
    write_parameters(noisy, fitted, noise_on=True)

    impulse = numpy.zeros(IMPULSE_STEPS)
    impulse[0] = IMPULSE_V
    tones, quiet_segments, noisy_segments = [], [], []
    for band, fit in zip(BANDS, fitted):
        pairs = [tone_pair(point["par"]) for point in fit["points"]]
        tones.append(pairs)
        quiet_segments += [(band.level, code, impulse) for code in CODES]
        quiet_segments += [(band.level, fit["best"], emf) for _, emf in pairs]
        noisy_segments.append((band.level, fit["best"], numpy.zeros(NOISE_STEPS)))
    quiet_outputs = iter(run_model(binary, model_dir, "quiet", quiet, quiet_segments))
    noisy_outputs = iter(run_model(binary, model_dir, "noisy", noisy, noisy_segments))

    runs = []
    for band, fit, pairs in zip(BANDS, fitted, tones):
        responses = [spectrum(*next(quiet_outputs)) for _ in CODES]
        selected = responses[fit["best"]]
        two_tone = []
        for point, (time, _) in zip(fit["points"], pairs):
            outp, outn = next(quiet_outputs)
            folder = model_dir / f"twotone{band.tag}_{-point['level']:g}dbm"
            two_tone.append(model_two_tone(folder, point, time, outp - outn, selected))
        noise_p, noise_n = next(noisy_outputs)
        density = model_fit.output_density(noise_p - noise_n, selected["impulse"], IMPULSE_V, SAMPLE_HZ)
        runs.append({"responses": responses, "two_tone": two_tone, "density": density})
    return runs


# ------------------------------------------------------------------------------
# Linearity sweep
# ------------------------------------------------------------------------------

def linearity_wanted():
    switch = os.environ.get(LINEARITY_SWITCH, "")
    if switch not in ("", "0", "1"):
        raise BenchError(f"{LINEARITY_SWITCH} is '{switch}', not 0 or 1")
    return switch == "1"


def transistor_rows(header, netlist, run_dir, points, best):
    """Fundamental and IM3 of the netlist's core at every transistor level, reusing the two fitted levels."""
    folders = {point["level"]: run_dir / f"twotone_{-point['level']:g}dbm" for point in points}
    for level in TRANSISTOR_LEVELS:
        if level in folders:
            continue
        folder = run_dir / f"twotone_{-level:g}dbm"
        deck = twotone_deck(FIRST_BAND, level, header, netlist)
        code = selected_code(simulate(folder, deck, ("twotone.par", "twotone.dat")))
        if code != best:
            raise BenchError(f"the two-tone deck selected code {code} at {level:g} dBm, code {best} expected")

        # the two-tone bench's own checks of gain and floor, on the added level
        twotone.measure(folder)
        folders[level] = folder

    rows = []
    for level in TRANSISTOR_LEVELS:
        par = read_pairs(folders[level] / "twotone.par")
        time, values = twotone.read_waveform(folders[level] / "twotone.dat")
        pin = model_fit.available_dbm(par["emf_v"], par["rs_ohm"])
        rows.append(("transistor", pin, *[model_fit.tone_powers(time, values, par, side) for side in SIDES]))
    return rows


def model_rows(binary, model_dir, best, par):
    """Two tones at every model level, then the lower tone alone up the compression sweep, noise off."""
    time, unit = tone_pair(dict(par, emf_v=1.0))
    single = numpy.sin(2 * numpy.pi * par["f1_hz"] * time)
    band = FIRST_BAND.level
    segments = ([(band, best, emf_for(level) * unit) for level in MODEL_LEVELS]
                + [(band, best, emf_for(level) * single) for level in COMPRESSION_LEVELS])
    outputs = run_model(binary, model_dir, "linearity", model_dir / "quiet.par", segments)

    rows = []
    for level, (outp, outn) in zip(MODEL_LEVELS, outputs):
        pin = model_fit.available_dbm(emf_for(level), RS_OHM)
        rows.append(("model", pin, *[model_fit.tone_powers(time, outp - outn, par, side) for side in SIDES]))

    gains = []
    for level, (outp, outn) in zip(COMPRESSION_LEVELS, outputs[len(MODEL_LEVELS):]):
        samples, step = twotone.take_window(time, outp - outn, par, par["f1_hz"])
        gains.append(20 * math.log10(twotone.amplitude(samples, step, par["f1_hz"]) / emf_for(level)))
    return rows, gains


def write_linearity(run_dir, corner, rows, gains):
    for index, name in enumerate(("linearity.csv", "linearity_upper.csv")):
        with open(run_dir / name, "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(LINEARITY_HEADER)
            for source, pin, *powers in rows:
                fund, im3 = powers[index]
                writer.writerow((corner, source, f"{pin:.3f}", f"{fund:.3f}", f"{im3:.3f}"))
    with open(run_dir / "compression.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("corner", "source", "pin_dbm", "gain_db"))
        for level, gain in zip(COMPRESSION_LEVELS, gains):
            writer.writerow((corner, "model", f"{model_fit.available_dbm(emf_for(level), RS_OHM):.3f}", f"{gain:.4f}"))


def linearity(header, netlist, run_dir, binary, points, best):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER must be set to name the linearity rows")
    rows = transistor_rows(header, netlist, run_dir, points, best)
    model, gains = model_rows(binary, run_dir / "model", best, points[0]["par"])
    write_linearity(run_dir, corner, rows + model, gains)
    print(f"linearity rows of {len(rows)} transistor and {len(model)} model levels, and {len(gains)} "
          f"single-tone levels, written to linearity.csv, linearity_upper.csv and compression.csv")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(name, band):
    """A figure's name in the band, the high band's tag going before the unit (gain_peak_hb_db)."""
    for unit in UNITS:
        if name.endswith(unit):
            return name[:-len(unit)] + band.tag + unit
    return name + band.tag


def show(name, value, form=".4f"):
    print(f"{name} = {value:{form}}")


def report_code(band, code, fit, response):
    freq, gain = response["freq"], response["gain"]
    on_grid = numpy.abs(freq / SWEEP_STEP - numpy.round(freq / SWEEP_STEP)) < 1e-6
    f_peak, peak_db = model_fit.peak(freq[on_grid], gain[on_grid], SWEEP_LOW, SWEEP_HIGH)
    bins = numpy.round(fit["freq"] / (freq[1] - freq[0])).astype(int)
    band_err = numpy.abs(model_fit.decibels(gain[bins] / fit["diff"]))
    at_peak = int(round(fit["peak_hz"] / (freq[1] - freq[0])))
    balun_db, balun_deg = model_fit.balun_error(response["gain_p"][at_peak], response["gain_n"][at_peak])
    tank, lna = fit["tank"], fit["lna"]
    tank_peak = numpy.abs(model_fit.low_pass_response(fit["freq"], tank["gain"], tank["f0_hz"], tank["q"])).max()

    show(figure("code", band), code, "d")
    for name, value, form in (
            ("gain_peak_db",          fit["gain_peak_db"],             ".4f"),
            ("peak_mhz",              fit["peak_hz"] / 1e6,            ".1f"),
            ("tank_f0_mhz",           tank["f0_hz"] / 1e6,             ".2f"),
            ("tank_q",                tank["q"],                       ".4f"),
            ("tank_gain",             tank["gain"],                    ".4f"),
            ("tank_peak_db",          20 * math.log10(tank_peak),      ".4f"),
            ("lna_gain_db",           20 * math.log10(lna["gain"]),    ".4f"),
            ("lna_fn_mhz",            lna["f0_hz"] / 1e6,              ".1f"),
            ("lna_q",                 lna["q"],                        ".4f"),
            ("nf_db",                 fit["nf_db"],                    ".4f"),
            ("noise_nv_rthz",         fit["noise_v_rthz"] * 1e9,       ".4f"),
            ("balun_gain_db",         fit["balun_db"],                 ".4f"),
            ("balun_phase_deg",       fit["balun_deg"],                ".4f"),
            ("model_peak_mhz",        f_peak / 1e6,                    ".1f"),
            ("model_band_err_db",     band_err.max(),                  ".4f"),
            ("model_balun_gain_db",   balun_db,                        ".4f"),
            ("model_balun_phase_deg", balun_deg,                       ".4f")):
        show(f"{figure(name, band)}_code{code}", value, form)
    show(figure("model_peak_gain_db", band), peak_db)
    return peak_db


def report_odd(band, best, points, odd, two_tone):
    if not points:
        print(f"the {band.name}'s model carries no odd-order terms at this corner; "
              f"the high band's a3 is fitted with {LINEARITY_SWITCH}=1 alone")
        return
    terms = "a3 and a5 are" if len(points) == 2 else "a3 alone is"
    print(f"{terms} fitted at code {best}, the code selected for {band.select_hz / 1e6:g} MHz, "
          f"and applied at every code of the {band.name}")
    show(figure("fit_code", band), best, "d")
    for point, model in zip(points, two_tone):
        show(figure("tone_dbm", band),            point["level"], ".1f")
        show(figure("im3_dbc", band),             point["im3_dbc"], ".3f")
        show(figure("im3_phase_deg", band),       point["phase_deg"], ".1f")
        show(figure("transistor_iip3_dbm", band), point["figures"]["iip3_dbm"], ".3f")
        show(figure("model_iip3_dbm", band),      model["iip3_dbm"], ".3f")
    if len(points) == 2:
        low, high = points
        rise = (high["level"] + high["im3_dbc"]) - (low["level"] + low["im3_dbc"])
        show(figure("im3_slope_db_per_db", band), rise / (high["level"] - low["level"]), ".3f")
    show(figure("a3_per_v2", band), odd[0], ".5g")
    if len(points) == 2:
        show(figure("a5_per_v4", band), odd[1], ".5g")

    for point, model in zip(points, two_tone):
        miss = model["iip3_dbm"] - point["figures"]["iip3_dbm"]
        if not abs(miss) <= SELF_CHECK_DB:
            raise BenchError(f"the model's IIP3 at {point['level']:g} dBm in the {band.name} "
                             f"misses the transistors' by {miss:.2f} dB")


def report_noise(band, best, fit, density):
    show(figure("model_noise_nv_rthz", band), density * 1e9)
    miss = 20 * math.log10(density / fit["noise_v_rthz"])
    if not abs(miss) <= SELF_CHECK_DB:
        raise BenchError(f"the model's noise at code {best} of the {band.name} misses its own parameter by {miss:.2f} dB")


def report_band(band, fitted, run):
    fits, best = fitted["fits"], fitted["best"]
    model_db = [report_code(band, code, fits[code], run["responses"][code]) for code in CODES]
    report_odd(band, best, fitted["points"], fitted["odd"], run["two_tone"])
    report_noise(band, best, fits[best], run["density"])
    error, code = model_fit.largest_error(model_db, [fit["gain_peak_db"] for fit in fits])
    print(f"largest peak gain difference of the {band.name} at code {code}")
    show(figure("peak_gain_err_db", band), error)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def check_netlist(netlist):
    text = Path(netlist).read_text()
    cells = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    if missing := [cell for cell in CELLS if cell not in cells]:
        raise BenchError(f"the cells netlist lacks {', '.join(missing)}")
    return "schematic" if any(leaf in cells for leaf in LEAVES) else "extracted"


def bench(header, netlist, run_dir):
    view = check_netlist(netlist)
    sweep = linearity_wanted()
    for name in ("linearity.csv", "linearity_upper.csv", "compression.csv"):
        (run_dir / name).unlink(missing_ok=True)
    print(f"view: {view}, model step {1e12 / SAMPLE_HZ:g} ps")
    model_dir = run_dir / "model"
    build = start_build(model_dir)
    try:
        fitted = [fit_band(band, header, netlist, run_dir) for band in BANDS]
        binary = finish_build(build, model_dir)
        runs = model_runs(binary, model_dir, fitted)
    finally:
        if build.poll() is None:
            os.killpg(build.pid, signal.SIGTERM)
            build.wait()

    for band, each, run in zip(BANDS, fitted, runs):
        report_band(band, each, run)

    # The sweep comes after every figure, so that its failure leaves them in the log.
    if sweep:
        first = fitted[0]
        if not first["points"]:
            raise BenchError("the first band has no odd-order fit at this corner, so the linearity sweep cannot run")
        linearity(header, netlist, run_dir, binary, first["points"], first["best"])


def main():
    header, netlist, run_dir = signoff_environment()
    try:
        bench(header, netlist, Path(run_dir))
    except (BenchError, MeasureError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
