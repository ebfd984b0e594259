# ============================================================================
# receiver.py     Envelope-domain model of the wake-up receiver
# ============================================================================

import dataclasses
import math

import numpy as np

# ============================================================================
# Constants
# ============================================================================
SOURCE_OHM     = 50.0
CLOCK_HZ       = 1.6e6
BIT_RATE       = 200e3
STEPS_A_CYCLE  = 20
LEAD_CYCLES    = 32            # silence ahead of every record, about 20 filter time constants
PATTERN        = (1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0)

MID_CODE       = 128
TOP_CODE       = 255
MARGIN_CODES   = 4
TARGET_V       = 4e-3
SEARCHES       = 4
CYCLES_A_BIT   = 3
OUTLIER_CODES  = 4

CYCLES_A_SYMBOL = round(CLOCK_HZ / BIT_RATE)
STEP_S          = 1 / (CLOCK_HZ * STEPS_A_CYCLE)


class ModelError(Exception):
    """Parameters or results that the model cannot use."""


# ============================================================================
# Block parameters
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Blocks:
    """One corner's block figures, all in volts, hertz and V/V."""

    balun_gain:         float      # rf_p - rf_n peak over the source's open-circuit peak
    detector_gain:      float      # det_p - det_n rise over the square of rf_p - rf_n peak, 1/V
    filter_gain:        float
    first_pole_hz:      float
    second_pole_hz:     float
    filter_noise_v:     float      # rms at the comparator input, 1 kHz to 10 MHz
    comparator_noise_v: float      # rms a decision, referred to the comparator input
    idle_v:             float      # out_p - out_n in silence
    mid_threshold_v:    float      # ref_p - ref_n at code 128, trim low
    step_v:             float
    half_step_v:        float      # fall of the threshold while trim is high

    def __post_init__(self):
        for name in ("balun_gain", "filter_gain", "first_pole_hz", "second_pole_hz", "step_v"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} of {getattr(self, name)!r} is not positive")
        for name in ("filter_noise_v", "comparator_noise_v"):
            if not getattr(self, name) >= 0:
                raise ModelError(f"{name} of {getattr(self, name)!r} is negative")
        for field in dataclasses.fields(self):
            if not math.isfinite(getattr(self, field.name)):
                raise ModelError(f"{field.name} is not a finite number")


# ============================================================================
# Signal path
# ============================================================================

def source_emf(power_dbm):
    """Peak open-circuit voltage of a 50 ohm source that offers power_dbm."""
    return 2 * math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def detector_input(blocks, power_dbm):
    return blocks.balun_gain * source_emf(power_dbm)


def detector_output(blocks, power_dbm):
    """Square law: the rise at det_p - det_n under a carrier."""
    return blocks.detector_gain * detector_input(blocks, power_dbm) ** 2


def conversion_gain(rise_v, balun_gain, power_dbm):
    """Detector gain from a transistor rise at one level, in 1/V."""
    drive = balun_gain * source_emf(power_dbm)
    return rise_v / drive ** 2


def threshold(blocks, code, trim=False):
    """ref_p - ref_n for a code; trim raises ref_n by half a step."""
    return blocks.mid_threshold_v + (code - MID_CODE) * blocks.step_v - (blocks.half_step_v if trim else 0.0)


# ============================================================================
# Filter
# ============================================================================
# Two real poles. The first is stepped exactly for a drive held over one time
# step, and the second for a drive that moves linearly over it, since the
# first one's output does. White drive with unit variance reaches the output
# with the sum of the squared impulse response, which scales the drive so
# that the output noise has the .noise run's rms.

def decays(blocks):
    return [math.exp(-2 * math.pi * pole * STEP_S) for pole in (blocks.first_pole_hz, blocks.second_pole_hz)]


def two_poles(drive, first, second):
    """drive is (records, steps); returns the output at each step."""
    slope = 1 + (1 - second) / math.log(second)
    stage_one = np.zeros(drive.shape[0])
    stage_two = np.zeros(drive.shape[0])
    output = np.empty_like(drive)
    for step in range(drive.shape[1]):
        previous = stage_one
        stage_one = first * stage_one + (1 - first) * drive[:, step]
        stage_two = second * stage_two + (1 - second) * previous + slope * (stage_one - previous)
        output[:, step] = stage_two
    return output


def white_variance(first, second):
    """Output variance of the two poles for a white drive of unit variance."""
    length = math.ceil(40 / (1 - max(first, second)))
    impulse = np.zeros((1, length))
    impulse[0, 0] = 1.0
    return float(np.sum(two_poles(impulse, first, second) ** 2))


