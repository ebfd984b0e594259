# ============================================================================
# envelope.py     Block runs at the corner, then the receiver model
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noiseshare  # noqa: E402
import trim as trimbench  # noqa: E402
from model import measure, receiver  # noqa: E402

# ============================================================================
# Settings
# ============================================================================
CALIBRATION_DBM = -40.0
RECEIVE_DBM     = -32.0
TRANSMISSIONS   = 1000
TRIMS           = 200
LEVELS_DBM      = np.arange(-10.0, -45.01, -0.25)
MOVES_C         = (-40.0, 85.0)
SEED            = 1
DECISION_PART   = "xdut.xdecide."

# ============================================================================
# Block fixture
# ============================================================================
# The top level's bias block and three parts at code 128 (row 8, column 0),
# with series sources at the filter input that carry the AC drive of the
# filter run and sit at 0 V otherwise. Rows 0 and 15 with column 0 give
# codes 0 and 255.
FIXTURE = """
.include {top}
vsupply  vdd      0        {{vdd}}
vsource  source   0        dc 0 ac 1
rsource  source   rf_in    50
vclock   clk      0        0
vtest    test     0        0
vtie     tie      0        0
vtrim    trim     0        0
{selects}

xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias
xrf      rf_in det_p det_n tie ibias_det vdd 0 lufbal_rf
vdrivep  filter_p det_p    dc 0 ac 0
vdriven  filter_n det_n    dc 0 ac 0
xchannel filter_p filter_n out_p out_n vcm test atest_p atest_n ibias_flt vdd 0 lufbal_channel
xdecide  out_p out_n clk dout trim {rows} {columns} vcm ibias_cmp istring vdd 0 lufbal_decide
catest_p atest_p 0 5p
catest_n atest_n 0 5p
cdout    dout     0 5f

.control
* ----------------------------------------------------------------------------
* Idle level and DAC, operating points
* ----------------------------------------------------------------------------
* Each op opens a new plot, so readings are kept in variables.
op
let reading = v(vdd)
set level = $&reading
let reading = v(out_p) - v(out_n)
set idle = $&reading
let reading = v(xdecide.ref_p) - v(xdecide.ref_n)
set middle = $&reading

alter vtrim dc = $level
op
let reading = v(xdecide.ref_p) - v(xdecide.ref_n)
set halved = $&reading
alter vtrim dc = 0

alter vselectrow8 dc = 0
alter vselectrow0 dc = $level
op
let reading = v(xdecide.ref_p) - v(xdecide.ref_n)
set bottom = $&reading
alter vselectrow0 dc = 0
alter vselectrow15 dc = $level
op
let reading = v(xdecide.ref_p) - v(xdecide.ref_n)
set top = $&reading
alter vselectrow15 dc = 0
alter vselectrow8 dc = $level

let idle_mv = 1000 * $idle
let mid_threshold_mv = 1000 * $middle
let half_step_mv = 1000 * ($middle - $halved)
let step_mv = 1000 * ($top - $bottom) / 255
echo "idle_mv = $&idle_mv"
echo "mid_threshold_mv = $&mid_threshold_mv"
echo "half_step_mv = $&half_step_mv"
echo "step_mv = $&step_mv"

* ----------------------------------------------------------------------------
* Balun, AC at the carrier
* ----------------------------------------------------------------------------
* The source's AC magnitude is its open-circuit voltage, so the gain
* includes the match.
ac lin 1 2.45g 2.45g
let balun_gain = mag(v(xrf.rf_p) - v(xrf.rf_n))
echo "balun_gain = $&balun_gain"

* ----------------------------------------------------------------------------
* Filter, AC from its input
* ----------------------------------------------------------------------------
* A measure that finds nothing keeps its old value, so each starts at -1,
* which the model refuses.
alter @vsource[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = 0.5
alter @vdriven[acphase] = 180
ac dec 40 1k 10meg
let input = v(filter_p) - v(filter_n)
let middle = v(xchannel.xflt.mid_p) - v(xchannel.xflt.mid_n)
let first = mag(middle / input)
let second = mag((v(out_p) - v(out_n)) / middle)
let whole = mag((v(out_p) - v(out_n)) / input)
let first_norm = first / first[0]
let second_norm = second / second[0]
let filter_gain = whole[0]
let pole_first = -1
let pole_second = -1
meas ac pole_first  when first_norm = 0.70710678 fall = 1
meas ac pole_second when second_norm = 0.70710678 fall = 1
let first_pole_khz = pole_first / 1e3
let second_pole_khz = pole_second / 1e3
echo "filter_gain = $&filter_gain"
echo "first_pole_khz = $&first_pole_khz"
echo "second_pole_khz = $&second_pole_khz"
.endc
"""

