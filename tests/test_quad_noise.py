# ==============================================================================
# test_quad_noise.py   quad switching noise over one LO cycle
# ==============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from aboardmix import MeasurementError, spice, quad_noise
from aboardmix.noise import source_psd
from aboardmix.rawfile import Plot
from raw_writer import write_raw

ROOT = Path(__file__).resolve().parent.parent


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
            for line in text.splitlines() if " = " in line}


# ------------------------------------------------------------------------------
# LO waveform and hold currents
# ------------------------------------------------------------------------------

def test_fold_keeps_the_lo_and_drops_other_tones():
    flo, window = 4.8e9, 10e-9
    time = np.arange(0, 20e-9 + 0.5e-12, 1e-12)
    start = time[-1] - window
    lo = 0.24 * np.sin(2 * np.pi * flo * (time - start)) + 0.03 * np.cos(4 * np.pi * flo * (time - start))
    other = 0.01 * np.sin(2 * np.pi * 5e9 * time) + 0.02 * np.sin(2 * np.pi * 200e6 * time)
    wave = quad_noise.fold_period(time, lo + 0.5 + other, flo, window, 16)
    phase = 2 * np.pi * np.arange(16) / 16
    expected = 0.5 + 0.24 * np.sin(phase) + 0.03 * np.cos(2 * phase)
    assert wave == pytest.approx(expected, abs=2e-4)


def test_fold_needs_whole_periods_and_a_long_enough_waveform():
    time = np.linspace(0, 20e-9, 20001)
    value = np.sin(2 * np.pi * 4.8e9 * time)
    with pytest.raises(MeasurementError, match="does not fit"):
        quad_noise.fold_period(time, value, 4.75e9, 10e-9, 16)
    with pytest.raises(MeasurementError, match="shorter"):
        quad_noise.fold_period(time, value, 4.8e9, 25e-9, 16)
    value[5] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        quad_noise.fold_period(time, value, 4.8e9, 10e-9, 16)


def test_peak_swing_takes_the_larger_side():
    assert quad_noise.peak_swing([0.3, -0.1, -0.2]) == pytest.approx(0.3)
    assert quad_noise.peak_swing([-0.3, 0.1, 0.2]) == pytest.approx(0.3)
    assert quad_noise.peak_swing([0.1, 0.1, -0.2, 0.4]) == pytest.approx(0.3)
    assert quad_noise.peak_swing([0.4, -0.2, 0.1, 0.1]) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        quad_noise.peak_swing([])


def tanh_sweep():
    current = np.arange(-20e-3, 20e-3 + 1e-9, 0.1e-3)
    return current, 0.35 * np.tanh(current / 3e-3)


def test_hold_currents_invert_a_known_sweep_in_either_order():
    current, voltage = tanh_sweep()
    targets = np.array([0.2, -0.2, 0.0, 0.1])
    expected = 3e-3 * np.arctanh(targets / 0.35)
    assert quad_noise.hold_currents(current, voltage, targets) == pytest.approx(expected, abs=2e-6)
    assert quad_noise.hold_currents(current[::-1], voltage[::-1], targets) == pytest.approx(expected, abs=2e-6)


def test_hold_currents_ignore_a_wandering_saturated_tail():
    current, voltage = tanh_sweep()
    voltage[:20] += np.where(np.arange(20) % 2, 1e-5, -1e-5)
    targets = np.array([-0.25, 0.25])
    assert quad_noise.hold_currents(current, voltage, targets) == pytest.approx(3e-3 * np.arctanh(targets / 0.35),
                                                                                rel=1e-3)


def test_hold_currents_fail_out_of_reach_or_not_rising():
    current, voltage = tanh_sweep()
    with pytest.raises(MeasurementError, match="short of"):
        quad_noise.hold_currents(current, voltage, [0.0, 0.36])
    with pytest.raises(MeasurementError, match="short of"):
        quad_noise.hold_currents(current, voltage, [-0.36, 0.0])
    bent = voltage.copy()
    bent[200] = bent[198]
    with pytest.raises(MeasurementError, match="rise"):
        quad_noise.hold_currents(current, bent, [-0.2, 0.2])
    with pytest.raises(MeasurementError):
        quad_noise.hold_currents(current, voltage[:-1], [0.0])


# ------------------------------------------------------------------------------
# Noise contributions
# ------------------------------------------------------------------------------

