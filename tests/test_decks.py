# ==============================================================================
# test_decks.py   port deck of the command benches, run in ngspice
# ==============================================================================
import numpy as np
import pytest

from aboardmix.decks import ports
from aboardmix.rawfile import last_plot
from aboardmix.spectrum import available_emf, tone_amplitudes
from aboardmix.spice import simulate

# a resistive stand-in for the mixer, so that only the ports are tested
STAND_IN = """.subckt aboard_mixer rf lo if en vcc vss
Rrf  rf  vss 50
Rlo  lo  vss 50
Rif  vcc if  1k
Ren  en  vss 1k
.ends aboard_mixer
"""


def run(tmp_path, prf, two_tones):
    deck = "\n".join(["port deck test", ".param frf=5e9 fif=200e6 flo={frf - fif} vdd=3.3",
                      ports(prf, -5, two_tones=two_tones) + "Xdut rf lo if en vcc 0 aboard_mixer", STAND_IN,
                      ".control", "set filetype=binary", "tran 2p 20n 0 2p",
                      "write ports.raw v(rfs) v(rf) v(los) v(en)", ".endc", ".end", ""])
    simulate(tmp_path, "ports", deck)
    return last_plot(tmp_path / "ports.raw", "tran")


def test_one_tone_offers_its_power(tmp_path):
    plot = run(tmp_path, -20, False)
    time = plot["time"].real
    rf, second = tone_amplitudes(time, plot["v(rfs)"].real, [5e9, 5.05e9], 20e-9)
    assert rf == pytest.approx(available_emf(-20), rel=2e-3)
    assert second < 1e-6
    (port,) = tone_amplitudes(time, plot["v(rf)"].real, [5e9], 10e-9)
    assert port == pytest.approx(rf / 2, rel=2e-3)
    (lo,) = tone_amplitudes(time, plot["v(los)"].real, [4.8e9], 10e-9)
    assert lo == pytest.approx(available_emf(-5), rel=2e-3)
    assert np.allclose(plot["v(en)"].real, 3.3 * 1000 / 2000, rtol=1e-6)


def test_two_tones_each_offer_the_level(tmp_path):
    plot = run(tmp_path, -30, True)
    first, second = tone_amplitudes(plot["time"].real, plot["v(rfs)"].real, [5e9, 5.05e9], 20e-9)
    assert first == pytest.approx(available_emf(-30), rel=2e-3)
    assert second == pytest.approx(available_emf(-30), rel=2e-3)
