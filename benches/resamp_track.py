#!/usr/bin/env python3
"""Residue amplifier tracking a moving input"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis import tracking  # noqa: E402
from urbis.blocks import nominal_header  # noqa: E402
from urbis.conversion import MeasureError  # noqa: E402
from urbis.converter import (INPUT_EDGE, INPUT_SETTLE, LSB, PERIOD, PROJECT, VCML,  # noqa: E402
                             bench_main, read_waves, run_ngspice, supply_lines, transient_lines)

# t = 0 lies 10 ns into auto-zero, so the operating point has every summing node held.
FIRST_RELEASE = 15e-9
WARMUP = 2
ZERO_SAMPLE = 2
COUNT = WARMUP + tracking.SAMPLES
SINE_START = FIRST_RELEASE + 5e-9
AMPLIFY_READ = 23e-9
LEVEL_STEP = 15e-9
AMPLIFIERS = 4
FINE_COMPARATORS = 16

# All seven coarse comparators load the input and the phases, and the one of threshold
# 24 LSB is read. No sample lands on its threshold, and the seven read the same delay
# within 0.1 ps at tt. Without the other six the input settles faster, and both delays
# read 46 ps less.
COARSE = 3

# Step limit and tolerance. Against a 0.1 ns limit, 0.5 ns moved the delays by at most
# 2.5 ps and the remainders by at most 0.0013 LSB at tt and ss_hot. Against reltol=1e-4,
# 1e-3 moved them by at most 2.8 ps and 0.001 LSB at tt, for less than half the CPU time.
STEP_LIMIT = 0.5e-9
RELTOL = 1e-3
RELEASE_LEVEL = 0.75
COARSE_WINDOW = 0.5e-9
CHECK_LIMIT = 0.25

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
GATE = "w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1"


def device(width, length):
    """Size, junction areas and perimeters of a single-finger device."""
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"w={width:g} l={length:g} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} "
            f"ps={perimeter:.4g} nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0")


def release_time(index):
    return FIRST_RELEASE + index * PERIOD


def level_start(index):
    """Levels change in the middle of auto-zero, while every reference gate is off."""
    return release_time(index) - LEVEL_STEP


def level_count(amp):
    """Reference gates on one bottom plate of amplifier amp in the converter."""
    return sum(1 for level in range(-1, 17) if level % 4 == amp)


def pwl(points):
    return " ".join(f"{time:.5e} {value:.6f}" for time, value in points)


def stepped(values, start, edge):
    """PWL points that hold value k from start(k) on, with edges of the given length."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points.append((start(index), values[index - 1]))
            points.append((start(index) + edge, values[index]))
    return pwl(points)


def moving_input(sine):
    """The sine through 50 Ohm per side, standing still until it starts."""
    phase = sine.source_phase()
    return [
        f"vinp inp_s 0 sin({VCML} {sine.amplitude / 2:.6f} {sine.frequency:.6e} {sine.start:.5e} 0 {phase:.6f})",
        f"vinn inn_s 0 sin({VCML} {sine.amplitude / 2:.6f} {sine.frequency:.6e} {sine.start:.5e} 0 "
        f"{(phase + 180) % 360:.6f})",
    ]


def held_input(values):
    """Each value held for one period from early in its auto-zero phase, as the staircase does."""
    def start(index):
        return release_time(index) - PERIOD / 2 + INPUT_SETTLE

    return [
        f"vinp inp_s 0 pwl({stepped([VCML + value / 2 for value in values], start, INPUT_EDGE)})",
        f"vinn inn_s 0 pwl({stepped([VCML - value / 2 for value in values], start, INPUT_EDGE)})",
    ]


