# ==============================================================================
# test_post.py   bench figures from synthetic raw files
# ==============================================================================
import math

import numpy as np
import pytest

from aboardmix import MeasurementError, post
from aboardmix.bias_loop import break_loop
from aboardmix.rawfile import Plot
from aboardmix.spectrum import available_emf, differential_gain_db
from raw_writer import write_raw


def test_conversion_gain_from_tones(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    emf = available_emf(-30.0)
    # IF at twice the EMF over 2 into 50 ohm: +6.02 dB
    source = emf * np.sin(2 * np.pi * 5e9 * time)
    output = emf * np.sin(2 * np.pi * 200e6 * time + 0.3)
    write_raw(tmp_path / "c.raw", "Transient Analysis", ["time", "v(if)", "v(rfs)"], [time, output, source])
    assert post.conversion_gain(tmp_path / "c.raw", 5e9, 200e6) == pytest.approx(6.0206, abs=0.01)
    write_raw(tmp_path / "d.raw", "Transient Analysis", ["time", "v(if)", "v(rfs)"], [time, output / 4, source])
    assert post.conversion_gain(tmp_path / "d.raw", 5e9, 200e6) == pytest.approx(-6.0206, abs=0.01)


def test_conversion_refuses_a_random_if(tmp_path, monkeypatch, capsys):
    """A run whose v(if) was replaced by finite noise must fail, not read as a gain."""
    time = np.arange(0, 20e-9, 1e-12)
    source = available_emf(-30.0) * np.sin(2 * np.pi * 5e9 * time)
    noise = np.random.default_rng(3).normal(0.0, 0.02, time.size)
    write_raw(tmp_path / "conversion.raw", "Transient Analysis", ["time", "v(if)", "v(rfs)"], [time, noise, source])
    (tmp_path / "run.sp").write_text(".param frf = 5e9\n.param fif = 200e6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["conversion"]) == 1
    assert "stands only" in capsys.readouterr().err


def test_conversion_takes_an_if_beside_mixing_products(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    emf = available_emf(-30.0)
    source = emf * np.sin(2 * np.pi * 5e9 * time)
    # LO feedthrough, sum and second LO harmonic each as large as the IF
    output = emf * (np.sin(2 * np.pi * 200e6 * time) + np.sin(2 * np.pi * 4.8e9 * time)
                    + np.cos(2 * np.pi * 9.8e9 * time) + np.sin(2 * np.pi * 9.6e9 * time))
    write_raw(tmp_path / "c.raw", "Transient Analysis", ["time", "v(if)", "v(rfs)"], [time, output, source])
    assert post.conversion_gain(tmp_path / "c.raw", 5e9, 200e6) == pytest.approx(6.0206, abs=0.01)


def test_deck_parameter_takes_the_last_plain_value(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.param frf=5e9\n.param fif   = 200e6\n.param flo   = {frf - fif}\n"
                    "Vrf rfs 0 sin(0 1 {frf})\n.param frf=8000000000.0 signoff_spare0=0\n")
    assert float(post.deck_parameter("frf", deck)) == 8e9
    assert float(post.deck_parameter("fif", deck)) == 200e6
    assert post.deck_parameter("flo", deck) == "{frf"


def test_condition_falls_back_to_the_deck(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(".param fif = 200e6\n.param flo = {frf - fif}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FRF", "3e9")
    assert post.condition("frf") == 3e9
    assert post.condition("fif") == 200e6
    with pytest.raises(MeasurementError, match="not a number"):
        post.condition("flo")
    with pytest.raises(MeasurementError, match="prf"):
        post.condition("prf")
    (tmp_path / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.condition("fif")


def test_netlist_source_from_the_cells_of_the_run(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench conversion\n* rf_match\n.subckt rf_match a b\n.ends\n")
    assert post.netlist_source(tmp_path) == "schematic"
    cells.write_text("* The cells of bench conversion\n* gilbert_core, extracted by Magic\n"
                     ".subckt gilbert_core a\n.ends\n* rf_balun, extracted by Magic\n* bias\n")
    assert post.netlist_source(tmp_path) == "extracted gilbert_core, rf_balun"
    cells.unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.netlist_source(tmp_path)


HEADROOM_DECK = """headroom test
.subckt enable en vss
Xin d eng vss vss sg13_hv_nmos w=1u l=1u
Xhdr d vss top top sg13_hv_pmos w=1u l=1u
.ends enable
.subckt pair c b e vss
Xq1 c b e vss npn13G2
Xq2 b b e vss npn13G2
Xm1 e b vss vss sg13_lv_nmos w=1u l=1u
Xenable b vss enable
.ends pair
Xdut a b e 0 pair
"""


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
            for line in text.splitlines() if " = " in line}


def test_headroom_skips_diodes_and_takes_the_worst_junction(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 20e-9, 2001)
    # collector 1.4 to 1.6 V under a 1.55 V base: 0.15 V forward at a peak and
    # 0.05 V reverse at DC; the diode's VCB of 0 is left out
    collector = 1.5 + 0.1 * np.sin(2 * np.pi * 1e9 * time)
    base = np.full_like(time, 1.55)
    emitter = np.full_like(time, 0.7)
    # en input at 1.7 V gate over a 0.1 V drain; a header with 3.0 V gate to source
    names = ["time", "v(a)", "v(b)", "v(e)", "v(xdut.rf_p)", "v(xdut.rf_n)", "v(xdut.lo_p)", "v(xdut.lo_n)",
             "v(xdut.if_p)", "v(xdut.if_n)", "v(xdut.xif_balun.node)", "v(if)",
             "v(xdut.xenable.eng)", "v(xdut.xenable.d)", "v(xdut.xenable.top)"]
    (tmp_path / "run.sp").write_text(HEADROOM_DECK)
    (tmp_path / "cells.spice").write_text("* The cells\n* pair\n")
    levels = [np.full_like(time, level) for level in (1.7, 0.1, 3.0)]
    write_raw(tmp_path / "headroom.raw", "Transient Analysis", names,
               [time, collector, base, emitter] + [np.zeros_like(time)] * 8 + levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.headroom()
    printed = figures(capsys.readouterr().out)
    assert printed["vbc_peak_v"] == pytest.approx(0.15, abs=1e-3)
    assert printed["vcb_dc_min_v"] == pytest.approx(1.5 - 1.55, abs=1e-6)
    assert printed["vce_max_v"] == pytest.approx(0.9, abs=1e-3)
    # the NMOS has its gate on the 1.55 V base and its drain on the 0.7 V emitter
    assert printed["mos_max_v"] == pytest.approx(1.55, abs=1e-6)
    assert printed["lv_junction_max_v"] == pytest.approx(0.7, abs=1e-6)
    assert printed["hv_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert printed["hv_gate_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert printed["hv_junction_max_v"] == pytest.approx(0.1, abs=1e-6)

    (tmp_path / "run.sp").write_text(HEADROOM_DECK.replace("Xq1 c b e", "Xq1 b b e"))
    with pytest.raises(MeasurementError, match="diode-connected"):
        post.headroom()


BIAS = """\
* cells
.subckt bias vgt vgc vcc vss
Xamp_pa    da    na    tail  tail sg13_lv_pmos w=16u l=1u
Xamp_no    no    vo    vss   vss  sg13_lv_nmos w=30u l=1u         ; second stage
.ends bias
.subckt other a b
Xamp_no    a     vo    b     b    sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_loop_break_touches_the_bias_alone():
    opened = break_loop(BIAS)
    assert "Xamp_no no loop_gate vss vss sg13_lv_nmos" in opened
    assert "Vloop_inject loop_gate vo dc 0 ac 1\nIloop_inject vss vo dc 0 ac 0\n.ends bias" in opened
    assert "Xamp_no    a     vo    b" in opened
    with pytest.raises(MeasurementError, match="no xamp_no"):
        break_loop(BIAS.replace("Xamp_no    no", "Xamp_nx    no"))
    with pytest.raises(MeasurementError, match="gate on vo"):
        break_loop(BIAS.replace("Xamp_no    no    vo", "Xamp_no    no    vp"))


def test_combined_injection_recovers_a_loaded_loop():
    # forward transconductance g into a node with driver and load admittances
    from aboardmix.bias_loop import combined_loop_gain
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    g = 2e-3 / (1 + s / 2e6)
    driver = 1e-6 + s * 0.6e-12
    load = s * 0.5e-12
    true = g / (driver + load)
    # voltage injection: v_return = -(g + Y_L) v_forward / Y_S, with v_forward = 1
    forward_voltage = np.ones_like(s)
    return_voltage = -(g + load) / driver
    # current injection of 1 A: the share into the load side flows out of the series source
    node = 1 / (driver + load + g)
    forward_current = -(load * node)
    gain = combined_loop_gain(return_voltage, forward_voltage, forward_current)
    assert np.allclose(gain, true, rtol=1e-9)
    # voltage injection alone is off when the two sides are comparable
    assert not np.allclose(-return_voltage / forward_voltage, true, rtol=0.05)


def core_waveforms(gain):
    time = np.arange(0, 20e-9, 1e-12)
    rf = 0.01 * np.sin(2 * np.pi * 5e9 * time)
    output = gain * 0.01 * np.sin(2 * np.pi * 200e6 * time + 0.4)
    # common mode and the other tones must not count
    common = 2.1 + 0.05 * np.sin(2 * np.pi * 4.8e9 * time)
    return time, [common + rf / 2, common - rf / 2], [2.8 + output / 2, 2.8 - output / 2]



def test_core_gain_known_answer():
    time, inputs, outputs = core_waveforms(2.0)
    gain = differential_gain_db(time, inputs, outputs, 5e9, 200e6, 10e-9)
    assert gain == pytest.approx(6.0206, abs=0.01)



def test_core_gain_from_a_raw_file(tmp_path, monkeypatch, capsys):
    time, inputs, outputs = core_waveforms(0.5)
    names = ["time", "v(xdut.rf_p)", "v(xdut.rf_n)", "v(xdut.if_p)", "v(xdut.if_n)"]
    write_raw(tmp_path / "core_gain.raw", "Transient Analysis", names, [time, *inputs, *outputs])
    (tmp_path / "run.sp").write_text("* core gain\n.param fif   = 200e6\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench core_gain\n* gilbert_core, extracted by Magic\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FRF", "5e9")
    assert post.main(["core_gain"]) == 0
    name, value = capsys.readouterr().out.split("(")[0].split("=")
    assert name.strip() == "core_gain_db"
    assert float(value) == pytest.approx(-6.0206, abs=0.01)



def test_core_gain_fails_without_its_inputs(tmp_path, monkeypatch):
    time, inputs, outputs = core_waveforms(2.0)
    with pytest.raises(MeasurementError):
        differential_gain_db(time, inputs[:1], outputs, 5e9, 200e6, 10e-9)
    garbled = inputs[0].copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        differential_gain_db(time, [garbled, inputs[1]], outputs, 5e9, 200e6, 10e-9)

    names = ["time", "v(xdut.rf_p)", "v(xdut.if_p)", "v(xdut.if_n)"]
    write_raw(tmp_path / "core_gain.raw", "Transient Analysis", names, [time, inputs[0], *outputs])
    (tmp_path / "run.sp").write_text("* core gain\n.param fif   = 200e6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FRF", "5e9")
    assert post.main(["core_gain"]) == 1
    (tmp_path / "core_gain.raw").unlink()
    assert post.main(["core_gain"]) == 1


# ------------------------------------------------------------------------------
# Start-up running state
# ------------------------------------------------------------------------------

def test_running_current_is_the_settled_end_of_the_run():
    time = np.linspace(0, 300e-9, 3001)
    current = 25e-3 * (1 - np.exp(-time / 10e-9))
    assert post.running_current(time, current) == pytest.approx(25e-3, rel=1e-6)
    assert post.running_current(time, 2 * current) == pytest.approx(50e-3, rel=1e-6)


def test_running_current_refuses_a_run_that_is_off_or_still_moving():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(MeasurementError, match="not running"):
        post.running_current(time, np.full_like(time, 0.5e-3))
    with pytest.raises(MeasurementError, match="not settled"):
        post.running_current(time, 25e-3 * (1 - np.exp(-time / 100e-9)))
    with pytest.raises(MeasurementError, match="not running"):
        post.running_current(time, np.full_like(time, np.nan))
    with pytest.raises(MeasurementError, match="fewer than 10"):
        post.running_current(time[:5], np.full(5, 25e-3))


# ------------------------------------------------------------------------------
# Start-up figures
# ------------------------------------------------------------------------------

STARTUP_NETLIST = """* start-up
.param trise = 1e-8
.subckt cell a b c vss
XQ1 a c vss vss npn13G2
XQ2 b c vss vss npn13G2
XM1 a c vss vss sg13_lv_nmos w=1u l=1u
XH1 b c vss vss sg13_hv_nmos w=1u l=1u
.ends cell
Xdut n1 n2 n3 0 cell
.end
"""


def startup_run(tmp_path, peaks, names=("v(n1)", "v(n2)", "v(n3)")):
    """A ramp run whose supply current settles 19.56 ns after the 11 ns ramp end, as 1 - exp(-t/5 ns)."""
    time = np.linspace(0, 311e-9, 31101)
    current = -25e-3 * (1 - np.exp(-np.clip(time - 11e-9, 0, None) / 5e-9))
    collectors = [np.where(np.abs(time - 50e-9) < 1e-9, peak, 1.0) for peak in peaks]
    levels = [*collectors, np.full_like(time, 0.9)]
    write_raw(tmp_path / "startup.raw", "Transient Analysis", ["time", "i(vcc)", *names], [time, current, *levels])
    (tmp_path / "run.sp").write_text(STARTUP_NETLIST)
    (tmp_path / "cells.spice").write_text("* The cells of bench startup\n* cell\n")


def startup_figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1].split()[0])
            for line in output.splitlines() if "=" in line}


@pytest.mark.parametrize("peaks, device", [((1.7, 1.3), "xdut.xq1"), ((1.3, 1.7), "xdut.xq2")])
def test_startup_settle_and_largest_vce_in_either_order(tmp_path, monkeypatch, capsys, peaks, device):
    startup_run(tmp_path, peaks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    output = capsys.readouterr().out
    figures = startup_figures(output)
    assert figures["settle_ns"] == pytest.approx(5 * math.log(50), abs=0.05)
    # base at 0.9 V, collector peak 1.7 V over a grounded emitter
    assert figures["vce_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert f"VCE of {device}" in output


def test_startup_fails_without_a_collector_node(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path, (1.7,), names=("v(n1)", "v(n3)"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert "n2" in capsys.readouterr().err
    (tmp_path / "startup.raw").unlink()
    assert post.main(["startup"]) == 1
