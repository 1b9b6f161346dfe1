"""Calibration deck writer"""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from urbis.conversion import MeasureError
from urbis.converter import PROJECT, deck, read_waves, settled_state

HERE = Path(__file__).resolve().parent
DECK = HERE / "calibration.sp"
FROZEN = [DECK, HERE / "header.spice", HERE / "cells.spice", HERE / "urbis_core.spice"]
LIBRARY = "./urbis_enc_cosim.so"
WARMUP = [31.5, 31.5]
JUDGED = [12.5, 60.5, 20.5, 44.5, 7.5, 56.5]


def header_text(run):
    """Kit header of the run with the PDK reached through a link named pdk."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    text = (run / "header.spice").read_text()
    if pdk_root.rstrip("/") + "/" not in text:
        raise MeasureError(f"the header includes nothing under {pdk_root}")
    text = text.replace(pdk_root.rstrip("/") + "/", "pdk/")
    if "tt" not in text.splitlines()[0]:
        raise MeasureError("the header is not that of the tt corner")
    return text


def cells_text(run):
    """Cell netlist of the run, which must be schematic throughout."""
    text = (run / "cells.spice").read_text()
    if "magic" in text.lower():
        raise MeasureError("the cell netlist holds an extraction; run signoff sim with --schematic")
    return text


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_deck.py RUN_FOLDER (the tt folder of a schematic adc_jump run)")
    run = Path(sys.argv[1]).resolve()

    # never overwrite the frozen deck
    present = [path.name for path in FROZEN if path.exists()]
    if present:
        sys.exit(f"make_deck.py: {', '.join(present)} already exist; the calibration deck is frozen")

    # take the start values from the run's settling run
    initial, vcmh = settled_state(read_waves(run / "settle.txt"))
    print(f"settled start from {run / 'settle.txt'}: VCMH {vcmh:.4f} V")

    # write the deck with the encoder library taken from the run folder
    text = deck("URBIS calibration deck at tt", "header.spice", "cells.spice", "urbis_core.spice",
                WARMUP + JUDGED, initial=initial)
    library = str(PROJECT / "build" / "cosim" / "urbis_enc_cosim.so")
    if text.count(library) != 1:
        raise MeasureError("the deck names the encoder library other than once")
    text = text.replace(library, LIBRARY)
    header = header_text(run)
    cells = cells_text(run)
    if any(str(PROJECT) in part or os.environ["PDK_ROOT"] in part for part in (text, header, cells)):
        raise MeasureError("an absolute path of this machine is left in the deck")

    # copy the header, the cells and the core beside the deck
    (HERE / "header.spice").write_text(header)
    (HERE / "cells.spice").write_text(cells)
    shutil.copyfile(PROJECT / "spice" / "urbis_core.spice", HERE / "urbis_core.spice")
    DECK.write_text(text)
    print(f"wrote {DECK} and its netlists")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"make_deck.py: {error}")