def noise_plot(powers, spectrum=None):
    vectors = {f"onoise_{name}": np.array([math.sqrt(power)]) for name, power in powers.items()}
    totals = [power for name, power in powers.items()
              if not re.search(r"qnpn13g2_|nr1_|nsg13_lv_nmos_", name)]
    total = sum(totals) if spectrum is None else spectrum
    vectors["onoise_spectrum"] = np.array([math.sqrt(total)])
    return Plot("Noise Spectral Density Curves", vectors)


POWERS = {
    "q.xdut.xcore.xq3a.qnpn13g2": 4e-18,
    "q.xdut.xcore.xq3a.qnpn13g2_ic": 3e-18,
    "q.xdut.xcore.xq3a.qnpn13g2_ib": 1e-18,
    "n.xdut.xif_balun.xmt.nsg13_lv_nmos": 2e-18,
    "n.xdut.xif_balun.xmt.nsg13_lv_nmos_flicker": 1e-18,
    "n.xdut.xcore.xrlp.nr1": 5e-18,
    "n.xdut.xcore.xrlp.nr1_body thermal noise": 5e-18,
    "r.xdut.xif_balun.xccb1.r1": 1e-19,
}


def test_device_totals_keep_devices_with_underscores():
    totals = quad_noise.device_totals(noise_plot(POWERS))
    assert totals == pytest.approx({
        "xdut.xcore.xq3a.qnpn13g2": 4e-18,
        "xdut.xif_balun.xmt.nsg13_lv_nmos": 2e-18,
        "xdut.xcore.xrlp.nr1": 5e-18,
        "xdut.xif_balun.xccb1.r1": 1e-19,
    })
    assert quad_noise.group_power(totals, ("xdut.xif_balun.",)) == pytest.approx(2.1e-18)
    assert quad_noise.group_power(totals, ("xdut.xcore.xq3a.", "xdut.xcore.xrlp.")) == pytest.approx(9e-18)


def test_device_totals_must_add_up_to_the_output():
    with pytest.raises(MeasurementError, match="add up"):
        quad_noise.device_totals(noise_plot(POWERS, spectrum=2 * 11.1e-18))
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        quad_noise.device_totals(Plot("noise", {"onoise_q.xdut.xq1.qnpn13g2": np.array([1e-9])}))
    with pytest.raises(MeasurementError, match="xdut.xnone"):
        quad_noise.group_power(quad_noise.device_totals(noise_plot(POWERS)), ("xdut.xcore.", "xdut.xnone."))


CORE = """\
.subckt gilbert_core rfp rfn lop lon outp outn vbp vgt vgc vcc vss
Xq1a    cp    bp    ep    vss npn13G2
Xq3a    outp  lop   cp    vss npn13G2
Xq3b    outp  lop   cp    vss npn13G2
Xq4a    outn  lon   cp    vss npn13G2
Xq5a    outn  lop   cn    vss npn13G2
Xq6a    outp  lon   cn    vss npn13G2
Xdummy  vss   vss   vss   vss npn13G2
Xrlp    vcc   outp  vss rppd w=4u l=4.5u b=0
Xrln    vcc   outn  vss rppd w=4u l=4.5u b=0
.ends gilbert_core
"""


