#!/usr/bin/env python3
"""Residue amplifier loop margins, by double injection, in the three modes of the four amplifiers

Four amplifiers drive the sixteen fine comparators as in the core. Comparator 4k+j couples
residue k to residue k+1 through its interpolation units, whose top plates are held only
through their reset switches, so the four loops form a ring and each loop's margin depends on
how the four outputs move together. The ring is the same seen from every amplifier, so its
modes are those of any four-fold ring, and the bench drives each loop in three of them:

    alike               all four outputs move together       (+1, +1, +1, +1)
    neighbours still    residues 0 and 2 move opposite,      (+1,  0, -1,  0)
                        so residues 1 and 3 stay still
    alternating         neighbours move opposite             (+1, -1, +1, -1)

Each amplifier's loop is broken at one point in every run, and amplifier 0 is read:
the differential loop between the summing nodes XP, XN and the input pair's gates, the
common-mode loop between CTRL and the load devices' gates. A copy of the amplifier's own
netlist (extracted where it is drawn) moves those gates to nets of their own and adds no
device. Each break carries a zero-volt series source and a current source into the gate
side, and the loop gain is read by double injection, which leaves every impedance of the
network in place (urbis/loopgain.py). A locked row takes the least margin of the three modes.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis.conversion import MeasureError  # noqa: E402
from urbis.converter import PROJECT, bench_main, read_table, run_ngspice, signoff_setting  # noqa: E402
from urbis.loopgain import double_injection, phase_margin, split_gates  # noqa: E402

AMPLIFIERS = 4
MODES = {
    "alike": (1, 1, 1, 1),
    "neighbours_still": (1, 0, -1, 0),
    "alternating": (1, -1, 1, -1),
}
PHASES = ("amplify", "autozero")
LOOPS = ("diff", "cm")

# The gates that each loop is broken at: input pair (drains DP, DN) and the CTRL loads.
SPLITS = {
    ("nfet", "xp", "dp"): "xpg",
    ("nfet", "xn", "dn"): "xng",
    ("pfet", "ctrl", None): "ctrlg",
}

# 20 points a decade put the crossover between points 12 % apart in frequency. Against 40
# points a decade at ss_cold the margins moved by at most 0.34 deg (the amplify-phase
# common-mode loop, alike) and the least auto-zero margin by 0.005 deg.
SWEEP = "ac dec 20 100k 20g"


def stage_lines():
    """One amplifier with its sampling gates and its two breaks."""
    return """
.subckt stage refp refn ins gate outp outn vcmh vbn vbc vbp ph1 ph1e vdd vss
rinp ins inp 50
rinn ins inn 50
xrthp refp tapp vss sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
xrthn refn tapn vss sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
xgp tapp gate csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xgn tapn gate csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xamp inp inn csp csn outp outn vcmh vbn vbc vbp ph1 ph1e vdd vss xp xpg xn xng ctrl ctrlg resamp_probe

* breaks: series source from the return side to the gate side, current into the gate side
vzp xpg xp dc 0 ac 0
vzn xng xn dc 0 ac 0
vzc ctrlg ctrl dc 0 ac 0
izp 0 xpg dc 0 ac 0
izn 0 xng dc 0 ac 0
izc 0 ctrlg dc 0 ac 0

* Set CTRL in the operating point only. The 1e12 s filter keeps the servo out of the AC.
ecm cmerr vss value={(v(outp)+v(outn))/2-v(vcmh)}
rcm cmerr cmhold 1e12
ccm cmhold vss 1
gcm vss ctrl cmhold vss 1e-6

* Hold each summing node at its own output in the operating point, as auto-zero leaves it.
edp azerrp vss outp xp 1
rdpz azerrp azholdp 1e12
cdpz azholdp vss 1
gdp vss xp azholdp vss 1e-6
edn azerrn vss outn xn 1
rdnz azerrn azholdn 1e12
cdnz azholdn vss 1
gdn vss xn azholdn vss 1e-6
.ends stage
"""


def injection_lines(loop, pattern, kind):
    """Alter lines that set every break's AC sources for one run."""
    lines = []
    for amp in range(AMPLIFIERS):
        for name in ("vzp", "vzn", "vzc"):
            lines.append(f"alter @v.x{amp}.{name}[acmag] = 0")
        for name in ("izp", "izn", "izc"):
            lines.append(f"alter @i.x{amp}.{name}[acmag] = 0")
        weight = pattern[amp]
        if weight == 0:
            continue
        prefix = "v" if kind == "voltage" else "i"
        sources = ({"p": 0.5, "n": -0.5} if loop == "diff" else {"c": 1.0})
        for side, amplitude in sources.items():
            value = weight * amplitude
            name = f"@{prefix}.x{amp}.{prefix}z{side}"
            lines.append(f"alter {name}[acmag] = {abs(value):g}")
            lines.append(f"alter {name}[acphase] = {0 if value > 0 else 180}")
    return lines


