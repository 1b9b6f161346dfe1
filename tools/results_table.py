"""Results table for the README and datasheet"""

import csv
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# rows in the order of the tables, with their labels and limits
ROWS = [
    ("stair_tt_error", "staircase error at tt (LSB)", "at most 1"),
    ("stair_tt_monotonic", "staircase falling steps at tt", "0"),
    ("stair_error", "staircase error (LSB)", "at most 1"),
    ("stair_monotonic", "staircase falling steps", "0"),
    ("jump_error", "far-code and over-range error (LSB)", "at most 1"),
    ("power", "analog power (mW)", "at most 7.5"),
    ("sine_centre", "continuous sine, largest code-centre error (LSB)", "at most 1"),
    ("sine_instant", "continuous sine, fitted sampling instant after PH1E (ns)", "-1 to 1"),
    ("sine_resolved", "continuous sine, largest residue-resolved input error (LSB)", "at most 0.25"),
    ("sine_correction", "continuous sine, largest correction used (LSB)", "at most 0.8"),
    ("sine_sndr_loss", "continuous sine, SNDR below an ideal quantizer (dB)", "at most 0.5"),
    ("dnl", "DNL, 95th-percentile instance of 200 (LSB)", "at most 0.6"),
    ("sndr", "SNDR at 9.9 MHz, 5th-percentile instance (dB)", "at least 35.5"),
    ("dnl_40msps", "DNL at 40 MS/s, stretch (LSB)", "at most 0.6"),
    ("inl", "INL, 95th-percentile instance, stretch (LSB)", "at most 0.5"),
    ("agree_max", "model against transistors, largest code difference", "at most 1"),
    ("agree_count", "model against transistors, samples one code apart", "at most 6"),
    ("settle_rise", "amplifier settling, rising step (%)", "at most 1"),
    ("settle_fall", "amplifier settling, falling step (%)", "at most 1"),
    ("pm_diff", "phase margin, differential, amplify, least of three modes (deg)", "at least 55"),
    ("pm_cm", "phase margin, common mode, amplify, least of three modes (deg)", "at least 55"),
    ("pm_diff_autozero", "phase margin, differential, auto-zero, least of three modes (deg)", "at least 55"),
    ("pm_cm_autozero", "phase margin, common mode, auto-zero, least of three modes (deg)", "at least 55"),
    ("pm_diff_alike", "phase margin, differential, amplify, four amplifiers alike (deg)", "at least 55"),
    ("pm_diff_neighbours_still", "phase margin, differential, amplify, four amplifiers neighbours still (deg)", "at least 55"),
    ("pm_diff_alternating", "phase margin, differential, amplify, four amplifiers alternating (deg)", "at least 55"),
    ("pm_cm_alike", "phase margin, common mode, amplify, four amplifiers alike (deg)", "at least 55"),
    ("pm_cm_neighbours_still", "phase margin, common mode, amplify, four amplifiers neighbours still (deg)", "at least 55"),
    ("pm_cm_alternating", "phase margin, common mode, amplify, four amplifiers alternating (deg)", "at least 55"),
    ("pm_diff_autozero_alike", "phase margin, differential, auto-zero, four amplifiers alike (deg)", "at least 55"),
    ("pm_diff_autozero_neighbours_still", "phase margin, differential, auto-zero, four amplifiers neighbours still (deg)", "at least 55"),
    ("pm_diff_autozero_alternating", "phase margin, differential, auto-zero, four amplifiers alternating (deg)", "at least 55"),
    ("pm_cm_autozero_alike", "phase margin, common mode, auto-zero, four amplifiers alike (deg)", "at least 55"),
    ("pm_cm_autozero_neighbours_still", "phase margin, common mode, auto-zero, four amplifiers neighbours still (deg)", "at least 55"),
    ("pm_cm_autozero_alternating", "phase margin, common mode, auto-zero, four amplifiers alternating (deg)", "at least 55"),
    ("startup", "amplifier start-up (cycles)", "at most 100"),
    ("vcmh_pm", "VCMH buffer phase margin (deg)", "at least 55"),
    ("fine_offset", "fine comparator offset sigma, 40 samples (mV)", "at most 5"),
    ("fine_offset_100", "fine comparator offset sigma, 100 samples (mV)", "at most 5"),
    ("fine_decision", "fine decision margin before PH1, 0.1 LSB (ns)", "at least 0"),
    ("track_remainder", "amplifier tracking, stored error beyond the delay (LSB)", "at most 0.2"),
    ("track_delay_diff", "amplifier tracking, delay less the coarse comparator's (ns)", "-0.4 to 0.4"),
    ("resamp_offset", "amplifier residual offset sigma, 20 samples (mV)", "at most 0.5"),
    ("resamp_cm", "amplifier settled common mode, mean and 3 sigma of 20 samples (mV)", "-10 to 10"),
    ("coarse_offset", "coarse comparator offset sigma, 40 samples (mV)", "at most 4"),
    ("coarse_kick", "coarse threshold shift at the strobe (LSB)", "at most 0.4"),
    ("coarse_far_jump", "coarse errors after a far sample", "0"),
    ("coarse_half_lsb", "coarse errors 0.5 LSB from a threshold", "0"),
    ("coarse_decision", "coarse decision time (ns)", "at most 1"),
    ("switch_ron", "input and reference gate resistance (Ohm)", "at most 500"),
    ("clk_nonoverlap_min", "PH1 to PH2 non-overlap, shortest (ns)", "at least 0.3"),
    ("clk_nonoverlap_max", "PH1 to PH2 non-overlap, longest (ns)", "at most 1.0"),
    ("fine_strobe_width", "fine strobe width (ns)", "at least 3"),
    ("fine_reset_lead", "fine strobe end to plate release (ns)", "at least 10"),
    ("enc_bench", "encoder bench failures", "0"),
    ("enc_vectors", "encoder bench vectors", "at least 1000"),
    ("enc_reset", "encoder outputs unknown after reset", "0"),
    ("enc_route", "encoder routing violations", "0"),
    ("enc_setup_slow", "encoder setup slack, slow, 5% derate (ns)", "at least 0"),
    ("enc_hold_slow", "encoder hold slack, slow, 5% derate (ns)", "at least 0"),
    ("enc_setup_fast", "encoder setup slack, fast, 5% derate (ns)", "at least 0"),
    ("enc_hold_fast", "encoder hold slack, fast, 5% derate (ns)", "at least 0"),
]