def test_quad_devices_from_the_core(tmp_path):
    (tmp_path / "run.sp").write_text("quad test\n" + CORE)
    assert quad_noise.quad_devices(tmp_path / "run.sp") == ["xq3a", "xq3b", "xq4a", "xq5a", "xq6a"]
    # one device with its LO swapped leaves a pair without its partner
    (tmp_path / "run.sp").write_text("quad test\n" + CORE.replace("Xq6a    outp  lon", "Xq6a    outp  lop"))
    with pytest.raises(MeasurementError, match="quad"):
        quad_noise.quad_devices(tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text("quad test\n" + CORE.replace("gilbert_core", "other_core"))
    with pytest.raises(MeasurementError, match="no subcircuit"):
        quad_noise.quad_devices(tmp_path / "run.sp")


# ------------------------------------------------------------------------------
# Cycle average and shares
# ------------------------------------------------------------------------------

def test_switching_share_known_answer():
    gain = 1.2
    reference = 2 * gain ** 2 * source_psd()
    # a cycle averaging 3 references over a held 1 reference adds a factor of 2
    phases = reference * np.array([5.0, 1.0, 5.0, 1.0])
    held = reference * np.array([1.2, 0.8])
    assert quad_noise.switching_share(phases, held, gain) == pytest.approx(2.0, rel=1e-12)
    assert quad_noise.switching_share(phases[::-1], held[::-1], gain) == pytest.approx(2.0, rel=1e-12)
    assert quad_noise.switching_share(phases, held, 2 * gain) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(MeasurementError, match="below the held"):
        quad_noise.switching_share(held, phases, gain)


def test_cycle_average_needs_finite_values():
    assert quad_noise.cycle_average([1.0, 2.0, 6.0]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        quad_noise.cycle_average([1.0, math.nan])
    with pytest.raises(MeasurementError):
        quad_noise.cycle_average([1.0])


def test_failed_operating_point_is_caught(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stderr = ""

    for log, fails in (("Note: Dynamic gmin stepping completed\n", False),
                       ("Warning: source stepping failed\nNote: Transient op started\n", True),
                       ("Error: unknown parameter\n", True)):
        Result.stdout = log
        monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result())
        if fails:
            with pytest.raises(MeasurementError, match="ngspice failed"):
                quad_noise.run(tmp_path, "phases", "deck\n.end\n")
        else:
            quad_noise.run(tmp_path, "phases", "deck\n.end\n")
        assert (tmp_path / "phases.log").read_text() == log


# ------------------------------------------------------------------------------
# Whole bench on synthetic runs
# ------------------------------------------------------------------------------

GAIN = 1.25         # IF over source EMF
SWING = 0.2         # quad base drive, V peak
RF_GAIN2 = 0.8      # held core output over source EMF, squared
RF_DEVICE = 4e-18   # RF-side device noise at the core output
IF_SIDE = 1.5e-18   # loads and if_balun at the IF


def quad_psd(base):
    return 2e-17 - 1.5e-16 * base ** 2


def base_of(current):
    return 0.35 * np.tanh(current / 3e-3)


def write_noise(path, quad, if_side, rest):
    powers = {f"q.xdut.xcore.{name}.qnpn13g2": quad / 5 for name in ("xq3a", "xq3b", "xq4a", "xq5a", "xq6a")}
    powers |= {
        "n.xdut.xlo_balun.xloadp.nr1": 1e-21,
        "n.xdut.xlo_match.xr.nr1": 1e-22,
        "n.xdut.xcore.xrlp.nr1": if_side / 4,
        "n.xdut.xcore.xrln.nr1": if_side / 4,
        "q.xdut.xif_balun.xq1a.qnpn13g2": if_side / 2,
        "q.xdut.xrf_balun.xq1a.qnpn13g2": rest,
    }
    names = ["frequency", "onoise_spectrum", *(f"onoise_{name}" for name in powers)]
    values = [[2e8], [math.sqrt(sum(powers.values()))], *([math.sqrt(value)] for value in powers.values())]
    write_raw(path, "Noise Spectral Density Curves", names, values)


def fake_ngspice(folder, name, text, drop=None):
    (folder / f"{name}.sp").write_text(text)
    if name == "swing":
        time = np.arange(0, 20e-9 + 0.5e-12, 1e-12)
        emf = 0.02
        lo = SWING * np.sin(2 * np.pi * quad_noise.FLO * time)
        columns = [time, GAIN * emf * np.sin(2 * np.pi * quad_noise.FIF * time),
                   emf * np.sin(2 * np.pi * quad_noise.FRF * time), 2.5 + lo / 2, 2.5 - lo / 2]
        write_raw(folder / "swing.raw", "Transient Analysis",
                  ["time", "v(if)", "v(rfs)", "v(xdut.lo_p)", "v(xdut.lo_n)"], columns)
    elif name == "map":
        current = np.arange(-20e-3, 20e-3 + 1e-9, 0.1e-3)
        write_raw(folder / "map.raw", "DC transfer characteristic",
                  ["i(i-sweep)", "v(xdut.lo_p)", "v(xdut.lo_n)"], [current, 2.5 + base_of(current), 2.5 + 0 * current])
    elif name == "phases":
        holds = re.findall(r"alter ihold dc = (\S+)\nop\nwrite (\w+)_op\.raw", text)
        for current, step in holds:
            base = float(base_of(float(current)))
            write_raw(folder / f"{step}_op.raw", "Operating Point",
                      ["v(xdut.lo_p)", "v(xdut.lo_n)", "i(vcc)"], [[2.5 + base], [2.5], [-24e-3]])
            write_noise(folder / f"{step}_if.raw", quad_psd(base), IF_SIDE, 3e-17)
        write_noise(folder / "held_rf.raw", 1e-20, 1e-19, RF_DEVICE - 1e-20 - 1.1e-21)
        write_raw(folder / "held_ac.raw", "AC Analysis", ["frequency", "v(xdut.if_p)", "v(xdut.if_n)"],
                  [[5e9], [math.sqrt(RF_GAIN2) / 2 * (1 + 1j) / math.sqrt(2)],
                   [-math.sqrt(RF_GAIN2) / 2 * (1 + 1j) / math.sqrt(2)]])
    if drop and (folder / drop).is_file():
        (folder / drop).unlink()


@pytest.fixture
def bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(CORE)
    includes = [tmp_path / "header.spice", tmp_path / "cells.spice",
                ROOT / "top" / "aboard_mixer.spice", ROOT / "bench" / "ports.spice"]
    return tmp_path, includes


def test_whole_bench_known_answer(bench, monkeypatch, capsys):
    folder, includes = bench
    monkeypatch.setattr(quad_noise, "run", fake_ngspice)
    quad_noise.measure(folder, includes)
    printed = figures(capsys.readouterr().out)

    source = source_psd()
    held_factor = 1 + RF_DEVICE / (RF_GAIN2 * source) + IF_SIDE / (2 * GAIN ** 2 * source)
    # the average of a quadratic over a sampled sine is exact
    held_base = float(base_of(quad_noise.HOLD))
    excess = (2e-17 - 1.5e-16 * SWING ** 2 / 2) - quad_psd(held_base)
    share = excess / (2 * GAIN ** 2 * source)
    assert printed["lo_swing_v"] == pytest.approx(SWING, rel=1e-3)
    assert printed["nf_held_db"] == pytest.approx(10 * math.log10(held_factor), abs=1e-3)
    assert printed["switching_share"] == pytest.approx(share, rel=1e-3)
    assert printed["nf_with_switching_db"] == pytest.approx(10 * math.log10(held_factor + share), abs=1e-3)


@pytest.mark.parametrize("drop", ["swing.raw", "map.raw", "phase_05_if.raw", "held_neg_op.raw", "held_ac.raw"])
def test_whole_bench_fails_on_a_missing_run(bench, monkeypatch, drop):
    folder, includes = bench
    monkeypatch.setattr(quad_noise, "run", lambda *args: fake_ngspice(*args, drop=drop))
    with pytest.raises(MeasurementError):
        quad_noise.measure(folder, includes)


def test_whole_bench_fails_on_a_garbled_run(bench, monkeypatch):
    folder, includes = bench

    def garble(folder, name, text):
        fake_ngspice(folder, name, text)
        if name == "phases":
            raw = folder / "phase_03_if.raw"
            raw.write_bytes(raw.read_bytes().replace(b"No. Points: 1\n", b"No. Points one\n"))

    monkeypatch.setattr(quad_noise, "run", garble)
    with pytest.raises(MeasurementError, match="garbled"):
        quad_noise.measure(folder, includes)


def test_whole_bench_fails_without_the_quad_base_vector(bench, monkeypatch):
    folder, includes = bench

    def strip(folder, name, text):
        fake_ngspice(folder, name, text)
        if name == "swing":
            time = np.arange(0, 20e-9 + 0.5e-12, 1e-12)
            write_raw(folder / "swing.raw", "Transient Analysis", ["time", "v(if)", "v(rfs)", "v(xdut.lo_p)"],
                      [time, np.sin(2 * np.pi * 2e8 * time), np.sin(2 * np.pi * 5e9 * time), time * 0])

    monkeypatch.setattr(quad_noise, "run", strip)
    with pytest.raises(MeasurementError, match="lo_n"):
        quad_noise.measure(folder, includes)


def test_held_state_must_be_running(tmp_path):
    write_raw(tmp_path / "held_pos_op.raw", "Operating Point", ["v(xdut.lo_p)", "v(xdut.lo_n)", "i(vcc)"],
              [[2.8], [2.45], [-24e-3]])
    assert quad_noise.base_voltage(tmp_path, "held_pos") == pytest.approx(0.35)
    write_raw(tmp_path / "held_pos_op.raw", "Operating Point", ["v(xdut.lo_p)", "v(xdut.lo_n)", "i(vcc)"],
              [[2.8], [2.45], [-1e-6]])
    with pytest.raises(MeasurementError, match="not running"):
        quad_noise.base_voltage(tmp_path, "held_pos")


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert quad_noise.main() == 1
    assert "environment" in capsys.readouterr().err
