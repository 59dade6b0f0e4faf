# ==============================================================================
# decks.py   ngspice decks of the model bench and the model maps
# ==============================================================================
from pathlib import Path

from . import model_card

ROOT = Path(__file__).resolve().parent.parent
PORTS = ROOT / "bench" / "ports.spice"
RUNNING = ROOT / "bench" / "running.spice"
OSDI = ROOT / "build" / "model" / "aboard_mixer.osdi"
FIF = 200e6
PRF = -30.0                       # dBm, small-signal conversion
PLO = -5.0                        # dBm
HOLD = 12e-3                      # A into the lo_balun input, quad fully held
HOLD_STEPS = ("0.25m 0.5m 0.75m 1m 1.25m 1.5m 2m 2.5m 3m 4m 6m 12m")
RF_SWEEP = "ac lin 20 0.5e9 10e9"
LO_SWEEP = "ac lin 20 0.3e9 9.8e9"


def ports(prf, plo, rf_ac=0, lo_ac=0, two_tones=False):
    """bench/ports.spice at this deck's levels, the second RF tone off unless asked for."""
    lines = [f".include {PORTS}", f".param prf={prf:g} plo={plo:g} rf_ac={rf_ac:g} lo_ac={lo_ac:g}"]
    if two_tones:
        lines.append(".param rf2_emf={rf_emf}")
    return "\n".join(lines) + "\n"


def control(body, *first):
    """The .control block of a deck, one thread and binary raw files, and its end."""
    return [".control", *first, "set num_threads=1", "set filetype=binary", body, ".endc", ".end", ""]


def chain_deck(title, header, netlist, frf, body, prf=PRF, plo=PLO, rf_ac=0, lo_ac=0, extra=""):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'top' / 'aboard_mixer.spice'}",
        f".param frf={frf:.6g} fif={FIF:.6g} flo={{frf - fif}}",
        ports(prf, plo, rf_ac, lo_ac) + "Xdut    rf lo if en vcc 0 aboard_mixer",
        f".include {RUNNING}",
        extra,
        ".option method=gear reltol=1e-4",
        *control(body),
    ])


HOLD_SOURCE = "Ihold   xdut.vblo  xdut.lo_in  dc 0"
INJECTIONS = "Iload   xdut.if_n  xdut.if_p  dc 0 ac 0\nIout    0  if  dc 0 ac 0"


def blocks_body(frf):
    flo = frf - FIF
    return f"""
* quad held
alter @vlo[sin] = [ 0 0 {flo:.6g} ]
alter @vrf[sin] = [ 0 0 {frf:.6g} ]
alter ihold dc = {HOLD:g}
op
write held_op.raw v(xdut.lo_p) v(xdut.lo_n) i(vcc)

* RF path into the Gilbert loads
{RF_SWEEP}
write rf_ac.raw v(rf) v(rfs) v(xdut.rf_p) v(xdut.rf_n) v(xdut.if_p) v(xdut.if_n)
ac lin 1 {frf:.6g} {frf:.6g}
write rf_point.raw v(rf) v(rfs) v(xdut.if_p) v(xdut.if_n)
noise v(xdut.if_p, xdut.if_n) vrf lin 1 {frf:.6g} {frf:.6g} 1
write noise_rf.raw all
noise v(if) vrf lin 1 {FIF:.6g} {FIF:.6g} 1
write noise_if.raw all

* Gilbert load and if_balun, by current into the core outputs
alter @vrf[acmag] = 0
alter @iload[acmag] = 1
{RF_SWEEP}
write load_ac.raw v(xdut.if_p) v(xdut.if_n)
ac lin 1 {frf:.6g} {frf:.6g}
write load_rf.raw v(xdut.if_p) v(xdut.if_n)
ac lin 1 {FIF:.6g} {FIF:.6g}
write load_if.raw v(xdut.if_p) v(xdut.if_n) v(if)

* IF output impedance with the 50 ohm load
alter @iload[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 {FIF:.6g} {FIF:.6g}
write out_if.raw v(if)
alter @iout[acmag] = 0

* quad steering against its drive
alter @vrf[acmag] = 1
set appendwrite
foreach hold {HOLD_STEPS}
  alter ihold dc = $hold
  op
  write steering_op.raw v(xdut.lo_p) v(xdut.lo_n)
  ac lin 1 {FIF:.6g} {FIF:.6g}
  write steering_ac.raw v(xdut.if_p) v(xdut.if_n)
end
unset appendwrite

* quad at balance, LO path
alter ihold dc = 0
alter @vrf[acmag] = 0
alter @vlo[acmag] = 1
op
{LO_SWEEP}
write lo_ac.raw v(lo) v(los) v(xdut.lo_p) v(xdut.lo_n)
"""


def transient_body(name, frf, rf_on, lo_on, hold):
    flo = frf - FIF
    lines = []
    if not rf_on:
        lines.append(f"alter @vrf[sin] = [ 0 0 {frf:.6g} ]")
    if not lo_on:
        lines.append(f"alter @vlo[sin] = [ 0 0 {flo:.6g} ]")
    if hold:
        lines.append(f"alter ihold dc = {HOLD:g}")
    stop = "20n" if name == "chain" else "8n" if name == "lo_drive" else "5n"
    lines.append(f"tran 1p {stop} 0 2p")
    lines.append(f"write {name}.raw v(if) v(rf) v(rfs) v(lo) v(los) v(xdut.lo_p) v(xdut.lo_n) "
                 "v(xdut.if_p) v(xdut.if_n)")
    return "\n".join(lines)


def model_deck(frf, parameters, body, prf=PRF, plo=PLO, rf_ac=0, lo_ac=0, two_tones=False):
    """Deck of the model between the bench's ports."""
    checked = model_card.check(parameters, "the model parameters of this deck")
    card = " ".join(f"{name}={value:.8g}" for name, value in sorted(checked.items()))
    return "\n".join([
        "aboard-mixer model",
        f".param frf={frf:.6g} fif={FIF:.6g} flo={{frf - fif}} vdd=0",
        ports(prf, plo, rf_ac, lo_ac, two_tones) + "Xdut    rf lo if en vcc 0 mixer_model",
        ".subckt mixer_model rf lo if en vcc vss",
        "Nmix    rf lo if vss mixer",
        ".ends mixer_model",
        f".model mixer aboard_mixer {card}",
        "* tight tolerances, so third-order products 60 dB down stay above the numerical floor",
        ".option reltol=1e-6 vntol=1e-10 abstol=1e-15",
        *control(body, f"pre_osdi {OSDI}"),
    ])
