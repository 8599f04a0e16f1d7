# ==============================================================================
# test_blocker.py   tone fit and bank stress of the blocker bench
# ==============================================================================

import math
from pathlib import Path

import numpy
import pytest

from measure import MeasureError
from measure import blocker
from measure.blocker import bank_devices, bank_net, crossing, largest_stress, measure, tone_amplitude, window_samples

ROOT    = Path(__file__).resolve().parent.parent
STEP    = 10e-12
LEAD    = 100e-9
WINDOW  = 200e-9
TONE    = 403.5e6
BLOCK   = 433e6
EMF     = 632.5e-6
GAIN_DB = 26.0
LEVELS  = (-40.0, -30.0, -20.0, -10.0)
LOSS_DB = (0.0, 0.5, 3.0, 10.0)

DEVICES = [("xsw1", [("d", "S1"), ("g", "G1"), ("s", "VSS"), ("b", "VSS")]),
           ("xcu1", [("c0", "S1"), ("c1", "RFIN")]),
           ("xpu1", [("r0", "VDD"), ("r1", "S1"), ("b", "VSS")])]
NODES   = {"RFIN": "v(rfin)", "VDD": "v(vddlna)", "S1": "v(xdut.xbank.s1)", "G1": "v(xdut.xbank.g1)", "VSS": "0"}


def times(stop=LEAD + WINDOW, step=STEP):
    return numpy.arange(round(stop / step) + 1) * step


def cosine(time, frequency, amplitude, phase=0.0):
    return amplitude * numpy.cos(2 * numpy.pi * frequency * time + phase)


def fitted(time, values, frequency=TONE, rejected=BLOCK):
    samples, step = window_samples(time, values, LEAD, WINDOW)
    return tone_amplitude(samples, step, frequency, rejected)


def blocker_emf(level):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [1e-3, 2e-3])
def test_tone_read_beside_a_blocker_50_db_larger(amplitude):
    time = times()
    values = (cosine(time, TONE, amplitude, 0.4) + cosine(time, BLOCK, 316 * amplitude, 1.9)
              + cosine(time, 2 * BLOCK, 3 * amplitude) + 0.2 + 1e6 * time * amplitude)
    assert 20 * math.log10(fitted(time, values) / amplitude) == pytest.approx(0.0, abs=0.01)


def test_blocker_alone_reads_more_than_40_db_below_the_tone():
    time = times()
    tone = fitted(time, cosine(time, TONE, 1.0, 0.7))
    alone = fitted(time, cosine(time, BLOCK, 1.0, 0.7))
    assert 20 * math.log10(tone / alone) > 40


def test_fit_of_the_blocker_frequency_reads_the_blocker():
    time = times()
    values = cosine(time, TONE, 1e-3) + cosine(time, BLOCK, 0.1)
    assert fitted(time, values, BLOCK, TONE) == pytest.approx(0.1, rel=1e-3)


def test_truncated_waveform_fails():
    time = times(LEAD + WINDOW / 2)
    with pytest.raises(MeasureError, match="ends"):
        fitted(time, cosine(time, TONE, 1e-3))


def test_waveform_starting_late_fails():
    time = times() + 1.5 * LEAD
    with pytest.raises(MeasureError, match="starts"):
        fitted(time, cosine(time, TONE, 1e-3))