# rows of the converter benches, read from their command logs where a corner gave no value
COMMAND_ROWS = {
    "stair_error": ("adc_stair", "max_code_error_lsb"),
    "stair_monotonic": ("adc_stair", "nonmonotonic_steps"),
    "jump_error": ("adc_jump", "max_code_error_lsb"),
}

# rows whose bench simulates something other than the configuration's netlists
VIEWS = {
    "dnl": "model", "sndr": "model", "dnl_40msps": "model", "inl": "model",
    "agree_max": "model and schematic, amplifier extracted",
    "agree_count": "model and schematic, amplifier extracted",
    "enc_bench": "logic", "enc_vectors": "logic", "enc_reset": "logic", "enc_route": "logic",
    "enc_setup_slow": "logic", "enc_hold_slow": "logic", "enc_setup_fast": "logic",
    "enc_hold_fast": "logic",
}


# rows whose benches instantiate the residue amplifier, which urbis.toml simulates extracted
DRAWN_AMPLIFIER = {
    "stair_tt_error", "stair_tt_monotonic", "stair_error", "stair_monotonic", "jump_error", "power",
    "settle_rise", "settle_fall", "pm_diff", "pm_cm", "pm_diff_autozero", "pm_cm_autozero",
    "pm_diff_alike", "pm_diff_neighbours_still", "pm_diff_alternating", "pm_cm_alike",
    "pm_cm_neighbours_still", "pm_cm_alternating", "pm_diff_autozero_alike",
    "pm_diff_autozero_neighbours_still", "pm_diff_autozero_alternating", "pm_cm_autozero_alike",
    "pm_cm_autozero_neighbours_still", "pm_cm_autozero_alternating",
    "startup", "vcmh_pm", "resamp_offset", "resamp_cm", "switch_ron", "sine_centre", "sine_instant",
    "sine_resolved", "sine_correction", "sine_sndr_loss", "track_remainder", "track_delay_diff",
}


