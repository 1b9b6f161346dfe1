#!/usr/bin/env python3
"""URBIS model bench"""

import json
import os
import sys
from pathlib import Path

import numpy as np

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from urbis import blocks, model  # noqa: E402
from urbis.conversion import MeasureError  # noqa: E402
from urbis.converter import REFB, REFT, bench_main, run_ngspice  # noqa: E402

# Mismatch samples a block, seeds 1 upwards. Fewer than the sign-off rows take, because
# the model runs at every corner in CI; each count still gives its sigma within about 20%.
FINE_SAMPLES = 16
COARSE_SAMPLES = 12
RESAMP_SAMPLES = 12
LADDER_SAMPLES = 4
CAP_UNITS = 64
SAMPLING_UNITS = 4

# The drawn amplifier, extracted by 'signoff extract' at build time.
EXTRACTED_RESAMP = PROJECT / "build" / "model" / "resamp.spice"


def environment():
    """Corner settings and files that sign-off hands the bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise MeasureError("unset: " + ", ".join(missing))
    folder = Path(os.environ.get("SIGNOFF_DIR", PROJECT / "build" / "model" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "folder": folder,
    }


def amplifier_netlist(netlist_text):
    """Cell netlist with the extracted amplifier in place of its schematic."""
    if not EXTRACTED_RESAMP.is_file():
        raise MeasureError(f"{EXTRACTED_RESAMP} is missing; run make first")
    extracted = EXTRACTED_RESAMP.read_text()
    blocks.subckt_body(extracted, "resamp")
    kept, inside = [], False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "resamp"]:
            inside = True
        if not inside:
            kept.append(line)
        elif words[:1] == [".ends"]:
            inside = False
    if inside or len(kept) == len(netlist_text.splitlines()):
        raise MeasureError("the cell netlist has no complete resamp subcircuit to replace")
    return "\n".join(kept) + "\n* drawn amplifier, extracted\n" + extracted


class Runner:
    """Writes decks into the run folder and collects what they print."""

    def __init__(self, setting):
        self.folder = setting["folder"]
        self.header = setting["header"]
        (self.folder / "cells.spice").write_text(setting["netlist"])
        (self.folder / "cells_drawn.spice").write_text(amplifier_netlist(setting["netlist"]))
        (self.folder / "nominal.spice").write_text(blocks.nominal_header(self.header))

    def header_file(self, seed):
        if seed is None:
            return "nominal.spice"
        name = f"seed{seed}.spice"
        (self.folder / name).write_text(blocks.mismatch_header(self.header, seed))
        return name

    def bench(self, deck, name, seed=None, drawn=False):
        text = blocks.bench_deck((PROJECT / "benches" / deck).read_text(), self.header_file(seed),
                                 "cells_drawn.spice" if drawn else "cells.spice", PROJECT)
        return blocks.printed_figures(run_ngspice(text, self.folder, name))

    def deck(self, text, name, seed=None, drawn=False):
        cells = "cells_drawn.spice" if drawn else "cells.spice"
        full = f"URBIS {name}\n.include {self.header_file(seed)}\n.include {cells}\n" + text
        return blocks.printed_figures(run_ngspice(full, self.folder, name))


def offset_sigma(runner, deck, label, samples, drawn=False):
    """Sigma of a bench's offset_mv over fixed seeds."""
    values = []
    for seed in range(1, samples + 1):
        figures = runner.bench(deck, f"{label}_seed{seed}", seed=seed, drawn=drawn)
        values.append(blocks.figure(figures, "offset_mv", f"{label} seed {seed}"))
    print(f"{label}: " + " ".join(f"{value:+.3f}" for value in values) + " mV")
    return blocks.sigma(values)


def parameters(setting):
    """Every model parameter from block runs at this corner."""
    runner = Runner(setting)
    result = {}

    # amplifier step
    step = runner.bench("resamp_step.sp", "resamp_step", drawn=True)
    result["gain"] = float(np.mean([blocks.figure(step, "gain_rise", "resamp_step"),
                                    blocks.figure(step, "gain_fall", "resamp_step")]))
    result["settle_pct"] = max(blocks.figure(step, "settle_rise_pct", "resamp_step"),
                               blocks.figure(step, "settle_fall_pct", "resamp_step"))
    result["settle_40msps_pct"] = max(blocks.figure(step, "settle_40msps_rise_pct", "resamp_step"),
                                      blocks.figure(step, "settle_40msps_fall_pct", "resamp_step"))

    # offsets from mismatch samples
    result["resamp_offset_mv"] = offset_sigma(runner, "resamp_offset.sp", "resamp_offset",
                                              RESAMP_SAMPLES, drawn=True)
    result["fine_offset_mv"] = offset_sigma(runner, "fine_offset.sp", "fine_offset", FINE_SAMPLES)
    result["coarse_offset_mv"] = offset_sigma(runner, "cmp_coarse_offset.sp", "coarse_offset",
                                              COARSE_SAMPLES)

    # unit capacitor of the drawn amplifier
    width, length = blocks.unit_capacitor(EXTRACTED_RESAMP.read_text(), "resamp")
    units = blocks.capacitor_values(
        runner.deck(blocks.capacitor_deck(width, length, CAP_UNITS), "cap_unit", seed=1), CAP_UNITS)
    result["cap_sigma_pct"] = 100.0 * float(np.std(units, ddof=1) / np.mean(units))
    print(f"cap_unit: {width:g} x {length:g} um, mean {1e15 * np.mean(units):.2f} fF")

    # ladder levels
    errors = []
    for seed in range(1, LADDER_SAMPLES + 1):
        figures = runner.deck(blocks.ladder_deck(REFT, REFB), f"ladder_seed{seed}", seed=seed)
        errors.extend(blocks.ladder_level_errors_mv(figures, REFT, REFB))
    result["ladder_sigma_mv"] = blocks.sigma(errors)

    # noise estimates
    result["fine_noise_mv"] = comparator_noise(runner)
    result["sampling_noise_mv"] = blocks.sampling_noise_mv(float(np.mean(units)), SAMPLING_UNITS,
                                                           setting["temp"])
    return result


def comparator_noise(runner):
    """Fine comparator noise at the level of highest preamplifier gain, from .noise."""
    runner.bench("fine_noise.sp", "fine_noise")
    records = sorted(runner.folder.glob("fine_noise_0.*"))
    if not records:
        raise MeasureError("the noise run wrote no record")
    tables = [blocks.read_table(path) for path in records]
    best = max(range(len(tables)), key=lambda index: float(np.max(np.abs(tables[index]["gain"]))))
    table = tables[best]
    noise, low, high = blocks.band_noise_mv(table["frequency"], table["density"], table["gain"])
    print(f"fine_noise: strobe at {records[best].name.split('_')[-1]} of VDD, "
          f"band {low / 1e6:.0f} to {high / 1e6:.0f} MHz, {noise:.3f} mV rms (an estimate from .noise)")
    return noise


def main():
    setting = environment()
    print(f"model at {setting['corner']}: block runs", flush=True)
    values = parameters(setting)
    (setting["folder"] / "parameters.json").write_text(json.dumps(values, indent=2) + "\n")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("fine_noise_mv and sampling_noise_mv are estimates: .noise for the comparator, kT/C for sampling")

    print("model: Monte Carlo of 200 instances", flush=True)
    for name, value in model.figures(model.Parameters(**values)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench_main("model", main)