def test_uneven_steps_fail():
    time = times()
    time[len(time) // 2] += STEP / 3
    with pytest.raises(MeasureError, match="uniform"):
        fitted(time, cosine(time, TONE, 1e-3))


def test_blocker_inside_the_main_lobe_fails():
    time = times()
    with pytest.raises(MeasureError, match="main lobe"):
        fitted(time, cosine(time, TONE, 1e-3), TONE, TONE + 15e6)


# ------------------------------------------------------------------------------
# Bank devices and stress
# ------------------------------------------------------------------------------

def test_bank_devices_from_the_netlist():
    devices = dict(bank_devices(ROOT / "netlist" / "bank.sp"))
    assert devices["xsw0"] == [("d", "S0"), ("g", "G0"), ("s", "VSS"), ("b", "VSS")]
    assert devices["xcu1b"] == [("c0", "S1"), ("c1", "RFIN")]
    assert devices["xpu1"] == [("r0", "PB"), ("r1", "S1"), ("b", "VSS")]
    assert devices["xp1b"] == [("d", "G1"), ("g", "B1"), ("s", "VDD"), ("b", "VDD")]
    assert devices["xswt"] == [("d", "ST"), ("g", "GT"), ("s", "VSS"), ("b", "VSS")]
    assert devices["xda"] == [("r0", "VDD"), ("r1", "PB"), ("b", "VSS")]
    assert devices["xp0c"] == [("d", "P0"), ("g", "BAND"), ("s", "VDD"), ("b", "VDD")]
    assert len(devices) == 28


def test_device_of_unknown_kind_fails(tmp_path):
    path = tmp_path / "bank.sp"
    path.write_text(".subckt bank RFIN VSS\nxd RFIN VSS sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends bank\n")
    with pytest.raises(MeasureError, match="terminals"):
        bank_devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bank_devices(tmp_path / "bank.sp")


@pytest.mark.parametrize("node, net", [("v(xdut.xbank.s0)", "S0"), ("v(xdut.xbank_S0)", "S0"),
                                       ("v(c1pin)", "CODE1"), ("0", "VSS")])
def test_probed_node_names(node, net):
    assert bank_net(node) == net


def test_node_outside_the_bank_fails():
    with pytest.raises(MeasureError, match="xbank"):
        bank_net("v(xdut.xlna_in.g)")


def spreads(pairs):
    """Largest V(a) - V(b) for every ordered pair of NODES, 0.1 V unless pairs says otherwise."""
    found = {(one, two): 0.1 for one in NODES for two in NODES if one != two}
    return found | pairs


@pytest.mark.parametrize("swap", [False, True])
def test_worst_device_in_both_orders(swap):
    worse, better = ("S1", "VSS"), ("S1", "RFIN")
    if swap:
        worse, better = better, worse
    volts, device = largest_stress(DEVICES, spreads({worse: 2.2, better: 2.0}))
    assert volts == 2.2
    assert device == ("xsw1 d-s" if not swap else "xcu1 c0-c1")


def test_reverse_difference_counts():
    volts, device = largest_stress(DEVICES, spreads({("G1", "S1"): 1.5}))
    assert (volts, device) == (1.5, "xsw1 d-g")


def test_unprobed_net_fails():
    found = {pair: value for pair, value in spreads({}).items() if "G1" not in pair}
    with pytest.raises(MeasureError, match="G1"):
        largest_stress(DEVICES, found)


def test_crossing_is_interpolated():
    assert crossing([-30.0, -28.0, -26.0], [0.2, 0.6, 1.4], 1.0) == pytest.approx(-27.0)
    assert crossing([-30.0, -28.0], [0.2, 0.6], 1.0) is None


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def write_run(folder, levels=LEVELS, losses=LOSS_DB, swap_frequencies=False):
    """A run whose tone loses losses dB at levels, with the switch drain at VDD plus the blocker."""
    tone, block = (BLOCK, TONE) if swap_frequencies else (TONE, BLOCK)
    par = {"f_tone_hz": tone, "f_block_hz": block, "tone_emf_v": EMF, "rs_ohm": 50, "lead_ns": LEAD * 1e9,
           "window_ns": WINDOW * 1e9, "levels": len(levels), "alone_emf_v": blocker_emf(levels[-1])}
    par |= {f"level_dbm_{index}": level for index, level in enumerate(levels)}
    (folder / "blocker.par").write_text("".join(f"{key} = {value!r}\n" for key, value in par.items()))
    time = times()
    window = time >= LEAD
    for index, (level, loss) in enumerate(zip(levels, losses)):
        gain = 10 ** ((GAIN_DB - loss) / 20)
        values = cosine(time, TONE, gain * EMF, 0.3) + cosine(time, BLOCK, gain * blocker_emf(level), 1.2)
        numpy.savetxt(folder / f"blocker_wave_{index}", numpy.column_stack([time[window], values[window]]))
        swing = 10 * blocker_emf(level)
        lines = [f"level {level:g}"] + [f"{NODES[one]} {NODES[two]} {value}" for (one, two), value in
                                        spreads({("S1", "VSS"): 1.8 + swing, ("VDD", "VSS"): 1.8}).items()]
        (folder / f"blocker_spread_{index}").write_text("\n".join(lines) + "\n")
    values = cosine(time, BLOCK, 10 ** (GAIN_DB / 20) * blocker_emf(levels[-1]))
    numpy.savetxt(folder / "blocker_wave_alone", numpy.column_stack([time[window], values[window]]))


def test_run_known_answer(tmp_path):
    write_run(tmp_path)
    rows, summary, notes = measure(tmp_path, DEVICES)
    assert [row["blocker_dbm"] for row in rows] == list(LEVELS)
    assert [row["tone_gain_db"] for row in rows] == pytest.approx([GAIN_DB - loss for loss in LOSS_DB], abs=0.02)
    assert [row["desense_db"] for row in rows] == pytest.approx(LOSS_DB, abs=0.02)
    assert summary["desense_1db_dbm"] == pytest.approx(-30 + 10 * 0.5 / 2.5, abs=0.05)
    assert rows[1]["vmax_device"] == "xsw1 d-s"
    assert rows[1]["vmax_v"] == pytest.approx(1.8 + 10 * blocker_emf(-30))
    assert summary["overstress_dbm"] == -30
    assert summary["blocker_rejection_db"] > 90
    assert notes == []


def test_run_without_desense_or_stress_gives_notes(tmp_path):
    write_run(tmp_path, levels=(-60.0, -58.0), losses=(0.0, 0.1))
    _, summary, notes = measure(tmp_path, DEVICES)
    assert "desense_1db_dbm" not in summary and "overstress_dbm" not in summary
    assert len(notes) == 2


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "blocker_wave_2").unlink(),
    lambda folder: (folder / "blocker_spread_1").unlink(),
    lambda folder: (folder / "blocker_wave_alone").unlink(),
    lambda folder: (folder / "blocker_spread_1").rename(folder / "blocker_spread_3"),
    lambda folder: (folder / "blocker.par").write_text((folder / "blocker.par").read_text().replace("levels = 4", "levels = 5")),
    lambda folder: (folder / "blocker.par").write_text((folder / "blocker.par").read_text().replace("level_dbm_1 = -30.0", "level_dbm_1 = -45.0")),
    lambda folder: (folder / "blocker_spread_2").write_text("level -20\nv(rfin) 0 x\n"),
])
def test_damaged_run_fails(tmp_path, damage):
    write_run(tmp_path)
    damage(tmp_path)
    with pytest.raises(MeasureError):
        measure(tmp_path, DEVICES)


def test_swapped_frequencies_fail(tmp_path):
    write_run(tmp_path, swap_frequencies=True)
    with pytest.raises(MeasureError, match="blocker alone"):
        measure(tmp_path, DEVICES)


def test_report_lines(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setattr(blocker, "bank_devices", lambda: DEVICES)
    lines = blocker.report(tmp_path)
    assert [line.split(" = ")[0] for line in lines[:4]] == ["blocker_dbm", "tone_gain_db", "desense_db", "vmax_v"]
    assert float(lines[1].split(" = ")[1]) == pytest.approx(GAIN_DB, abs=0.01)
    assert lines[4] == "vmax_device: xsw1 d-s"
    assert [line.split(" = ")[0] for line in lines[-3:]] == ["blocker_rejection_db", "desense_1db_dbm", "overstress_dbm"]
