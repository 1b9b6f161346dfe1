"""URBIS error-and-noise model"""

import json
import sys
import time
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

CODES = 64
COARSE_BITS = 7
FINE_BITS = 16
AMPLIFIERS = 4
SEGMENT_LSB = 4
FINE_WINDOW = 12

# one LSB is 1/64 of the full scale, which is 16/9 of the 0.56 V between the references
LSB_MV = 1000.0 * 16.0 / 9.0 * 0.56 / 64
LEVELS = 18
LOWEST_LEVEL = -1
UNITS = 4
SIDES = 2

SEED = 1
INSTANCES = 200
HITS_PER_CODE = 100
RAMP_MARGIN_LSB = 0.5
SINE_CYCLES = 2027
SINE_SAMPLES = 4096
SAMPLE_RATE = 20e6
SINE_DBFS = -0.5
DNL_PERCENT = 95
SNDR_PERCENT = 5

# Keep each block of conversions near this many fine decisions, about 30 MB a temporary.
CHUNK_DECISIONS = 4_000_000


class ModelError(ValueError):
    """A parameter set or a record that the model cannot use."""


def level_lsb(m):
    """Residue reference level m, in LSB from the bottom of the range."""
    return SEGMENT_LSB * m + 2


def coarse_thresholds_lsb():
    """Coarse thresholds T1 to T7."""
    return 8.0 * np.arange(1, COARSE_BITS + 1)


def levels_in_use(coarse_code):
    """Level of each amplifier for coarse code c: levels 2c-1 to 2c+2, amplifier m mod 4."""
    levels = np.empty(AMPLIFIERS, dtype=int)
    for m in range(2 * coarse_code - 1, 2 * coarse_code + 3):
        levels[m % AMPLIFIERS] = m
    return levels


def ideal_thermometers(x_lsb):
    """Coarse bits T1..T7 and fine bits Q0..Q15 of an ideal converter for input x (LSB)."""
    coarse = (x_lsb > coarse_thresholds_lsb()).astype(int)
    levels = levels_in_use(int(coarse.sum()))
    fine = np.empty(FINE_BITS, dtype=int)
    for position in range(FINE_BITS):
        amplifier, step = divmod(position, SEGMENT_LSB)
        below = level_lsb(levels[amplifier])
        above = level_lsb(levels[(amplifier + 1) % AMPLIFIERS])
        # interpolated residue, (4-j)/4 of one amplifier and j/4 of the next
        residue = ((SEGMENT_LSB - step) * (x_lsb - below) + step * (x_lsb - above)) / SEGMENT_LSB
        fine[position] = int(residue > 0)
    return coarse, fine


def decode(coarse, fine):
    """Output code from the coarse and fine thermometers, as the encoder forms it."""
    coarse = np.asarray(coarse, dtype=int)
    fine = np.asarray(fine, dtype=int)
    if coarse.shape != (COARSE_BITS,) or fine.shape != (FINE_BITS,):
        raise ValueError("decode takes 7 coarse and 16 fine bits")
    coarse_code = int(coarse.sum())

    # rotate the lowest amplifier in use to the front and count outside the wrap
    lowest = (2 * coarse_code - 1) % AMPLIFIERS
    rotated = np.roll(fine, -SEGMENT_LSB * lowest)
    fine_count = int(rotated[:FINE_WINDOW].sum())

    return int(np.clip(8 * coarse_code - 3 + fine_count, 0, CODES - 1))


def decode_many(coarse, fine):
    """Codes of many conversions, bits on the last axis, as decode forms each one."""
    coarse_code = np.asarray(coarse).sum(axis=-1)
    lowest = (2 * coarse_code - 1) % AMPLIFIERS
    window = (SEGMENT_LSB * lowest[..., None] + np.arange(FINE_WINDOW)) % FINE_BITS
    fine_count = np.take_along_axis(np.asarray(fine), window, axis=-1).sum(axis=-1)
    return np.clip(8 * coarse_code - 3 + fine_count, 0, CODES - 1)


# Parameters

