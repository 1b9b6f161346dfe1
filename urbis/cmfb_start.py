"""Amplifier start values for whole-converter runs"""

# Settled CMFB control node (CTRL of each residue amplifier) and VCMH at 48 ns of the
# eleventh period of a converter run at mid-scale, schematic, reltol 1e-3, one run per
# corner. The single amplifier of resamp_start, loaded by plates without latches, settled
# CTRL 13 to 17 mV higher at tt and ff_hot, and from there the converter needed more than
# its warm-up conversions. The converter benches start every amplifier here,
# outputs and inputs at VCMH, because a switched-capacitor CMFB has no DC path and needs
# tens of cycles to recover. They still judge nothing unless every amplifier's common
# mode is within 10 mV of VCMH at the first judged step, so a stale value fails the run.
SETTLED = {
    "tt": {"ctrl": 1.0274, "vcmh": 1.2272},
    "ss_cold": {"ctrl": 0.6933, "vcmh": 1.0994},
    "ss_hot": {"ctrl": 0.8930, "vcmh": 1.1030},
    "ff_cold": {"ctrl": 1.2017, "vcmh": 1.3517},
    "ff_hot": {"ctrl": 1.4048, "vcmh": 1.3563},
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
