# ==============================================================================
# standby.py   standby current by block and device stress, en low
# ==============================================================================
"""Standby bench: supply ramp with en at 0.3 V through the bench's 1 kohm.

The top level is copied with a 0 V sense source in the vcc of each instance
that takes it, as block_currents does, so the standby current is printed for
the enable cell and for each header.
"""

import sys

from . import MeasurementError
from .block_currents import TOP, mean_current, split_supply
from .powerdown import device_stress, figure
from .rawfile import last_plot
from .spice import signoff_environment, simulate

EN_LOW = 0.3
RAMP = 10e-9
STOP = 1.5e-6
WINDOW = 100e-9            # mean current over the end of the run
STRESS_FROM = 0.0          # device stress over the whole run, supply ramp included
CLASSES = {
    "enable cell": lambda name: name.startswith("xdut.xenable."),
    "headers":     lambda name: name.startswith("xdut.xsw_"),
    "blocks":      lambda name: not name.startswith(("xdut.xenable.", "xdut.xsw_")),
}


def deck(header, netlist, names):
    saves = " ".join(f"i(v.xdut.vsense_{name})" for name in names)
    return "\n".join([
        "aboard-mixer standby",
        f".include {header}",
        f".include {netlist}",
        ".include top_split.spice",
        f"Vcc     vcc  0    pwl(0 0 1n 0 {1e-9 + RAMP:g} {{vdd}})",
        f"Ven     ens  0    {EN_LOW:g}",
        "Ren     ens  en   1k",
        "Rrf     rf   0    50",
        "Rlo     lo   0    50",
        "Rif     if   0    50",
        "Xdut    rf lo if en vcc 0 aboard_mixer",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 0.1n {STOP:g} 0 2n",
        f"write standby.raw all {saves}",
        ".endc",
        ".end",
        "",
    ])


def main():
    try:
        folder, header, netlist = signoff_environment()
        top, names = split_supply(TOP.read_text())
        (folder / "top_split.spice").write_text(top)
        simulate(folder, "standby", deck(header, netlist, names))

        plot = last_plot(folder / "standby.raw", "tran")
        start = STOP - WINDOW
        blocks = {name: mean_current(plot, f"i(v.xdut.vsense_{name})", start) for name in names}
        whole = -mean_current(plot, "i(vcc)", start)
        for name, value in blocks.items():
            print(f"{name}_ua = {value * 1e6:.4g}   (uA, mean of the last {WINDOW * 1e9:g} ns)")
        print(f"pads_and_wires_ua = {(whole - sum(blocks.values())) * 1e6:.4g}   (uA, supply less the instances)")

        stress = device_stress(plot, folder / "standby.sp", STRESS_FROM)
        for key in sorted(stress):
            volts, device, what = stress[key]
            print(f"largest {key}: {volts:.3f} V, {what} of {device}")
        for label, keep in CLASSES.items():
            for key, (volts, device, what) in sorted(device_stress(plot, folder / "standby.sp", STRESS_FROM, keep).items()):
                print(f"largest {key}, {label}: {volts:.3f} V, {what} of {device}")
        lines = (("vbe_max_v", "vbe", "npn13G2"), ("vbc_max_v", "vbc", "npn13G2"),
                 ("lv_gate_max_v", "lv_gate", "sg13_lv VGS, VGD, VGB and VDS"),
                 ("lv_junction_max_v", "lv_junction", "sg13_lv VDB and VSB"),
                 ("hv_max_v", "hv", "sg13_hv, every terminal pair"),
                 ("hv_gate_max_v", "hv_gate", "sg13_hv VGS, VGD, VGB and VDS"),
                 ("hv_junction_max_v", "hv_junction", "sg13_hv VDB and VSB"),
                 ("vce_max_v", "vce", "npn13G2"),
                 ("mos_max_v", "lv", "sg13_lv, every terminal pair"))
        for name, key, what in lines:
            print(f"{name} = {figure(stress, key)[0]:.4g}   (V, {what}, en low, supply ramp included)")
        print(f"idd_ua = {whole * 1e6:.4g}   (uA, en at {EN_LOW:g} V, mean of the last {WINDOW * 1e9:g} ns)")
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
