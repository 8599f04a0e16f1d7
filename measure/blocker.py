# ==============================================================================
# blocker.py   tone desensitisation and bank stress under a blocker
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy

from measure import MeasureError, read_pairs, require, run_folder
from measure.twotone import read_waveform

PAR_KEYS = ("f_tone_hz", "f_block_hz", "tone_emf_v", "rs_ohm", "lead_ns", "window_ns", "levels",
            "alone_emf_v")

BANK_NETLIST       = Path(__file__).resolve().parent.parent / "netlist" / "bank.sp"
FIXTURE_NODES      = {"v(rfin)": "RFIN", "v(c0pin)": "CODE0", "v(c1pin)": "CODE1", "v(tpin)": "TRIM", "v(bpin)": "BAND",
                      "v(vddlna)": "VDD", "0": "VSS"}
INNER_NODE         = re.compile(r"v\(xdut\.xbank[._](\w+)\)")
TERMINALS          = (("sky130_fd_pr__nfet", ("d", "g", "s", "b")),
                      ("sky130_fd_pr__pfet", ("d", "g", "s", "b")),
                      ("sky130_fd_pr__cap_mim", ("c0", "c1")),
                      ("sky130_fd_pr__res", ("r0", "r1", "b")))

STRESS_LIMIT_V     = 1.98
DESENSE_DB         = 1.0
REJECTION_DB       = 40.0
SAMPLES_PER_PERIOD = 10
STEP_TOLERANCE     = 0.01     # of one time step
WINDOW_BINS        = 4.0      # main lobe half-width of the window, in bins


# ------------------------------------------------------------------------------
# Single-frequency fit
# ------------------------------------------------------------------------------

def blackman_harris(count):
    phase = 2 * numpy.pi * numpy.arange(count) / (count - 1)
    return 0.35875 - 0.48829 * numpy.cos(phase) + 0.14128 * numpy.cos(2 * phase) - 0.01168 * numpy.cos(3 * phase)


def window_samples(time, values, start, length):
    """The samples of a uniform waveform from start to start + length, both ends included."""
    if len(time) < 2:
        raise MeasureError("the waveform holds fewer than two samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise MeasureError("time does not increase")
    if numpy.abs(numpy.diff(time) - step).max() > STEP_TOLERANCE * step:
        raise MeasureError("the time step is not uniform (linearize the waveform before wrdata)")
    if time[0] > start + STEP_TOLERANCE * step:
        raise MeasureError(f"the waveform starts at {time[0] * 1e9:g} ns, after the window's start at {start * 1e9:g} ns")
    if time[-1] < start + length - STEP_TOLERANCE * step:
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the window's end at "
                           f"{(start + length) * 1e9:g} ns")
    first = int(numpy.searchsorted(time, start - STEP_TOLERANCE * step))
    return values[first:first + round(length / step) + 1], step


def tone_amplitude(samples, step, frequency, rejected):
    """Peak amplitude at frequency, fitted through a Blackman-Harris window.

    The window's sidelobes lie 92 dB down beyond four bins, so the rejected
    frequency must lie further than that from the fitted one.
    """
    if 1 / step < SAMPLES_PER_PERIOD * max(frequency, rejected):
        raise MeasureError(f"a step of {step * 1e12:.3g} ps gives fewer than {SAMPLES_PER_PERIOD} samples a period "
                           f"at {max(frequency, rejected) / 1e6:g} MHz")
    bins = abs(rejected - frequency) * step * (len(samples) - 1)
    if bins <= WINDOW_BINS:
        raise MeasureError(f"{rejected / 1e6:g} MHz lies {bins:.2f} bins from {frequency / 1e6:g} MHz in the window, "
                           f"within the main lobe of {WINDOW_BINS:g} bins")
    weights = blackman_harris(len(samples))
    phase = 2 * numpy.pi * frequency * step * numpy.arange(len(samples))
    return 2 * abs(numpy.dot(weights * samples, numpy.exp(-1j * phase))) / weights.sum()


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# ------------------------------------------------------------------------------
# Bank devices and their stress
# ------------------------------------------------------------------------------