def _parameter(label):
    return field(metadata={"label": label})


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, named and scaled as the block benches print them."""

    gain: float = _parameter("gain of the nominal residue amplifier, measured (V/V)")
    settle_pct: float = _parameter("settling error after the 20 ns window (%)")
    settle_40msps_pct: float = _parameter("settling error after the 7.5 ns window at 40 MS/s (%)")
    resamp_offset_mv: float = _parameter("amplifier residual offset sigma, input-referred (mV)")
    cap_sigma_pct: float = _parameter("relative sigma of one drawn unit capacitor (%)")
    fine_offset_mv: float = _parameter("fine comparator offset sigma at the network input (mV)")
    coarse_offset_mv: float = _parameter("coarse comparator offset sigma at the converter input (mV)")
    ladder_sigma_mv: float = _parameter("sigma of a ladder level at the converter input (mV)")
    fine_noise_mv: float = _parameter("fine comparator rms noise at the network input, from .noise (mV)")
    sampling_noise_mv: float = _parameter("sampling and amplifier rms noise at the converter input (mV)")

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"parameter {item.name} must be a number, not {value!r}")
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"parameter {item.name} must be finite and not negative, not {value}")
        if self.gain <= 0:
            raise ModelError(f"parameter gain must be positive, not {self.gain}")
        for name in ("settle_pct", "settle_40msps_pct"):
            if getattr(self, name) >= 100:
                raise ModelError(f"parameter {name} must be below 100 %, not {getattr(self, name)}")

    @classmethod
    def from_dict(cls, values, source="parameter set"):
        """Parameters from a mapping that holds every field and nothing else."""
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = sorted(set(values) - set(names))
        if missing:
            raise ModelError(f"{source}: missing parameter(s) {', '.join(missing)}")
        if unknown:
            raise ModelError(f"{source}: unknown parameter(s) {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})

    @staticmethod
    def labels():
        """Label of every field, in field order."""
        return {item.name: item.metadata["label"] for item in fields(Parameters)}


def load_parameters(path):
    """Parameters from a JSON object of field names and values."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: parameter file not found") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: parameter file must hold one JSON object")
    return Parameters.from_dict(values, source=str(path))


def write_parameters(parameters, path):
    """Parameter file that load_parameters reads back."""
    Path(path).write_text(json.dumps(asdict(parameters), indent=2) + "\n")


# Mismatch of one instance per row

@dataclass
class Instances:
    """Offsets (mV), level errors (mV) and unit capacitors (relative) of many converters."""

    coarse_offset_mv: np.ndarray      # instance, comparator T1..T7
    level_error_mv: np.ndarray        # instance, level m = -1..16
    amplifier_offset_mv: np.ndarray   # instance, amplifier
    sampling_units: np.ndarray        # instance, amplifier, side, unit
    feedback_units: np.ndarray        # instance, amplifier, side
    fine_units: np.ndarray            # instance, position, side, unit
    fine_offset_mv: np.ndarray        # instance, position

    @property
    def count(self):
        return self.coarse_offset_mv.shape[0]

    def select(self, rows):
        """The instances of the given rows."""
        return Instances(**{item.name: getattr(self, item.name)[rows] for item in fields(self)})


def nominal_instances(count=1):
    """Instances without mismatch."""
    return Instances(
        coarse_offset_mv=np.zeros((count, COARSE_BITS)),
        level_error_mv=np.zeros((count, LEVELS)),
        amplifier_offset_mv=np.zeros((count, AMPLIFIERS)),
        sampling_units=np.ones((count, AMPLIFIERS, SIDES, UNITS)),
        feedback_units=np.ones((count, AMPLIFIERS, SIDES)),
        fine_units=np.ones((count, FINE_BITS, SIDES, UNITS)),
        fine_offset_mv=np.zeros((count, FINE_BITS)),
    )


def draw_instances(parameters, count, rng):
    """Instances whose mismatch is drawn from the sigmas of the parameters."""
    unit_sigma = parameters.cap_sigma_pct / 100
    return Instances(
        coarse_offset_mv=parameters.coarse_offset_mv * rng.standard_normal((count, COARSE_BITS)),
        level_error_mv=parameters.ladder_sigma_mv * rng.standard_normal((count, LEVELS)),
        amplifier_offset_mv=parameters.resamp_offset_mv * rng.standard_normal((count, AMPLIFIERS)),
        sampling_units=1 + unit_sigma * rng.standard_normal((count, AMPLIFIERS, SIDES, UNITS)),
        feedback_units=1 + unit_sigma * rng.standard_normal((count, AMPLIFIERS, SIDES)),
        fine_units=1 + unit_sigma * rng.standard_normal((count, FINE_BITS, SIDES, UNITS)),
        fine_offset_mv=parameters.fine_offset_mv * rng.standard_normal((count, FINE_BITS)),
    )