def deck(title, header, netlist, input_lines, levels, stop, table, step=STEP_LIMIT):
    """Four amplifiers, seven coarse comparators, the ladder and the phase generator."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {PROJECT / 'benches' / 'resamp_load_plates.inc'}",
        f".option num_threads=1 klu reltol={RELTOL:g}",
        "",
        *supply_lines(),
        "xbias ibias vbn vbc vbp vcmh vdd 0 bias",
        "",
        "* clocks through 50 Ohm into the phase generator, phase wiring as in the core",
        f"vck1 ck1_s 0 pulse({{vdd}} 0 {FIRST_RELEASE:.4e} 100p 100p 24.9n 50n)",
        "rck1 ck1_s ck1 50",
        f"vck2 ck2_s 0 pulse(0 {{vdd}} {FIRST_RELEASE:.4e} 100p 100p 24.9n 50n)",
        "rck2 ck2_s ck2 50",
        "xclk ck1 ck2 ph1 ph1e ph2 stc stf encclk vdd 0 clkgen",
    ]
    lines += [f"cw{phase} {phase} 0 100f" for phase in ("ph1", "ph1e", "ph2", "stc", "stf", "encclk")]
    lines += [
        "",
        "* strobe gates of the sixteen fine comparators",
        f"xstfn 0 stf 0 0 {NFET} w=7 l=0.8 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 "
        f"sa=0 sb=0 sd=0 mult=1 m={FINE_COMPARATORS}",
        f"xstfp vdd stf vdd vdd {PFET} {device(1, 0.15)} mult=1 m={4 * FINE_COMPARATORS}",
        "",
        "* input through 50 Ohm",
        *input_lines,
        "rinp inp_s inp 50",
        "rinn inn_s inn 50",
        "",
        "* reference string and coarse flash, as in the core",
        "xlad reft refb " + " ".join(f"tap{index}" for index in range(1, 36)) + " 0 ladder",
    ]
    lines += [f"cwtap{index} tap{index} 0 20f" for index in range(1, 36)]
    for comparator in range(1, 8):
        lines.append(f"xcc{comparator} inp inn tap{4 * comparator + 2} tap{34 - 4 * comparator} vcmh ph1 ph1e "
                     f"ph2 stc p{comparator} n{comparator} t{comparator} vdd 0 coarse_cmp")
        lines += [f"cw{node}{comparator} {node}{comparator} 0 5f" for node in "pnt"]
    lines += ["", "* amplifiers, each with its level behind the ladder's Thevenin resistance and a gate"]
    for amp in range(AMPLIFIERS):
        for side, sign in (("p", 1), ("n", -1)):
            values = [VCML + sign * (tracking.level_lsb(level) - 32) * LSB / 2 for level in levels[amp]]
            lines += [
                f"vlev{amp}{side} lev{amp}{side}_s 0 pwl({stepped(values, level_start, INPUT_EDGE)})",
                f"rlev{amp}{side} lev{amp}{side}_s lev{amp}{side} 10",
                f"xrth{amp}{side} lev{amp}{side} rt{amp}{side} 0 sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1",
                f"xg{amp}{side} cs{amp}{side} win{amp} rt{amp}{side} 0 {NFET_LVT} {GATE}",
            ]
            lines.append(f"xgoff{amp}{side} cs{amp}{side} 0 rt{amp}{side} 0 {NFET_LVT} {GATE} "
                         f"m={level_count(amp) - 1}")
        lines += [
            f"* window of amplifier {amp}: the reference gates' NAND and driver, on STC",
            f"xwpa{amp} wb{amp} vdd vdd vdd {PFET} {device(1, 0.15)} mult=1",
            f"xwpb{amp} wb{amp} stc vdd vdd {PFET} {device(1, 0.15)} mult=1",
            f"xwna{amp} wb{amp} vdd wm{amp} 0 {NFET} {device(1, 0.15)} mult=1",
            f"xwnb{amp} wm{amp} stc 0 0 {NFET} {device(1, 0.15)} mult=1",
            f"xwpi{amp} win{amp} wb{amp} vdd vdd {PFET} {device(4, 0.15)} mult=1",
            f"xwni{amp} win{amp} wb{amp} 0 0 {NFET} {device(2, 0.15)} mult=1",
            f"cwwb{amp} wb{amp} 0 2f",
            f"cwwm{amp} wm{amp} 0 2f",
            f"cwwin{amp} win{amp} 0 2f",
            f"xamp{amp} inp inn cs{amp}p cs{amp}n r{amp}p r{amp}n vcmh vbn vbc vbp ph1 ph1e vdd 0 resamp",
            "",
        ]
    lines += [
        "* fine comparator top plates, reset through the comparators' own PH1E inverters",
        f"xrstp rstb ph1e vdd vdd {PFET} w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 "
        f"nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m={FINE_COMPARATORS}",
        f"xrstn rstb ph1e 0 0 {NFET} w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 "
        f"nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m={FINE_COMPARATORS}",
        f"cwrstb rstb 0 {2 * FINE_COMPARATORS}f",
        "xplates r0p r0n r1p r1n r2p r2n r3p r3n rstb vcmh vdd 0 residue_plates",
        "",
        "* CMFB nodes set by servos that act in the operating point and are held at zero after by a 1e12 s filter",
    ]
    for amp in range(AMPLIFIERS):
        lines += [
            f"ecm{amp} cmerr{amp} 0 value={{(v(r{amp}p)+v(r{amp}n))/2-v(vcmh)}}",
            f"rcm{amp} cmerr{amp} cmhold{amp} 1e12",
            f"ccm{amp} cmhold{amp} 0 1",
            f"gcm{amp} 0 xamp{amp}.ctrl cmhold{amp} 0 1e-6",
        ]
    saved = ["v(ph1)", "v(ph1e)", "v(stc)", "v(vcmh)", "v(inp)", "v(inn)"]
    for amp in range(AMPLIFIERS):
        saved += [f"v(xamp{amp}.{node})" for node in ("xp", "xn", "ph1eb")]
        saved += [f"v(r{amp}p)", f"v(r{amp}n)", f"v(cs{amp}p)", f"v(cs{amp}n)"]
    saved += [f"v(xcc{COARSE}.tp)", f"v(xcc{COARSE}.tn)"]
    lines += transient_lines(stop, saved, table, tran=f".tran {step:.3e} {stop:.5e} 0 {step:.3e}")
    return "\n".join(lines) + "\n"



def setting():
    """Corner, files and run folder that sign-off hands the bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise MeasureError("unset: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    folder = Path(os.environ.get("SIGNOFF_DIR", PROJECT / "build" / "resamp_track"))
    folder.mkdir(parents=True, exist_ok=True)

    # keep mismatch off whatever the header says
    nominal = folder / "nominal.spice"
    nominal.write_text(nominal_header(header.read_text()))
    return {
        "header": nominal,
        "netlist": netlist.resolve(),
        "folder": folder,
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def run(name, text, folder):
    """One deck in the run folder; its waves by name."""
    run_ngspice(text, folder, name)
    return read_waves(folder / f"{name}.txt")


def sampled(waves, vdd, instants):
    """Release, amplify and coarse readings of one run, one a sample."""
    time = waves["time"]
    if "v(ph1e)" not in waves or "v(stc)" not in waves:
        raise MeasureError("PH1E or STC was not saved")
    edges = tracking.edge_times(time, waves["v(ph1e)"], vdd / 2,
                                [(at - 2e-9, at + 2e-9) for at in instants], falling=True)
    amplify = release_time(np.arange(len(instants))) + AMPLIFY_READ
    amplifiers = []
    for amp in range(AMPLIFIERS):
        gate = waves.get(f"v(xamp{amp}.ph1eb)")
        if gate is None:
            raise MeasureError(f"PH1EB of amplifier {amp} was not saved")

        # Read once the auto-zero switch is off for certain. PH1EB lags PH1E by about 0.2 ns
        # at tt, so the input switch may already be turning off, which the charge allows for.
        release = tracking.edge_times(time, gate, RELEASE_LEVEL * vdd, [(at, at + 2e-9) for at in edges],
                                      falling=False)
        nodes = {"x": (f"v(xamp{amp}.xp)", f"v(xamp{amp}.xn)"),
                 "out": (f"v(r{amp}p)", f"v(r{amp}n)"),
                 "bottom": (f"v(cs{amp}p)", f"v(cs{amp}n)")}
        amplifiers.append({
            "release": {name: tracking.differential(waves, *pair, release) for name, pair in nodes.items()},
            "amplified": {name: tracking.differential(waves, *pair, amplify) for name, pair in nodes.items()},
        })

    # how long after PH1E each switch's gate passes half the supply
    half_gate = tracking.edge_times(time, waves["v(xamp0.ph1eb)"], vdd / 2, [(at, at + 2e-9) for at in edges],
                                    falling=False)
    half_input = tracking.edge_times(time, waves["v(ph1)"], vdd / 2, [(at, at + 3e-9) for at in edges],
                                     falling=True)
    lags = (float(np.median(half_gate - edges)), float(np.median(half_input - edges)))

    # Average the coarse top plates over the 0.5 ns before the strobe. The floating plates
    # ring from step to step by about 2 mV at a 0.5 ns step, which a single reading keeps.
    strobes = tracking.edge_times(time, waves["v(stc)"], 0.1 * vdd, [(at, at + 8e-9) for at in edges],
                                  falling=False)
    coarse = tracking.window_average(waves, f"v(xcc{COARSE}.tp)", f"v(xcc{COARSE}.tn)",
                                     strobes - COARSE_WINDOW - 0.1e-9, strobes - 0.1e-9)
    return {"edges": edges, "amplifiers": amplifiers, "coarse": coarse, "lags": lags}


def part(readings, chosen):
    """The chosen samples of every reading."""
    return {name: values[chosen] for name, values in readings.items()}


def main():
    setup = setting()
    folder = setup["folder"]
    vdd = setup["vdd"]
    corner = setup["corner"]
    cpu = []

    # find the sampling instant at this corner
    print(f"resamp_track at {corner}: phase run", flush=True)
    still_levels = [[tracking.amplifier_level(amp, 32.0)] * 2 for amp in range(AMPLIFIERS)]
    text = deck(f"URBIS amplifier tracking, phase run at {corner}", setup["header"], setup["netlist"],
                held_input([0.0, 0.0]), still_levels, release_time(1) + 3e-9, "phase.txt")
    waves = run("phase", text, folder)
    first = tracking.edge_times(waves["time"], waves["v(ph1e)"], vdd / 2,
                                [(release_time(index) - 2e-9, release_time(index) + 2e-9) for index in range(2)],
                                falling=True)
    offset = first[1] - release_time(1)
    instants = release_time(np.arange(COUNT)) + offset
    print(f"PH1E falls {offset * 1e12:.1f} ps after CK1", flush=True)

    # input and levels of every sample
    sine = tracking.Sine(zero=instants[ZERO_SAMPLE], start=SINE_START)
    inputs = sine.value(instants)
    inputs_lsb = 32 + tracking.to_lsb(inputs)
    slopes = tracking.to_lsb(sine.slope(instants)) * 1e-9
    levels = [[tracking.amplifier_level(amp, value) for value in inputs_lsb] for amp in range(AMPLIFIERS)]
    stop = release_time(COUNT - 1) + AMPLIFY_READ + 1e-9

    # moving and held runs
    runs = {}
    for label, input_lines in (("moving", moving_input(sine)), ("held", held_input(inputs))):
        print(f"resamp_track at {corner}: {label} input", flush=True)
        text = deck(f"URBIS amplifier tracking, {label} input at {corner}", setup["header"], setup["netlist"],
                    input_lines, levels, stop, f"{label}.txt")
        runs[label] = sampled(run(label, text, folder), vdd, instants)
        drift = np.max(np.abs(runs[label]["edges"] - instants))
        gate_lag, input_lag = runs[label]["lags"]
        print(f"{label} run: PH1E within {drift * 1e12:.2f} ps of the phase run, PH1EB up and PH1 down "
              f"through half the supply {gate_lag * 1e12:.0f} and {input_lag * 1e12:.0f} ps after it")
        if drift > 20e-12:
            raise MeasureError(f"PH1E of the {label} run moved {drift * 1e12:.1f} ps from the phase run")
    report(runs["moving"], runs["held"], inputs, slopes, levels)


def report(moving, held, inputs, slopes, levels):
    """Tables and figures from the readings of the moving and the held run."""
    measured = slice(WARMUP, COUNT)
    inputs_lsb = 32 + tracking.to_lsb(inputs)
    slopes = slopes[measured]

    # stored error of each amplifier, from the summing-node charge and from the amplify phase
    stored, held_stored, amplified = [], [], []
    for amp in range(AMPLIFIERS):
        mine = [run_readings["amplifiers"][amp] for run_readings in (moving, held)]
        node, feedback, misfit = tracking.charge_ratios([part(one["release"], measured) for one in mine],
                                                        [part(one["amplified"], measured) for one in mine])
        print(f"amplifier {amp}: summing node {node:.4f} and feedback {feedback:.4f} times the sampling "
              f"capacitance, charge misfit {misfit * 1e3:.3f} mV")
        errors = []
        for one in mine:
            still = {name: values[0] for name, values in one["release"].items()}
            charge = tracking.charge_input(one["release"], still, inputs[0], node, feedback)
            errors.append(tracking.to_lsb(charge - inputs)[measured])
        stored.append(errors[0])
        held_stored.append(errors[1])
        residues = (inputs - (np.asarray([tracking.level_lsb(level) for level in levels[amp]]) - 32) * LSB)[measured]
        amplified.append(tracking.to_lsb(tracking.referred_change(
            residues, mine[1]["amplified"]["out"][measured], mine[0]["amplified"]["out"][measured])))

    # The figure is the charge method, referred to a still input and the sine at PH1E's fall.
    # The amplify-phase difference is referred to the held run instead, which keeps tracking
    # error of its own after each input step (up to 0.17 LSB at ss_hot), and it goes through
    # the held run's cubic transfer, which misses the gain compression at the largest
    # residues (up to 0.1 LSB there). The capacitance ratios come from the charge kept over
    # the amplify phase, because the extraction moves feedback over sampling from 0.25 to
    # about 0.27. The two must agree within CHECK_LIMIT on every sample.
    slopes_all = np.tile(slopes, AMPLIFIERS)
    delay, remainders = tracking.fit_delay(np.concatenate(stored), slopes_all)
    amplify_delay, _ = tracking.fit_delay(np.concatenate(amplified), slopes_all)
    gaps = np.concatenate(amplified) - (np.concatenate(stored) - np.concatenate(held_stored))
    remainders = remainders.reshape(AMPLIFIERS, -1)
    if tracking.largest(gaps) > CHECK_LIMIT:
        raise MeasureError(f"charge and amplify-phase errors differ by {tracking.largest(gaps):.3f} LSB")

    # coarse comparator against its held run
    coarse_errors = tracking.to_lsb(tracking.referred_change(inputs[measured], held["coarse"][measured],
                                                             moving["coarse"][measured]))
    coarse_delay, coarse_remainders = tracking.fit_delay(coarse_errors, slopes)

    # per-sample tables
    for amp in range(AMPLIFIERS):
        release = moving["amplifiers"][amp]["release"]
        summing = (release["x"] - release["x"][0])[measured]
        across = ((release["out"] - release["x"]) - (release["out"][0] - release["x"][0]))[measured]
        print(f"\namplifier {amp}, moving input, summing node and feedback unit at release against the still "
              "input; errors in LSB at the input")
        print("sample  input_lsb  slope_lsb_ns  level_lsb    x_mv  across_mv  stored    held  amplify  remainder")
        for row, index in enumerate(range(WARMUP, COUNT)):
            level = tracking.level_lsb(levels[amp][index])
            print(f"{index:6d}  {inputs_lsb[index]:9.2f}  {slopes[row]:12.3f}  {level:9d}"
                  f"  {summing[row] * 1e3:6.2f}  {across[row] * 1e3:9.2f}  {stored[amp][row]:6.3f}"
                  f"  {held_stored[amp][row]:6.3f}  {amplified[amp][row]:7.3f}  {remainders[amp][row]:9.3f}")
    print(f"\ncoarse comparator {COARSE}, top plates before the strobe against the held run; "
          "errors in LSB at the input")
    print("sample  input_lsb  slope_lsb_ns   error  remainder")
    for row, index in enumerate(range(WARMUP, COUNT)):
        print(f"{index:6d}  {inputs_lsb[index]:9.2f}  {slopes[row]:12.3f}  {coarse_errors[row]:6.3f}"
              f"  {coarse_remainders[row]:9.3f}")
    print(f"\namplify-phase check: delay {amplify_delay:.4f} ns")

    print(f"delay_ns = {delay:.4f}")
    print(f"remainder_lsb = {tracking.largest(remainders):.4f}")
    print(f"coarse_delay_ns = {coarse_delay:.4f}")
    print(f"coarse_remainder_lsb = {tracking.largest(coarse_remainders):.4f}")
    print(f"delay_diff_ns = {delay - coarse_delay:.4f}")
    print(f"coarse_gap_lsb = {tracking.largest(np.asarray(stored) - coarse_errors):.4f}")
    print(f"held_error_lsb = {tracking.largest(np.concatenate(held_stored)):.4f}")
    print(f"check_gap_lsb = {tracking.largest(gaps):.4f}")


if __name__ == "__main__":
    bench_main("resamp_track", main)
