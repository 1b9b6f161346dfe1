"""Whole-converter transient runs in ngspice"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from urbis.conversion import MeasureError, average, code_errors, decode_bits, sample

PROJECT = Path(__file__).resolve().parent.parent
REFT = 0.68
REFB = 0.12
VCML = 0.40
FULL_SCALE = 16.0 / 9.0 * (REFT - REFB)
LSB = FULL_SCALE / 64
PERIOD = 50e-9
INPUT_EDGE = 1e-9
INPUT_SETTLE = 2e-9
CODE_LATENCY_PERIODS = 2
COARSE_BITS = 7
FINE_BITS = 16
CODE_BITS = 6

# The whole converter runs at reltol=1e-3. Against 1e-4 its sine runs kept every code, and the
# residue lines at the fine strobe stayed within 0.01 LSB at the input, where 3e-3 moved them
# by up to 0.03 LSB.
RELTOL = 1e-3

# The amplifiers settle in a short run of their own before each conversion run, because a
# switched-capacitor CMFB has no DC path and needs tens of cycles to recover from a bad start.
SETTLE_RAMP = 1e-6
SETTLE_CYCLES = 30


def input_levels(inputs_lsb):
    """Differential input in volts for inputs counted in LSB from the bottom of the range."""
    return (np.asarray(inputs_lsb, dtype=float) - 32.0) * LSB


def input_pwl(inputs_lsb, side):
    """PWL text holding each input for one period, stepped early in phase 1."""
    sign = 1.0 if side == "p" else -1.0
    levels = VCML + sign * input_levels(inputs_lsb) / 2
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = index * PERIOD + INPUT_SETTLE
        points.append((start, levels[index - 1]))
        points.append((start + INPUT_EDGE, levels[index]))
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)


def encoder_lines():
    """Encoder co-simulation through d_cosim, with bridges at VDD/2."""
    library = PROJECT / "build" / "cosim" / "urbis_enc_cosim.so"
    if not library.is_file():
        raise MeasureError(f"encoder library {library} is missing; run make first")
    digital_in = ["rst_n", "encclk"] + [f"q{p}" for p in reversed(range(FINE_BITS))] \
        + [f"t{c}" for c in reversed(range(1, COARSE_BITS + 1))]
    lines = [
        "* encoder",
        "vrst rst_s 0 pwl(0 0 {t} 0 {t2} {{vdd}})".format(t=2.2 * PERIOD, t2=2.2 * PERIOD + 0.1e-9),
        "rrst rst_s rst_n 50",
        f"aadc [{' '.join(digital_in)}] [{' '.join('d_' + n for n in digital_in)}] enc_in",
        ".model enc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f"aenc [{' '.join('d_' + n for n in digital_in)}] [{' '.join(f'd_code{b}' for b in reversed(range(CODE_BITS)))}] enc",
        f'.model enc d_cosim simulation="{library}"',
        f"adac [{' '.join(f'd_code{b}' for b in range(CODE_BITS))}] [{' '.join(f'code{b}' for b in range(CODE_BITS))}] enc_out",
        ".model enc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=5f)",
    ]
    return lines


def transient_lines(stop, saved, table, uic=False, tran=None):
    """Transient, with a 1 ns step limit unless given, that writes the saved vectors to a table."""
    return [
        "",
        tran or f".tran 1n {stop:.4e} 0 1n" + (" uic" if uic else ""),
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {table} " + " ".join(saved),
        ".endc",
        ".end",
    ]


def held_input_lines(inputs_lsb):
    """Input sources that hold each sample for one period."""
    return [
        f"vinp inp_s 0 pwl({input_pwl(inputs_lsb, 'p')})",
        f"vinn inn_s 0 pwl({input_pwl(inputs_lsb, 'n')})",
    ]


def supply_lines():
    """Supply, references through 10 Ohm and the bias current with 1 MOhm, as the bench gives them."""
    return [
        "* supply, references through 10 Ohm, bias current with 1 MOhm",
        "vdd vdd 0 {vdd}",
        f"vreft reft_s 0 {REFT}",
        "rreft reft_s reft 10",
        f"vrefb refb_s 0 {REFB}",
        "rrefb refb_s refb 10",
        "vbsup bsup 0 {vdd}",
        "ibias bsup ibias 20u",
        "rbias bsup ibias 1meg",
    ]


def deck(title, header, netlist, core, inputs_lsb, initial=None, save_inner=(), reltol=RELTOL,
         input_lines=None, periods=None):
    """Whole-converter deck for a list of inputs, one per period, or for other input sources."""
    if input_lines is None:
        input_lines = held_input_lines(inputs_lsb)
        periods = len(inputs_lsb)
    stop = (periods + CODE_LATENCY_PERIODS) * PERIOD
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {core}",
        f".option num_threads=1 klu reltol={reltol:g}",
        "",
        *supply_lines(),
        "",
        "* clocks through 50 Ohm, starting in the amplify phase",
        "vck1 ck1_s 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)",
        "rck1 ck1_s ck1 50",
        "vck2 ck2_s 0 pulse({vdd} 0 0 100p 100p 24.9n 50n)",
        "rck2 ck2_s ck2 50",
        "",
        "* input through 50 Ohm",
        *input_lines,
        "rinp inp_s inp 50",
        "rinn inn_s inn 50",
        "",
        "* converter",
        "xcore inp inn reft refb ibias ck1 ck2",
        "+ " + " ".join(f"t{c}" for c in range(1, COARSE_BITS + 1)),
        "+ " + " ".join(f"q{p}" for p in range(FINE_BITS)),
        "+ encclk vdd 0 urbis_core",
        "",
    ]
    lines += encoder_lines()
    if initial:
        lines.append("")
        lines.append("* amplifiers start from the settled start-up run")
        lines += [f".ic v({node})={value}" for node, value in initial.items()]
    saved = [f"v(code{b})" for b in range(CODE_BITS)] + ["v(encclk)", "v(xcore.vcmh)", "v(ibias)"]
    saved += [f"v(xcore.r{a}{s})" for a in range(4) for s in "pn"]
    saved += [f"v({node})" for node in save_inner]
    lines += transient_lines(stop, saved + ["i(vdd)", "i(vreft)", "i(vrefb)"], "wave.txt")
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, folder, name="run"):
    """Run one deck in batch mode; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_text)
    print(f"ngspice {deck_path}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{name}: {cpu:.0f} s of CPU", flush=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed ({result.returncode}): " + "; ".join(bad[:3]))
    return log


def read_table(path):
    """Header names and data rows of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} is empty or garbled")
    return names, data


def read_waves(path):
    """Columns of a wrdata file with vector names, by name."""
    names, data = read_table(path)
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def codes(waves, vdd, count):
    """Output code of every sample, read in the middle of its output period."""
    time = waves["time"]
    reads = [(index + CODE_LATENCY_PERIODS) * PERIOD + 25e-9 for index in range(count)]
    bits = np.column_stack([sample(time, waves[f"v(code{b})"], reads) for b in range(CODE_BITS)])
    return decode_bits(bits, vdd)


def common_mode_errors(waves, period_index):
    """Output common mode of each amplifier against VCMH at the end of auto-zero."""
    time = waves["time"]
    at = period_index * PERIOD + 24.0e-9
    vcmh = float(sample(time, waves["v(xcore.vcmh)"], [at])[0])
    errors = []
    for amp in range(4):
        plus = float(sample(time, waves[f"v(xcore.r{amp}p)"], [at])[0])
        minus = float(sample(time, waves[f"v(xcore.r{amp}n)"], [at])[0])
        errors.append((plus + minus) / 2 - vcmh)
    return errors


def analog_power(waves, vdd, start, stop):
    """Power from VDD, both references and the bias pin, in watts."""
    time = waves["time"]
    supply = -average(time, waves["i(vdd)"], start, stop) * vdd
    top = -average(time, waves["i(vreft)"], start, stop) * REFT
    bottom = -average(time, waves["i(vrefb)"], start, stop) * REFB
    pin_voltage = waves["v(ibias)"]
    pin_current = 20e-6 + (vdd - pin_voltage) / 1e6
    bias_pin = average(time, pin_voltage * pin_current, start, stop)
    return supply + top + bottom + bias_pin


def settle_deck(title, header, netlist, cycles=SETTLE_CYCLES, reltol=RELTOL):
    """Four amplifiers with their comparator top plates, from a supply ramp, clocked by clkgen."""
    stop = SETTLE_RAMP + cycles * PERIOD
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {PROJECT / 'benches' / 'resamp_load_plates.inc'}",
        f".option num_threads=1 klu reltol={reltol:g}",
        "",
        "* supply ramp with every capacitor discharged, bias current with 1 MOhm",
        f"vdd vdd 0 pwl(0 0 {SETTLE_RAMP:.4e} {{vdd}})",
        "vbsup bsup 0 {vdd}",
        "ibias bsup ibias 20u",
        "rbias bsup ibias 1meg",
        "xbias ibias vbn vbc vbp vcmh vdd 0 bias",
        "",
        "* clocks through 50 Ohm into the phase generator",
        f"vck1 ck1_s 0 pulse(0 {{vdd}} {SETTLE_RAMP:.4e} 100p 100p 24.9n 50n)",
        "rck1 ck1_s ck1 50",
        f"vck2 ck2_s 0 pulse({{vdd}} 0 {SETTLE_RAMP:.4e} 100p 100p 24.9n 50n)",
        "rck2 ck2_s ck2 50",
        "xclk ck1 ck2 ph1 ph1e ph2 stc stf encclk vdd 0 clkgen",
        "cwph1 ph1 0 100f",
        "cwph1e ph1e 0 100f",
        "cwph2 ph2 0 100f",
        "",
        "* mid-scale input through 50 Ohm, references gated in by PH2",
        f"vinp inp_s 0 {VCML}",
        "rinp inp_s inp 50",
        f"vinn inn_s 0 {VCML}",
        "rinn inn_s inn 50",
        f"vref ref_s 0 {VCML}",
        "rref ref_s ref 10",
    ]
    for amp in range(4):
        for side in "pn":
            lines.append(f"xg{amp}{side} ref ph2 cs{amp}{side} 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 "
                         "ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1")
    lines += [
        "",
        "* amplifiers into the fine comparator top plates, reset while PH1E is high",
    ]
    for amp in range(4):
        lines.append(f"xamp{amp} inp inn cs{amp}p cs{amp}n r{amp}p r{amp}n vcmh vbn vbc vbp ph1 ph1e vdd 0 resamp")
        lines.append(f"cwr{amp}p r{amp}p 0 50f")
        lines.append(f"cwr{amp}n r{amp}n 0 50f")
    lines += [
        "xrstn rstb ph1e 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1",
        "xrstp rstb ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1",
        "xplates r0p r0n r1p r1n r2p r2n r3p r3n rstb vcmh vdd 0 residue_plates",
    ]
    saved = ["v(vcmh)"] + [f"v(xamp{a}.ctrl)" for a in range(4)]
    saved += [f"v({node}{a}{side})" for node in ("r",) for a in range(4) for side in "pn"]
    saved += [f"v(xamp{a}.x{side})" for a in range(4) for side in "pn"]
    lines += transient_lines(stop, saved, "settle.txt", uic=True)
    return "\n".join(lines) + "\n"


def settled_state(waves, cycles=SETTLE_CYCLES):
    """Start values for the converter's amplifiers, read late in the last amplify phase."""
    at = [SETTLE_RAMP + (cycles - 1) * PERIOD + 48e-9]
    time = waves["time"]
    initial = {}
    for amp in range(4):
        initial[f"xcore.xamp{amp}.ctrl"] = float(sample(time, waves[f"v(xamp{amp}.ctrl)"], at)[0])
        for side in "pn":
            initial[f"xcore.r{amp}{side}"] = float(sample(time, waves[f"v(r{amp}{side})"], at)[0])
            initial[f"xcore.xamp{amp}.x{side}"] = float(sample(time, waves[f"v(xamp{amp}.x{side})"], at)[0])
    vcmh = float(sample(time, waves["v(vcmh)"], at)[0])
    return initial, vcmh


def signoff_setting():
    """Header, netlist, run folder, corner and supply of the signoff run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    return header, netlist, os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"])


def ladder_span_ratio(folder=None):
    """Reference span at the core's pins over REFT - REFB, from an operating point of the ladder."""
    header, netlist, corner, _ = signoff_setting()
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", PROJECT / "build" / "ladder_span"))
    taps = " ".join(f"tap{index}" for index in range(1, 36))
    lines = [
        f"URBIS ladder span at {corner}",
        f".include {header}",
        f".include {netlist}",
        ".option num_threads=1",
        *supply_lines()[1:7],
        f"xlad reft refb {taps} 0 ladder",
        ".control",
        "op",
        "print v(reft)-v(refb)",
        ".endc",
        ".end",
    ]
    log = run_ngspice("\n".join(lines) + "\n", folder, "span")
    for line in log.splitlines():
        if line.strip().startswith("v(reft)-v(refb) ="):
            return float(line.split("=")[1]) / (REFT - REFB)
    raise MeasureError("the ladder's operating point printed no span")


def settled_converter_run(label, first_judged, periods=None, inputs=None, input_lines=None,
                          save_inner=(), reltol=RELTOL, cm_limit=10e-3, folder=None):
    """Settle the amplifiers, run the converter and check its start; return the waves."""
    header, netlist, corner, vdd = signoff_setting()
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", PROJECT / "build" / label))

    # settle the amplifiers at this corner
    run_ngspice(settle_deck(f"URBIS amplifier settling at {corner}", header, netlist), folder, "settle")
    initial, settle_vcmh = settled_state(read_waves(folder / "settle.txt"))
    print(f"settled start: VCMH {settle_vcmh:.4f} V, CTRL "
          + " ".join(f"{initial[f'xcore.xamp{amp}.ctrl']:.4f}" for amp in range(4)) + " V")

    # run the converter
    text = deck(f"URBIS {label} at {corner}", header, netlist, PROJECT / "spice" / "urbis_core.spice",
                inputs or [], initial=initial, save_inner=save_inner, reltol=reltol,
                input_lines=input_lines, periods=periods)
    run_ngspice(text, folder, label)
    waves = read_waves(folder / "wave.txt")

    # check the start before judging
    cm = common_mode_errors(waves, first_judged)
    print("amplifier common mode at the first judged step (mV): "
          + " ".join(f"{1e3 * value:+.2f}" for value in cm))
    if max(abs(value) for value in cm) > cm_limit:
        raise MeasureError("an amplifier common mode is more than 10 mV from VCMH at the first judged step")
    return waves, vdd, cm


def signoff_conversions(label, warmup, judged, cm_limit=10e-3):
    """Run warm-up and judged inputs at the signoff corner; return the judged codes and power."""
    inputs = list(warmup) + list(judged)
    first = len(warmup)
    waves, vdd, cm = settled_converter_run(label, first, inputs=inputs, cm_limit=cm_limit)
    judged_codes = codes(waves, vdd, len(inputs))[first:]
    undecoded = [index for index, code in enumerate(judged_codes) if code is None]
    if undecoded:
        raise MeasureError(f"steps {undecoded} were not decoded")
    power = analog_power(waves, vdd, first * PERIOD, len(inputs) * PERIOD)
    return judged_codes, power, cm


def print_codes(heading, inputs_lsb, judged_codes):
    """Print input, code and error of every judged sample."""
    errors = code_errors(judged_codes, inputs_lsb)
    print(f"{heading:>6}  input_lsb  code  error_lsb")
    for index, (level, code, error) in enumerate(zip(inputs_lsb, judged_codes, errors)):
        print(f"{index:6d}  {level:9.2f}  {code:4d}  {error:+9.0f}")


def bench_main(name, body):
    """Run a converter bench; a failed measurement exits non-zero with its reason."""
    try:
        body()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