# Converter equations

def amplifier_gains(parameters, instances, settle_pct):
    """G_a (1 - s) of every amplifier, the differential gain being the mean of both sides."""
    ratio = instances.sampling_units.sum(axis=-1) / (UNITS * instances.feedback_units)
    return parameters.gain * ratio.mean(axis=-1) * (1 - settle_pct / 100)


def interpolation_weights(instances):
    """Share of residue k (first) and residue k+1 (second) at every position p = 4k + j."""
    step = np.arange(FINE_BITS) % SEGMENT_LSB
    on_lower = np.arange(UNITS)[None, :] < (UNITS - step)[:, None]
    units = instances.fine_units
    lower_share = (units * on_lower[None, :, None, :]).sum(axis=-1) / units.sum(axis=-1)
    lower_share = lower_share.mean(axis=-1)
    return lower_share, 1 - lower_share


def _draw(rng, sigma, shape):
    if rng is None or sigma == 0:
        return 0.0
    return sigma * rng.standard_normal(shape)


def thermometers(parameters, instances, x_lsb, settle_pct, rng=None):
    """Coarse and fine bits of every instance (rows) at inputs x (LSB), noisy if rng is given."""
    x = np.broadcast_to(np.asarray(x_lsb, dtype=float), (instances.count, np.size(x_lsb)))
    count, samples = x.shape
    rows = np.arange(count)[:, None, None]

    # coarse flash
    # The coarse comparators sample on capacitors of their own and no bench gives their noise,
    # so they take the sampling noise. The 2 LSB of redundancy hides it anyway.
    coarse_noise = _draw(rng, parameters.sampling_noise_mv / LSB_MV, (count, samples, COARSE_BITS))
    thresholds = coarse_thresholds_lsb() + instances.coarse_offset_mv / LSB_MV
    coarse = x[..., None] + coarse_noise > thresholds[:, None, :]
    coarse_code = coarse.sum(axis=-1)

    # levels in use, level m on amplifier m mod 4
    first = 2 * coarse_code - 1
    m = first[..., None] + (np.arange(AMPLIFIERS) - first[..., None]) % AMPLIFIERS
    levels = level_lsb(m) + instances.level_error_mv[rows, m - LOWEST_LEVEL] / LSB_MV

    # residues, each amplifier with its own sampling noise
    sampling_noise = _draw(rng, parameters.sampling_noise_mv / LSB_MV, (count, samples, AMPLIFIERS))
    offsets = instances.amplifier_offset_mv[:, None, :] / LSB_MV
    gains = amplifier_gains(parameters, instances, settle_pct)[:, None, :]
    residues = gains * (x[..., None] + sampling_noise - levels + offsets)

    # interpolated residues on the circle
    amplifier = np.arange(FINE_BITS) // SEGMENT_LSB
    lower_share, upper_share = interpolation_weights(instances)
    top = (lower_share[:, None, :] * residues[..., amplifier]
           + upper_share[:, None, :] * residues[..., (amplifier + 1) % AMPLIFIERS])

    # fine decisions
    fine_noise = _draw(rng, parameters.fine_noise_mv / LSB_MV, (count, samples, FINE_BITS))
    fine = top + instances.fine_offset_mv[:, None, :] / LSB_MV + fine_noise > 0
    return coarse, fine