def filter_output(blocks, detector_v, records, random):
    """out_p - out_n for a detector waveform of one value a step, with the
    filter's own noise, over a record of silence that lets the noise settle."""
    first, second = decays(blocks)
    lead = LEAD_CYCLES * STEPS_A_CYCLE
    detector_v = np.concatenate([np.zeros(lead), np.asarray(detector_v, dtype=float)])
    scale = blocks.filter_noise_v / math.sqrt(white_variance(first, second))
    drive = blocks.filter_gain * detector_v[None, :] + scale * random.standard_normal((records, detector_v.size))
    return blocks.idle_v + two_poles(drive, first, second)[:, lead:]


# ============================================================================
# Comparator
# ============================================================================

def decide(level_v, threshold_v, blocks, random):
    """1 where the level, with a fresh draw of the comparator's noise, lies above the threshold."""
    level_v = np.asarray(level_v, dtype=float)
    return level_v + blocks.comparator_noise_v * random.standard_normal(level_v.shape) > threshold_v


# ============================================================================
# Sequencer trim
# ============================================================================

def search(compare):
    """One 8-bit successive approximation. compare(code) is 1 while the
    idle level lies above the code's threshold, and keeps the trial bit."""
    code = MID_CODE
    for bit in range(7, -1, -1):
        if not compare(code):
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def sequencer_trim(compare):
    """Four searches, each one more than four codes from their median
    repeated once, the sum rounded to a code, then the margin added."""
    results = [search(compare) for _ in range(SEARCHES)]
    centre = median(results)
    results = [search(compare) if abs(result - centre) > OUTLIER_CODES else result for result in results]
    code = (sum(results) + SEARCHES // 2) // SEARCHES
    return min(code + MARGIN_CODES, TOP_CODE)


def tied_levels(blocks, trims, random, decisions=2 * SEARCHES * 8):
    """Filter output in silence at each decision of a trim, three clock
    cycles apart, one row a trim."""
    spacing = CYCLES_A_BIT * STEPS_A_CYCLE
    records = filter_output(blocks, np.zeros(decisions * spacing), trims, random)
    return records[:, spacing - 1::spacing]


class TiedComparator:
    """Decisions of one trim with the tie on, on its own row of levels."""

    def __init__(self, blocks, levels, random):
        self.blocks, self.levels, self.random = blocks, levels, random
        self.taken = 0

    def __call__(self, code):
        if self.taken >= len(self.levels):
            raise ModelError("the trim took more decisions than its record holds")
        level = self.levels[self.taken]
        self.taken += 1
        return bool(decide(level, threshold(self.blocks, code, trim=True), self.blocks, self.random))


def trims(blocks, count, random):
    """Latched codes of count trims in silence, each with its own noise."""
    return [sequencer_trim(TiedComparator(blocks, row, random)) for row in tied_levels(blocks, count, random)]


def threshold_error(blocks, code):
    """Trimmed threshold less the idle level less the 4 mV target."""
    return threshold(blocks, code) - blocks.idle_v - TARGET_V


# ============================================================================
# Transmissions
# ============================================================================

def envelope(pattern=PATTERN):
    steps = CYCLES_A_SYMBOL * STEPS_A_CYCLE
    return np.repeat(np.asarray(pattern, dtype=float), steps)


def recovered_pct(blocks, power_dbm, threshold_v, records, random, pattern=PATTERN):
    """Share of transmissions whose every bit is decided right at the last
    clock edge inside it, with a random clock phase a transmission."""
    output = filter_output(blocks, detector_output(blocks, power_dbm) * envelope(pattern), records, random)
    symbol = CYCLES_A_SYMBOL * STEPS_A_CYCLE
    phase = random.integers(0, STEPS_A_CYCLE, records)
    ends = (np.arange(len(pattern)) + 1) * symbol - STEPS_A_CYCLE
    edges = ends[None, :] + phase[:, None]
    levels = np.take_along_axis(output, edges, axis=1)
    bits = decide(levels, threshold_v, blocks, random)
    right = np.all(bits == np.asarray(pattern, dtype=bool)[None, :], axis=1)
    return 100.0 * np.count_nonzero(right) / records


def sensitivity(levels, start_dbm):
    """Least power of (power_dbm, recovered_pct) pairs from which every power
    up to start_dbm recovers at least 99%, or None."""
    least = None
    for power, recovered in sorted(levels, key=lambda level: -level[0]):
        if power > start_dbm:
            continue
        if recovered < 99.0:
            break
        least = power
    return least


def overload(levels, start_dbm):
    """Greatest power of (power_dbm, recovered_pct) pairs up to which every
    power from start_dbm recovers at least 99%, or None."""
    greatest = None
    for power, recovered in sorted(levels, key=lambda level: level[0]):
        if power < start_dbm:
            continue
        if recovered < 99.0:
            break
        greatest = power
    return greatest
