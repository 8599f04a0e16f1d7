# ==============================================================================
# loops.py   loop gain and phase margin by Tian's method
# ==============================================================================
# The probe and its formula are from M. Tian, V. Visvanathan, J. Hantgan and
# K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
# Magazine, vol. 17, no. 1, 2001, which extends R. D. Middlebrook's double
# injection to loops that pass signal both ways.

import re
import subprocess
import sys
from pathlib import Path

import numpy

from deck import signoff_environment, spliced

ROOT     = Path(__file__).resolve().parent.parent
STAB     = ROOT / "bench" / "stab.sp"
CELLS    = ("lna_in", "gm_hb", "lna_inv", "lna_out", "sampler")
SWEEP    = "dec 50 1e3 100e9"
RESISTOR = "sky130_fd_pr__res_high_po"
RETURN   = "loop_return"

# name, cell, resistor, its terminal on the loop's input node, that node
LOOPS = (
    ("rb_in",   "lna_in",  "xrb",  2, "G"),
    ("rf_in",   "lna_in",  "xrf",  2, "X1"),
    ("rf_inv",  "lna_inv", "xrf",  2, "XN"),
    ("rf_outp", "lna_out", "xrfp", 2, "OUTP"),
    ("rf_outn", "lna_out", "xrfn", 2, "OUTN"),
)


class LoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def joined_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, cell):
    """First and last line index of a subcircuit, .subckt to .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            if start is not None:
                raise LoopError(f"subcircuit {cell} is defined twice")
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index
    raise LoopError(f"subcircuit {cell} is not in the netlist")


def defined_cells(lines):
    return {line.split()[1].lower() for line in lines
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}


def instance_of(text, cell):
    """Name and nets of the one instance of a cell in a netlist text."""
    found = []
    for line in joined_lines(text):
        words = line.split(" $")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if nets and nets[-1] == cell:
            found.append((words[0].lower(), nets[:-1]))
    if len(found) != 1:
        raise LoopError(f"expected one instance of {cell}, found {len(found)}")
    return found[0]


def ports_of(lines, cell):
    start, _ = subckt_span(lines, cell)
    return [word.lower() for word in lines[start].split()[2:] if "=" not in word]


def probed_netlist(text, cell, device, terminal, node):
    """The cells netlist with a Tian probe between a resistor and the node it feeds."""
    lines = joined_lines(text)
    start, end = subckt_span(lines, cell)
    body = lines[start:end]

    found = [index for index, line in enumerate(body)
             if line.split() and line.split()[0].lower() == device]
    if len(found) != 1:
        raise LoopError(f"{cell} has {len(found)} devices named {device}, expected one")
    index = start + found[0]
    words = lines[index].split()
    if len(words) < 5 or words[4].lower() != RESISTOR:
        raise LoopError(f"{device} in {cell} is no longer a {RESISTOR}: {lines[index]}")
    if words[terminal].lower() != node.lower():
        raise LoopError(f"{device} in {cell} no longer ends on {node}: {lines[index]}")
    if any(RETURN in line.lower().split() for line in body):
        raise LoopError(f"{cell} already has a net named {RETURN}")

    words[terminal] = RETURN
    lines[index] = " ".join(words)
    probe = [f"vloop {RETURN} {node} dc 0 ac {{loop_v}}",
             f"iloop 0 {node} dc 0 ac {{loop_i}}"]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def surroundings():
    """The stab bench's circuit, title and control section left out."""
    lines = spliced(STAB).splitlines()[1:]
    end = next((index for index, line in enumerate(lines)
                if line.strip().lower().startswith(".control")), None)
    if end is None:
        raise LoopError(f"{STAB} has no .control section")
    return "\n".join(lines[:end])


def control_lines(node, source):
    """Voltage injection, then current injection, one data file each."""
    lines = ["set num_threads=1", f"save v({node}) i({source})"]
    for run, (volts, amps) in (("voltage", (1, 0)), ("current", (0, 1))):
        # The stab bench's own source is silenced after each reset, which
        # reloads it with ac 1.
        lines += ["",
                  f"alterparam loop_v = {volts}",
                  f"alterparam loop_i = {amps}",
                  "reset",
                  "alter vemf acmag = 0",
                  f"ac {SWEEP}",
                  f"wrdata {run}.txt v({node}) i({source})"]
    return lines


def deck_text(name, header, cells_path, cells_text):
    """The chain of the stab bench at its operating point, one loop probed."""
    # The chain is driven from 50 Ohm with the wire loads, as in the stab bench,
    # because the parent's schematic has no wire loads. Rb's loop crosses over
    # near 1 MHz, where RFIN sees about 50 Ohm with or without the coil, and the
    # tank moves the other margins by about 1 deg.
    _, cell, _, _, node = next(loop for loop in LOOPS if loop[0] == name)
    circuit = surroundings()
    stage, nets = instance_of(circuit, cell)
    ports = ports_of(joined_lines(cells_text), cell)
    net = nets[ports.index(node.lower())] if node.lower() in ports else f"{stage}.{node.lower()}"

    return "\n".join([
        f"krabalunfront loops bench, {name}",
        f".include {header}",
        f".include {cells_path}",
        ".param loop_v=0 loop_i=0",
        circuit,
        "",
        ".control",
        *control_lines(net, f"v.{stage}.vloop"),
        ".endc",
        ".end",
        ""])