BLOCK_FIGURES = ["idle_mv", "mid_threshold_mv", "half_step_mv", "step_mv", "balun_gain",
                 "filter_gain", "first_pole_khz", "second_pole_khz"]


class SimulationError(Exception):
    """ngspice failed, or a run left out what the model needs."""


# ============================================================================
# Runs
# ============================================================================

def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    said = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted|timestep too small", said):
        raise SimulationError(f"ngspice failed on {name}; see {log}")
    return said


def fixture(code=128):
    row, column = trimbench.trimsearch.selects(code)
    lines = [f"vselectrow{index} row{index} 0 dc {'{vdd}' if index == row else 0}" for index in range(16)]
    lines += [f"vselectcol{index} col{index} 0 dc {'{vdd}' if index == column else 0}" for index in range(16)]
    return FIXTURE.format(top=ROOT / "cells/lufbal.spice", selects="\n".join(lines),
                          rows=" ".join(trimbench.ROWS), columns=" ".join(trimbench.COLUMNS))


def existing_deck(name, header, netlist, changes=()):
    """A deck of benches/ with the run's header and cells after its title,
    its top-level include made absolute and its lines changed as given."""
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    changes = [(r"(?m)^\.include \.\./cells/lufbal\.spice$", f".include {ROOT / 'cells/lufbal.spice'}"), *changes]
    for pattern, line in changes:
        body, count = re.subn(pattern, line, body)
        if count != 1:
            raise SimulationError(f"{name} has {count} lines for '{line}', not one")
    return "\n".join([title, header, netlist, body])


def detector_rise(folder, header, netlist, power_dbm):
    """det_p - det_n rise of the transistors under a burst, in V."""
    text = existing_deck("detect.sp", header, netlist, [(r"(?m)^\.param power_dbm\s*=.*$", f".param power_dbm   = {power_dbm:g}")])
    said = simulate(folder, f"detect_{trimbench.label(power_dbm, 'dbm')}", text)
    return measure.figures(said, ["rise_mv"])["rise_mv"] * 1e-3


def noise(folder, header, netlist):
    """(filter output rms, comparator decision rms), in V, by the noise bench's method."""
    said = simulate(folder, "noise", existing_deck("noise.sp", header, netlist))
    filtered = measure.figures(said, ["rms_mv"])["rms_mv"] * 1e-3
    preamp = (folder / "preamp.txt").read_text(errors="replace")
    shares = noiseshare.contributions(preamp)
    noiseshare.check(shares, noiseshare.total(preamp))
    gain = noiseshare.gain((folder / "gain.txt").read_text(errors="replace"))
    return filtered, noiseshare.comparator_noise(shares, gain, DECISION_PART)


def blocks_at(folder, header, netlist):
    """One temperature's block parameters, and the transistors' own figures."""
    said = simulate(folder, "blocks", "\n".join(["* model blocks", header, netlist, fixture(), ".end"]))
    found = measure.figures(said, BLOCK_FIGURES)
    filtered, comparator = noise(folder, header, netlist)
    rise = detector_rise(folder, header, netlist, CALIBRATION_DBM)
    blocks = receiver.Blocks(
        balun_gain         = found["balun_gain"],
        detector_gain      = receiver.conversion_gain(rise, found["balun_gain"], CALIBRATION_DBM),
        filter_gain        = found["filter_gain"],
        first_pole_hz      = found["first_pole_khz"] * 1e3,
        second_pole_hz     = found["second_pole_khz"] * 1e3,
        filter_noise_v     = filtered,
        comparator_noise_v = comparator,
        idle_v             = found["idle_mv"] * 1e-3,
        mid_threshold_v    = found["mid_threshold_mv"] * 1e-3,
        step_v             = found["step_mv"] * 1e-3,
        half_step_v        = found["half_step_mv"] * 1e-3,
    )
    return blocks


def generator(*purpose):
    return np.random.default_rng([SEED, *purpose])


# ============================================================================
# Figures
# ============================================================================

