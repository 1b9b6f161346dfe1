"""Amplifier start values for whole-converter runs"""

# Settled CMFB control node (CTRL of each residue amplifier) and VCMH at 48 ns of the
# last of 300 cycles of the resamp_start bench, schematic, one run per corner. The
# converter benches start every amplifier there, outputs and inputs at VCMH, because a
# switched-capacitor CMFB has no DC path and needs tens of cycles to recover. They still
# judge nothing unless every amplifier's common mode is within 10 mV of VCMH at the first
# judged step, so a stale value fails the run.
SETTLED = {
    "tt": {"ctrl": 1.0395, "vcmh": 1.2278},
    "ss_cold": {"ctrl": 0.6980, "vcmh": 1.0998},
    "ss_hot": {"ctrl": 0.9051, "vcmh": 1.1042},
    "ff_cold": {"ctrl": 1.2143, "vcmh": 1.3518},
    "ff_hot": {"ctrl": 1.4218, "vcmh": 1.3568},
}

AMPLIFIERS = 4


def initial_conditions(corner):
    """.ic values for every amplifier of the core at one corner."""
    if corner not in SETTLED:
        raise KeyError(f"no settled amplifier state for corner {corner}")
    settled = SETTLED[corner]
    values = {}
    for amp in range(AMPLIFIERS):
        values[f"xcore.xamp{amp}.ctrl"] = settled["ctrl"]
        for node in (f"xcore.r{amp}p", f"xcore.r{amp}n", f"xcore.xamp{amp}.xp", f"xcore.xamp{amp}.xn"):
            values[node] = settled["vcmh"]
    return values