def bank_devices(path=BANK_NETLIST):
    """Every device of the bank as (instance, [(terminal, net)]), in netlist order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    devices, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "bank"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((word for word in words[1:] if word.lower().startswith("sky130_fd_pr__")), None)
            if model is None:
                raise MeasureError(f"{path}: {words[0]} is not a device of the kit")
            terminals = next((names for prefix, names in TERMINALS if model.lower().startswith(prefix)), None)
            if terminals is None:
                raise MeasureError(f"{path}: {words[0]} is a {model}, whose terminals are not known")
            nets = words[1:words.index(model)]
            if len(nets) != len(terminals):
                raise MeasureError(f"{path}: {words[0]} has {len(nets)} nets, but a {model} has {len(terminals)}")
            devices.append((words[0].lower(), list(zip(terminals, (net.upper() for net in nets)))))
    if not devices:
        raise MeasureError(f"{path} holds no device of a subcircuit bank")
    return devices


def bank_net(node):
    """The bank's name of a probed node ('v(xdut.xbank.s0)' is S0)."""
    node = node.lower()
    if node in FIXTURE_NODES:
        return FIXTURE_NODES[node]
    inner = INNER_NODE.fullmatch(node)
    if not inner:
        raise MeasureError(f"the probed node {node} is neither a bank pin in the fixture nor inside xdut.xbank")
    return inner.group(1).upper()