def read_values(paths, schematic=False):
    """Value of every row at every corner and view, from sign-off's values.csv files."""
    table = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        with path.open() as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split(",")[0].strip()
                view = record["netlist"].strip() or "none"
                view = VIEWS.get(record["row"], "extracted" if view == "layout" else view)
                if view == "schematic" and record["row"] in DRAWN_AMPLIFIER:
                    view = "all schematic" if schematic else "schematic, amplifier extracted"
                cells = table.setdefault((record["row"], view), {})
                value = float(record["value"])

                # a 3-sigma row gives its two bounds at a corner
                if corner in cells:
                    earlier = cells[corner]
                    bounds = list(earlier) if isinstance(earlier, tuple) else [earlier]
                    cells[corner] = (min(bounds + [value]), max(bounds + [value]))
                else:
                    cells[corner] = value
    if not table:
        raise SystemExit("no values were read")
    return table


def command_values(spec_folder):
    """Converter rows from their benches' logs; a corner that judged nothing says why."""
    table = {}
    for row, (bench, name) in COMMAND_ROWS.items():
        cells = {}
        for corner in CORNERS:
            log = Path(spec_folder) / bench / corner / "command.log"
            if not log.is_file():
                continue
            text = log.read_text()
            values = [line.split(" = ")[1] for line in text.splitlines() if line.startswith(name + " = ")]
            if values:
                cells[corner] = float(values[-1])
            else:
                common = [line for line in text.splitlines() if "common mode at the first judged step" in line]
                cells[corner] = "not judged (CM " + common[-1].split(":")[1].split()[0] + " mV)" if common else "no value"
        table[(row, "schematic, amplifier extracted")] = cells
    return table


def number(value):
    """Four significant figures, without a trailing exponent."""
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2g}"


def cell(value):
    """A figure, the two bounds of a 3-sigma row, or a note."""
    if isinstance(value, float):
        return number(value)
    if isinstance(value, tuple):
        return f"{number(value[0])} to {number(value[1])}"
    return value


PARAMETERS = ["gain", "settle_pct", "settle_40msps_pct", "resamp_offset_mv", "cap_sigma_pct",
              "fine_offset_mv", "coarse_offset_mv", "ladder_sigma_mv", "fine_noise_mv",
              "sampling_noise_mv"]


def parameter_table(folder):
    """Model parameters at every corner, from the model bench's command logs under a run folder."""
    print("| parameter | " + " | ".join(CORNERS) + " |")
    print("| --- | " + " | ".join("---" for _ in CORNERS) + " |")
    values = {}
    for corner in CORNERS:
        logs = list(Path(folder).glob(f"**/model/{corner}/command.log"))
        if len(logs) != 1:
            raise SystemExit(f"expected one model log at {corner} under {folder}, found {len(logs)}")
        for line in logs[0].read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name in PARAMETERS:
                values[(name, corner)] = float(value)
    for name in PARAMETERS:
        cells = [number(values[(name, corner)]) if (name, corner) in values else "" for corner in CORNERS]
        print(f"| `{name}` | " + " | ".join(cells) + " |")


def main():
    if sys.argv[1:2] == ["--parameters"]:
        parameter_table(sys.argv[2])
        return
    arguments = sys.argv[1:]
    table = {}
    if arguments[:1] == ["--logs"]:
        table.update(command_values(arguments[1]))
        arguments = arguments[2:]

    # a run with --schematic, whose amplifier is the schematic too
    if arguments[:1] == ["--schematic"]:
        table.update(read_values(arguments[1:2], schematic=True))
        arguments = arguments[2:]
    table.update(read_values(arguments))
    print("| row | limit | " + " | ".join(CORNERS) + " | view |")
    print("| --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- |")
    listed = set()
    for row, label, limit in ROWS:
        for (name, view), values in sorted(table.items()):
            if name != row:
                continue
            listed.add((name, view))
            cells = [cell(values[corner]) if corner in values else "" for corner in CORNERS]
            print(f"| {label} | {limit} | " + " | ".join(cells) + f" | {view} |")
    missing = sorted(set(table) - listed)
    if missing:
        print("rows without a label: " + ", ".join(f"{name} ({view})" for name, view in missing),
              file=sys.stderr)


if __name__ == "__main__":
    main()