def run_deck(folder, deck):
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "loop.sp").write_text(deck)
    sim = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (folder / "run.log").write_text(log)
    if sim.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise LoopError(f"ngspice failed, see {folder / 'run.log'}")


def read_run(path):
    """Frequency, node voltage and probe current of one .ac run."""
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or len(data) < 100 or not numpy.all(numpy.isfinite(data)):
        raise LoopError(f"{path} is not a complete .ac result")
    return data[:, 0], data[:, 1] + 1j*data[:, 2], data[:, 4] + 1j*data[:, 5]


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def return_ratio(volts_v, amps_v, volts_i, amps_i):
    """Tian's loop gain T from the voltage-injection and current-injection runs.

    The signs hold for vloop from the return side into the probed node, with
    iloop injecting into that node. T is positive for negative feedback, so the
    closed loop goes as 1/(1 + T).
    """
    b = 2*(amps_v*volts_i - volts_v*amps_i) - volts_v - amps_i
    return b/(1 - b)


def crossovers(freq, loop_gain):
    """Frequency and phase margin at every unity crossing of |T|.

    The phase is unwrapped from the first point, where a loop of negative
    feedback sits near 0 deg, so a loop past -180 deg reads negative.
    """
    level = 20*numpy.log10(numpy.abs(loop_gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain)))
    points = []
    for k in numpy.nonzero(numpy.sign(level[:-1]) != numpy.sign(level[1:]))[0]:
        share = level[k]/(level[k] - level[k + 1])
        f_cross = 10**(numpy.log10(freq[k]) + share*numpy.log10(freq[k + 1]/freq[k]))
        points.append((f_cross, 180 + phase[k] + share*(phase[k + 1] - phase[k])))
    return points


def loop_figures(folder):
    """Low-frequency |T| in dB, its sign, and every unity crossing."""
    freq, volts_v, amps_v = read_run(folder / "voltage.txt")
    freq_i, volts_i, amps_i = read_run(folder / "current.txt")
    if len(freq) != len(freq_i) or not numpy.allclose(freq, freq_i):
        raise LoopError(f"the two runs in {folder} differ in frequency")
    loop_gain = return_ratio(volts_v, amps_v, volts_i, amps_i)
    return {"gain_db": 20*numpy.log10(abs(loop_gain[0])),
            "peak_db": 20*numpy.log10(numpy.max(numpy.abs(loop_gain))),
            "negative": loop_gain[0].real > 0,
            "crossings": crossovers(freq, loop_gain)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def judged(name, result):
    """Figures of one loop, and its margin, or None when |T| never reaches 1."""
    if result["gain_db"] > 0 and not result["negative"]:
        raise LoopError(f"{name} is positive feedback above unity gain")
    if result["gain_db"] > 0 and not result["crossings"]:
        raise LoopError(f"{name} has |T| above 1 up to the end of the sweep")
    print(f"loopgain_{name}_db = {result['gain_db']:.3f}")
    if not result["crossings"]:
        print(f"loop {name}: no crossover, |T| peaks at {result['peak_db']:.2f} dB")
        return None

    for f_cross, margin in result["crossings"]:
        print(f"loop {name}: |T| crosses 1 at {f_cross/1e6:.4g} MHz, "
              f"phase {margin - 180:+.1f} deg, margin {margin:.1f} deg")
    f_cross, margin = min(result["crossings"], key=lambda crossing: crossing[1])
    print(f"fc_{name}_mhz = {f_cross/1e6:.4g}")
    print(f"pm_{name}_deg = {margin:.2f}")
    return margin


def main():
    header, netlist, run_dir = signoff_environment()

    cells_text = Path(netlist).read_text()
    missing = set(CELLS) - defined_cells(joined_lines(cells_text))
    if missing:
        fail(f"the cells netlist lacks {', '.join(sorted(missing))}")

    print("view: schematic")
    margins = {}
    try:
        for name, cell, device, terminal, node in LOOPS:
            folder = Path(run_dir) / name
            folder.mkdir(parents=True, exist_ok=True)
            cells_path = folder / "cells_probed.spice"
            cells_path.write_text(probed_netlist(cells_text, cell, device, terminal, node))
            run_deck(folder, deck_text(name, header, cells_path, cells_text))
            margins[name] = judged(name, loop_figures(folder))
    except LoopError as error:
        fail(str(error))

    crossing = [margin for margin in margins.values() if margin is not None]
    if not crossing:
        fail("no loop reaches |T| = 1, so no phase margin exists")
    print(f"phase_margin_deg = {min(crossing):.2f}")


if __name__ == "__main__":
    main()