def read_spreads(path, level):
    """Largest V(a) - V(b) over the window by (net a, net b), from the lines 'a b volts' after 'level L'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "level":
        raise MeasureError(f"{path.name} does not begin with 'level L'")
    try:
        given = float(lines[0][1])
    except ValueError:
        raise MeasureError(f"{path.name} line 1: '{lines[0][1]}' is not a level") from None
    if given != level:
        raise MeasureError(f"{path.name} is for {given:g} dBm, not {level:g} dBm")

    spreads = {}
    for line_number, words in enumerate(lines[1:], 2):
        where = f"{path.name} line {line_number}"
        if len(words) != 3:
            raise MeasureError(f"{where}: '{' '.join(words)}' is not 'node node volts'")
        try:
            volts = float(words[2])
        except ValueError:
            raise MeasureError(f"{where}: '{words[2]}' is not a number") from None
        if not math.isfinite(volts):
            raise MeasureError(f"{where}: '{words[2]}' is not a finite number")
        pair = (bank_net(words[0]), bank_net(words[1]))
        if pair in spreads:
            raise MeasureError(f"{where}: {pair[0]} to {pair[1]} is given twice")
        spreads[pair] = volts
    return spreads


def largest_stress(devices, spreads):
    """Largest voltage between two terminals of any device, and where: (volts, 'device a-b')."""
    worst = (-math.inf, "")
    for name, terminals in devices:
        for index, (first, one) in enumerate(terminals):
            for second, two in terminals[index + 1:]:
                if one == two:
                    continue
                if (one, two) not in spreads or (two, one) not in spreads:
                    raise MeasureError(f"{name} has {first} on {one} and {second} on {two}, "
                                       f"and the deck does not probe both")
                volts = max(spreads[(one, two)], spreads[(two, one)])
                if volts > worst[0]:
                    worst = (volts, f"{name} {first}-{second}")
    if math.isinf(worst[0]):
        raise MeasureError("no bank device has terminals on two different nets")
    return worst


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def crossing(levels, values, threshold):
    """The level where values first reaches threshold, linear between steps; None when it never does."""
    for index, value in enumerate(values):
        if value >= threshold:
            if index == 0:
                return levels[0]
            low, high = values[index - 1], value
            return levels[index - 1] + (threshold - low) / (high - low) * (levels[index] - levels[index - 1])
    return None


def measure(folder, devices=None):
    """Per level, the tone's gain, its loss against the smallest level and the bank's stress, then the summary.

    Returns (rows, summary, notes): rows as dicts by level, the summary
    figures that were reached, and a note for each that was not.
    """
    par_path = folder / "blocker.par"
    par = read_pairs(par_path)
    require(par, PAR_KEYS, par_path)
    count = par["levels"]
    if count != round(count) or count < 2:
        raise MeasureError(f"{par_path.name}: levels = {count:g}, at least two expected")
    names = [f"level_dbm_{index}" for index in range(int(count))]
    require(par, names, par_path)
    levels = [par[name] for name in names]
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise MeasureError(f"{par_path.name}: the levels do not rise ({', '.join(f'{level:g}' for level in levels)})")
    for name in ("f_tone_hz", "f_block_hz", "tone_emf_v", "alone_emf_v", "window_ns"):
        if par[name] <= 0:
            raise MeasureError(f"{par_path.name}: {name} must be positive")

    devices = bank_devices() if devices is None else devices
    tone, block = par["f_tone_hz"], par["f_block_hz"]
    start, length = par["lead_ns"] * 1e-9, par["window_ns"] * 1e-9

    def gain(path, emf):
        time, values = read_waveform(path)
        samples, step = window_samples(time, values, start, length)
        return decibels(tone_amplitude(samples, step, tone, block) / emf)

    rows = []
    for index, level in enumerate(levels):
        tone_gain = gain(folder / f"blocker_wave_{index}", par["tone_emf_v"])
        if math.isinf(tone_gain):
            raise MeasureError(f"the tone has no output at {level:g} dBm")
        volts, device = largest_stress(devices, read_spreads(folder / f"blocker_spread_{index}", level))
        rows.append({"blocker_dbm": level, "tone_gain_db": tone_gain, "vmax_v": volts, "vmax_device": device})
    for row in rows:
        row["desense_db"] = rows[0]["tone_gain_db"] - row["tone_gain_db"]

    alone = gain(folder / "blocker_wave_alone", par["alone_emf_v"])
    rejection = rows[0]["tone_gain_db"] - alone
    if not rejection >= REJECTION_DB:
        raise MeasureError(f"the blocker alone reads {rejection:.1f} dB below the tone's gain at "
                           f"{tone / 1e6:g} MHz, less than {REJECTION_DB:g} dB")

    summary, notes = {"blocker_rejection_db": rejection}, []
    desense = crossing(levels, [row["desense_db"] for row in rows], DESENSE_DB)
    if desense is None:
        notes.append(f"the tone loses less than {DESENSE_DB:g} dB up to {levels[-1]:g} dBm")
    else:
        summary["desense_1db_dbm"] = desense
    above = [row["blocker_dbm"] for row in rows if row["vmax_v"] > STRESS_LIMIT_V]
    if not above:
        notes.append(f"no bank device sees more than {STRESS_LIMIT_V:g} V up to {levels[-1]:g} dBm")
    else:
        summary["overstress_dbm"] = above[0]
        if above[0] == levels[0]:
            notes.append(f"a bank device sees more than {STRESS_LIMIT_V:g} V at the lowest level swept")
    return rows, summary, notes


def report(folder):
    rows, summary, notes = measure(folder)
    lines = []
    for row in rows:
        lines += [f"blocker_dbm = {row['blocker_dbm']:.4f}",
                  f"tone_gain_db = {row['tone_gain_db']:.4f}",
                  f"desense_db = {row['desense_db'] + 0.0:.4f}",
                  f"vmax_v = {row['vmax_v']:.4f}",
                  f"vmax_device: {row['vmax_device']}"]
    lines += [f"{name} = {value:.4f}" for name, value in summary.items()]
    lines += [f"note: {note}" for note in notes]
    return lines


def main(arguments=None):
    # The same names repeat once a level, so the lines are printed here in
    # order, and run_folder only resolves the folder and reports an error.
    lines = []

    def collect(folder):
        lines.extend(report(folder))
        return {}

    status = run_folder(collect, arguments)
    if status == 0:
        print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
