"""Calibrated period of this machine"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from urbis.conversion import MeasureError
from urbis.converter import PERIOD, PROJECT, codes, read_waves

HERE = Path(__file__).resolve().parent
FOLDER = PROJECT / "build" / "calibration"
FROZEN = ["calibration.sp", "header.spice", "cells.spice", "urbis_core.spice"]
LIBRARY = PROJECT / "build" / "cosim" / "urbis_enc_cosim.so"
PERIODS = 10
SAMPLES = 8
EXPECTED = [12, 60, 20, 44, 7, 56]


def prepare():
    """Fresh run folder with the frozen deck, the kit and the encoder library."""
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "sky130A").is_dir():
        raise MeasureError(f"no sky130A under PDK_ROOT ({pdk_root!r})")
    if not LIBRARY.is_file():
        raise MeasureError(f"{LIBRARY} is missing; run make cosim first")
    for name in FROZEN:
        shutil.copyfile(HERE / name, FOLDER / name)
    (FOLDER / "pdk").symlink_to(Path(pdk_root).resolve(), target_is_directory=True)
    (FOLDER / LIBRARY.name).symlink_to(LIBRARY)


def supply():
    """VDD that the header sets."""
    found = re.search(r"^\.param vdd=([0-9.]+)\s*$", (FOLDER / "header.spice").read_text(), re.M)
    if not found:
        raise MeasureError("the header sets no vdd")
    return float(found.group(1))


def simulate():
    """Run the deck on one thread; return the CPU time of ngspice in seconds."""
    print(f"calibration: ngspice {FOLDER / 'calibration.sp'}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "calibration.sp"], cwd=FOLDER,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (FOLDER / "calibration.log").write_text(log)
    # ngspice runs on without the encoder when d_cosim cannot load it, so that counts as an error
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower() or "failed to load" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed ({result.returncode}): " + "; ".join(bad[:3]))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def check_codes():
    """The judged samples must give their ideal codes."""
    waves = read_waves(FOLDER / "wave.txt")
    if waves["time"][-1] < PERIODS * PERIOD * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {waves['time'][-1] * 1e9:.1f} ns")
    judged = codes(waves, supply(), SAMPLES)[SAMPLES - len(EXPECTED):]
    print("calibration: codes " + " ".join(str(code) for code in judged), flush=True)
    if judged != EXPECTED:
        raise MeasureError("codes differ from " + " ".join(str(code) for code in EXPECTED))


def main():
    prepare()
    cpu = simulate()
    check_codes()

    # write the period only after every check passed
    period = cpu / PERIODS
    (FOLDER / "period_cpu_s").write_text(f"{period:.3f}\n")
    print(f"calibration: {cpu:.1f} s of CPU for {PERIODS} periods, calibrated period {period:.3f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"calibration: FAILED: {error}")