def block_figures(blocks):
    return "\n".join([
        f"balun_gain = {blocks.balun_gain:.5f}",
        f"detector_gain_per_v = {blocks.detector_gain:.5f}",
        f"filter_gain_db = {20 * np.log10(blocks.filter_gain):.4f}",
        f"first_pole_khz = {blocks.first_pole_hz / 1e3:.3f}",
        f"second_pole_khz = {blocks.second_pole_hz / 1e3:.3f}",
        f"filter_noise_mv = {blocks.filter_noise_v * 1e3:.5f}",
        f"comparator_noise_mv = {blocks.comparator_noise_v * 1e3:.5f}",
        f"idle_mv = {blocks.idle_v * 1e3:.4f}",
        f"step_mv = {blocks.step_v * 1e3:.5f}",
        f"half_step_mv = {blocks.half_step_v * 1e3:.5f}",
    ])


def receive(blocks, code, purpose):
    """Recovered share of the transmissions at -32 dBm with a trimmed code."""
    threshold = receiver.threshold(blocks, code)
    return receiver.recovered_pct(blocks, RECEIVE_DBM, threshold, TRANSMISSIONS, generator(purpose, 1))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # ---- block runs at the corner ----
    blocks = blocks_at(folder / "corner", header, netlist)
    print(block_figures(blocks))

    # ---- agreement with the transistors ----
    transistors = detector_rise(folder / "corner", header, netlist, RECEIVE_DBM)
    modelled = receiver.detector_output(blocks, RECEIVE_DBM)
    print(f"detector_model_mv = {modelled * 1e3:.5f}")
    print(f"detector_transistor_mv = {transistors * 1e3:.5f}")
    print(f"detector_error_pct = {measure.error_pct(modelled, transistors):.3f}")

    # ---- trim with noise, then the transmissions on its threshold ----
    code = receiver.trims(blocks, 1, generator(0))[0]
    print(f"trim_code = {code}")
    print(f"trim_error_mv = {receiver.threshold_error(blocks, code) * 1e3:.4f}")
    print(f"recovered_pct = {receive(blocks, code, 0):.1f}")

    # ---- sensitivity and overload, on the same draws at every level ----
    threshold = receiver.threshold(blocks, code)
    levels = [(power, receiver.recovered_pct(blocks, power, threshold, TRANSMISSIONS, generator(0, 1))) for power in LEVELS_DBM]
    least = receiver.sensitivity(levels, RECEIVE_DBM)
    if least is None:
        print(f"note: {RECEIVE_DBM:g} dBm recovers under 99% of the patterns, so no sensitivity is given")
    else:
        print(f"sensitivity_dbm = {least:.2f}")
    greatest = receiver.overload(levels, RECEIVE_DBM)
    if greatest is not None:
        print(f"overload_dbm = {greatest:.2f}")

    # ---- spread of the trim over its noise ----
    codes = receiver.trims(blocks, TRIMS, generator(2))
    errors = {index: receiver.threshold_error(blocks, trimmed) for index, trimmed in enumerate(codes)}
    worst, error = measure.largest_magnitude(errors)
    print(f"trim_noise_error_mv = {error * 1e3:.4f}")
    print(f"trim_noise_recovered_pct = {receive(blocks, codes[worst], 2):.1f}")

    # ---- a part trimmed here, moved to both ends of the range ----
    # At a corner on an end of the range one move is none, so the case runs
    # at corners inside it.
    if not MOVES_C[0] < temperature < MOVES_C[1]:
        print(f"note: the temperature case runs inside {MOVES_C[0]:g} to {MOVES_C[1]:g} C, and this corner is at {temperature:g} C")
        return
    kept, retrimmed = {}, {}
    for moved in MOVES_C:
        where = trimbench.label(moved, "c")
        there = blocks_at(folder / where, trimbench.with_conditions(header, temperature=moved), netlist)
        print(f"threshold_error_at_{where}_mv = {receiver.threshold_error(there, code) * 1e3:.4f}")
        kept[where] = receive(there, code, 3)
        retrimmed[where] = receive(there, receiver.trims(there, 1, generator(4))[0], 4)
        print(f"kept_recovered_at_{where}_pct = {kept[where]:.1f}")
        print(f"retrim_recovered_at_{where}_pct = {retrimmed[where]:.1f}")
    print(f"kept_recovered_pct = {measure.least(kept)[1]:.1f}")
    print(f"retrim_recovered_pct = {measure.least(retrimmed)[1]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, receiver.ModelError, noiseshare.NoiseLogError, OSError, KeyError) as error:
        print(f"Error: {error}")
        sys.exit(1)