def convert(parameters, instances, x_lsb, settle_pct, rng=None):
    """Codes of every instance (rows) at inputs x (LSB), in blocks of instances."""
    samples = np.size(x_lsb)
    block = max(1, CHUNK_DECISIONS // (samples * FINE_BITS))
    codes = np.empty((instances.count, samples), dtype=np.int16)
    for start in range(0, instances.count, block):
        rows = slice(start, min(start + block, instances.count))
        coarse, fine = thermometers(parameters, instances.select(rows), x_lsb, settle_pct, rng)
        codes[rows] = decode_many(coarse, fine)
    return codes


def staircase(parameters, x_lsb):
    """Codes of the nominal converter, with the gain and settling of the parameters, no noise."""
    return convert(parameters, nominal_instances(), x_lsb, parameters.settle_pct)[0]


# Code density

def ramp_inputs(hits_per_code=HITS_PER_CODE, margin_lsb=RAMP_MARGIN_LSB):
    """Ramp from just below the range to just above it, sampled mid-step."""
    count = int(round((CODES + 2 * margin_lsb) * hits_per_code))
    return -margin_lsb + (np.arange(count) + 0.5) / hits_per_code


def check_ramp(inputs, codes):
    """Refuse a ramp record that code density cannot use."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.size < 2:
        raise ModelError("ramp inputs must be one record of two samples or more")
    if codes.shape[-1] != inputs.size:
        raise ModelError(f"ramp has {inputs.size} inputs but {codes.shape[-1]} codes")
    if not np.all(np.isfinite(inputs)):
        raise ModelError("ramp inputs hold a value that is not finite")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise ModelError(f"ramp codes must be integers from 0 to {CODES - 1}")

    steps = np.diff(inputs)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ModelError(f"ramp is not monotonic: sample {index} at {inputs[index]:.4f} LSB "
                         f"does not rise above {inputs[index - 1]:.4f} LSB")
    step = float(np.median(steps))
    if np.any(steps > 1.5 * step):
        index = int(np.argmax(steps > 1.5 * step))
        raise ModelError(f"ramp has a gap from {inputs[index]:.4f} to {inputs[index + 1]:.4f} LSB "
                         f"against a step of {step:.5f} LSB")
    if np.any(steps < step / 1.5):
        index = int(np.argmax(steps < step / 1.5))
        raise ModelError(f"ramp step is uneven at {inputs[index]:.4f} LSB "
                         f"({steps[index]:.5f} against {step:.5f} LSB)")
    if inputs[0] > 0 or inputs[-1] < CODES:
        raise ModelError(f"ramp runs from {inputs[0]:.3f} to {inputs[-1]:.3f} LSB and does not "
                         f"cover the range from 0 to {CODES} LSB")
    hits = 1 / step
    if hits < HITS_PER_CODE * (1 - 1e-6):
        raise ModelError(f"ramp is too short: {hits:.1f} hits per code, "
                         f"{HITS_PER_CODE} are needed")


def code_density(inputs, codes):
    """DNL and INL (LSB) of codes 1..62 from a ramp; codes may hold one record per row.

    INL is the end-point fit through the transitions into codes 1 and 63: entry k is the
    cumulative DNL of codes 1..k, the error of the upper transition of code k.
    """
    check_ramp(inputs, codes)
    codes = np.asarray(codes, dtype=np.int64)
    records = codes.reshape(-1, codes.shape[-1])
    offsets = CODES * np.arange(records.shape[0])[:, None]
    hits = np.bincount((records + offsets).ravel(), minlength=CODES * records.shape[0])
    hits = hits.reshape(records.shape[0], CODES)[:, 1:CODES - 1].astype(float)
    mean = hits.mean(axis=-1, keepdims=True)
    if np.any(mean == 0):
        raise ModelError("no ramp sample fell in codes 1 to 62")
    dnl = hits / mean - 1
    inl = np.cumsum(dnl, axis=-1)
    shape = codes.shape[:-1] + (CODES - 2,)
    return dnl.reshape(shape), inl.reshape(shape)


def worst(values):
    """Largest magnitude along the last axis."""
    return np.max(np.abs(values), axis=-1)


def percentile_instance(values, percent):
    """Row of the instance at the given percentile (nearest rank, counted from the low side)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError("percentile needs one value per instance")
    if not 0 < percent <= 100:
        raise ModelError(f"percentile must lie in (0, 100], not {percent}")
    rank = int(np.ceil(percent / 100 * values.size)) - 1
    return int(np.argsort(values, kind="stable")[rank])


# SNDR

def sine_inputs(dbfs=SINE_DBFS, cycles=SINE_CYCLES, samples=SINE_SAMPLES):
    """Coherent sine around mid-scale (LSB)."""
    amplitude = CODES / 2 * 10 ** (dbfs / 20)
    # Offset the phase by half a sample step so no sample lands exactly on the mid-scale
    # transition, where the converter and floor() would round a tie differently.
    phase = 2 * np.pi * (cycles * np.arange(samples) + 0.5) / samples
    return CODES / 2 + amplitude * np.sin(phase)


def spectrum_power(codes):
    """One-sided power of every bin from DC to Nyquist, unwindowed, last axis in time."""
    codes = np.asarray(codes, dtype=float)
    samples = codes.shape[-1]
    power = np.abs(np.fft.rfft(codes, axis=-1)) ** 2 / samples ** 2
    power[..., 1:(samples + 1) // 2] *= 2
    return power


def sndr_db(codes, signal_bin=SINE_CYCLES):
    """Signal bin against every other bin but DC (dB), last axis in time."""
    codes = np.asarray(codes, dtype=float)
    if codes.shape[-1] < 2 * signal_bin + 1:
        raise ModelError(f"a record of {codes.shape[-1]} samples has no bin {signal_bin}")
    power = spectrum_power(codes)
    signal = power[..., signal_bin]
    others = np.ones(power.shape[-1], dtype=bool)
    others[[0, signal_bin]] = False
    noise = power[..., others].sum(axis=-1)
    if np.any(noise <= 0):
        raise ModelError("record has no noise or distortion, so its SNDR is unbounded")
    return 10 * np.log10(signal / noise)


def spectrum_dbfs(codes):
    """Bin power against a full-scale sine (dBFS)."""
    full_scale = (CODES / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(spectrum_power(codes), 1e-30) / full_scale)


# Monte Carlo

@dataclass
class MonteCarlo:
    """Per-instance code density and sine records of one run."""

    dnl: np.ndarray
    inl: np.ndarray
    dnl_40msps: np.ndarray
    sine_codes: np.ndarray
    sndr_db: np.ndarray

    def figures(self):
        """The four figures of the run."""
        worst_dnl = worst(self.dnl)
        worst_inl = worst(self.inl)
        worst_40msps = worst(self.dnl_40msps)
        return {
            "dnl_p95_lsb": float(worst_dnl[percentile_instance(worst_dnl, DNL_PERCENT)]),
            "inl_p95_lsb": float(worst_inl[percentile_instance(worst_inl, DNL_PERCENT)]),
            "dnl_p95_40msps_lsb": float(worst_40msps[percentile_instance(worst_40msps, DNL_PERCENT)]),
            "sndr_p5_db": float(self.sndr_db[percentile_instance(self.sndr_db, SNDR_PERCENT)]),
        }


def monte_carlo(parameters, count=INSTANCES, seed=SEED, report=None):
    """Run every instance through the ramp at both rates and through the sine."""
    report = report or (lambda text: None)
    rng = np.random.default_rng(seed)

    # draw instances
    report(f"drawing {count} instances, seed {seed}")
    instances = draw_instances(parameters, count, rng)

    # ramp at 20 and 40 MS/s
    ramp = ramp_inputs()
    report(f"ramp of {ramp.size} samples at 20 MS/s, settling error {parameters.settle_pct} %")
    dnl, inl = code_density(ramp, convert(parameters, instances, ramp, parameters.settle_pct, rng))
    report(f"ramp of {ramp.size} samples at 40 MS/s, settling error {parameters.settle_40msps_pct} %")
    codes_40msps = convert(parameters, instances, ramp, parameters.settle_40msps_pct, rng)
    dnl_40msps, _ = code_density(ramp, codes_40msps)

    # sine
    frequency = SINE_CYCLES / SINE_SAMPLES * SAMPLE_RATE
    report(f"sine of {SINE_SAMPLES} samples at {frequency / 1e6:.4f} MHz, {SINE_DBFS} dBFS")
    sine_codes = convert(parameters, instances, sine_inputs(), parameters.settle_pct, rng)

    return MonteCarlo(dnl=dnl, inl=inl, dnl_40msps=dnl_40msps, sine_codes=sine_codes,
                      sndr_db=sndr_db(sine_codes))


def figures(parameters, count=INSTANCES, seed=SEED, report=None):
    """dnl_p95_lsb, inl_p95_lsb, dnl_p95_40msps_lsb and sndr_p5_db of a parameter set."""
    return monte_carlo(parameters, count, seed, report).figures()


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m urbis.model PARAMS.json", file=sys.stderr)
        return 2
    try:
        parameters = load_parameters(arguments[0])
    except ModelError as error:
        print(error, file=sys.stderr)
        return 1

    # list the parameters
    print(f"parameters from {arguments[0]}")
    for name, label in Parameters.labels().items():
        print(f"  {name:20s} {getattr(parameters, name):<10g} {label}")

    # run and print the figures
    started = time.process_time()
    result = figures(parameters, report=lambda text: print(text, flush=True))
    print(f"Monte Carlo took {time.process_time() - started:.1f} s of CPU")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