def read_lines(loop, name):
    """Vectors of amplifier 0 for one run, written to NAME.txt."""
    if loop == "diff":
        vectors = {
            "vf": "v(x0.xpg) - v(x0.xng)",
            "vr": "v(x0.xp) - v(x0.xn)",
            "ir": "i(v.x0.vzn) - i(v.x0.vzp)",
        }
    else:
        vectors = {"vf": "v(x0.ctrlg)", "vr": "v(x0.ctrl)", "ir": "-i(v.x0.vzc)"}
    lines = [f"let {key} = {value}" for key, value in vectors.items()]
    lines.append(f"wrdata {name}.txt vf vr ir")
    return lines


def deck(header, netlist, probe, vdd, corner):
    """The whole deck: operating point, then two AC runs per loop, phase and mode."""
    phases = {
        # PH1, PH1E low, strobe out of reset (RSTB high), reference gates on
        "amplify": {"vph1": 0, "vph1e": 0, "vrst": vdd, "vgate": vdd},
        # PH1, PH1E high, top plates reset to VCMH, reference gates off
        "autozero": {"vph1": vdd, "vph1e": vdd, "vrst": 0, "vgate": 0},
    }
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for phase in PHASES:
        control += [f"alter {source} dc = {value:g}" for source, value in phases[phase].items()]
        for loop in LOOPS:
            for mode, pattern in MODES.items():
                for kind in ("voltage", "current"):
                    control += injection_lines(loop, pattern, kind)
                    control.append(SWEEP)
                    control += read_lines(loop, f"{phase}_{loop}_{mode}_{kind}")
    control += ["quit 0", ".endc"]
    load = (PROJECT / "benches" / "resamp_load.inc").read_text()
    top = f"""
* supply and bias current
vdd vdd 0 {vdd:g}
ib 0 ibias dc 20u
rib ibias 0 1meg
xbias ibias vbn vbc vbp vcmh vdd 0 bias

* Clocks are held at the levels of one phase through 50 Ohm.
vph1 ph1s 0 dc 0
rph1 ph1s ph1 50
vph1e ph1es 0 dc 0
rph1e ph1es ph1e 50
vrst rsts 0 dc {vdd:g}
rrst rsts rstb 50
vgate gates 0 dc {vdd:g}
rgate gates gate 50

* shared input and references
vin ins 0 dc 0.4
vrefp refps 0 dc 0.415625
vrefn refns 0 dc 0.384375
rrefp refps refp 10
rrefn refns refn 10

x0 refp refn ins gate r0p r0n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x1 refp refn ins gate r1p r1n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x2 refp refn ins gate r2p r2n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x3 refp refn ins gate r3p r3n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
xload r0p r0n r1p r1n r2p r2n r3p r3n rstb vcmh vdd 0 residue_load
"""
    parts = [f"URBIS residue amplifier loop margins at {corner}", f".include {header}",
             f".include {netlist}", ".option num_threads=1", probe, load, stage_lines(), top,
             *control, ".end"]
    return "\n".join(parts) + "\n"


def read_run(path):
    """Frequency and the complex vectors vf, vr, ir of one run's file.

    wrdata writes a complex vector as two columns under one name, real part first.
    """
    names, data = read_table(path)
    expected = ["frequency", "vf", "vf", "vr", "vr", "ir", "ir"]
    if names != expected or data.shape[0] < 10:
        raise MeasureError(f"{path} has columns {names} and {data.shape[0]} rows, not {expected}")
    vectors = {key: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
               for index, key in enumerate(("vf", "vr", "ir"))}
    return data[:, 0], vectors


def main():
    header, netlist, corner, vdd = signoff_setting()
    folder = Path(os.environ.get("SIGNOFF_DIR", PROJECT / "build" / "resamp_loop"))
    probe, moved = split_gates(Path(netlist).read_text(), "resamp", "resamp_probe", SPLITS)
    print("gates moved to the breaks: " + ", ".join(f"{new} {moved[key]}" for key, new in SPLITS.items()))
    run_ngspice(deck(header, netlist, probe, vdd, corner), folder, "loop")

    figures = {}
    for phase in PHASES:
        tag = "" if phase == "amplify" else "_autozero"
        for loop in LOOPS:
            margins = {}
            for mode in MODES:
                frequency, voltage = read_run(folder / f"{phase}_{loop}_{mode}_voltage.txt")
                frequency_i, current = read_run(folder / f"{phase}_{loop}_{mode}_current.txt")
                if not np.allclose(frequency, frequency_i):
                    raise MeasureError("the two runs of one loop have different frequencies")
                loop_gain = double_injection(voltage["vf"], voltage["vr"], current["ir"], 1.0)
                margin, crossover = phase_margin(frequency, loop_gain)
                margins[mode] = margin
                low = abs(loop_gain[0])
                print(f"{loop} loop, {phase}, {mode.replace('_', ' ')}: |T| {20 * np.log10(low):.1f} dB "
                      f"at {frequency[0] / 1e3:.0f} kHz, crossover {crossover / 1e6:.1f} MHz, "
                      f"margin {margin:.2f} deg")
                figures[f"pm_{loop}{tag}_{mode}_deg"] = margin
            figures[f"pm_{loop}{tag}_deg"] = min(margins.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    bench_main("resamp_loop", main)
