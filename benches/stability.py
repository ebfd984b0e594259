# ============================================================================
# stability.py     Phase margin of every feedback loop in the receiver
# ============================================================================

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import loopgain

# ============================================================================
# Loops
# ============================================================================
# Each loop is broken at the gate line that closes it, with the driving
# diode on one side and the mirrored gates on the other. The filter and the
# comparator are drawn, so their gates are found by their nets in the
# extraction. The comparator's loop is its preamplifier's common mode, closed
# at the sinks' gates on the sense resistors' centre.
LOOPS = {
    "cmfb_stage2": ("filter", "cmfb2", "gates"),
    "cmfb_comparator": ("comparator", "centre", "gates"),
    "reference":   ("bias", "pgate", [("xmp11", 1), ("xmp12", 1)]),
}
PATHS = {"filter": "xdut.xchannel.xflt", "comparator": "xdut.xdecide.xcmp", "bias": "xdut.xbias"}

FIXTURE = """
.include {top}
vsupply  vdd    0      {{vdd}}
rsource  rf_in  0      50
vclock   clk    0      0
vtest    test   0      0
vtie     tie    0      0
vtrim    trim   0      0
vrowon   row8   0      {{vdd}}
vcolon   col0   0      {{vdd}}
vrowoff  rowoff 0      0
vcoloff  coloff 0      0
xdut vdd 0 rf_in clk test dout tie trim
+ rowoff rowoff rowoff rowoff rowoff rowoff rowoff rowoff row8 rowoff rowoff rowoff rowoff rowoff rowoff rowoff
+ col0 coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff
+ atest_p atest_n lufbal
catest_p atest_p 0     5p
catest_n atest_n 0     5p
cdout    dout   0      5f
"""


def run(name, netlist, header, folder, voltage, current):
    subcircuit, node, pins = LOOPS[name]
    if pins == "gates":
        pins = loopgain.gate_pins(netlist, subcircuit, node)
    broken = loopgain.break_loop(netlist, subcircuit, node, pins)
    path = PATHS[subcircuit]
    data = folder / f"{name}_{voltage}{current}.txt"
    vectors = (f"real(v({path}.{node}__load)) imag(v({path}.{node}__load)) "
               f"real(v({path}.{node})) imag(v({path}.{node})) "
               f"real(i(v.{path}.vloop)) imag(i(v.{path}.vloop))")
    deck = folder / f"{name}_{voltage}{current}.sp"
    deck.write_text("\n".join([
        f"* loop {name}", header, broken,
        FIXTURE.format(top=pathlib.Path("cells/lufbal.spice").resolve()),
        f".param loop_voltage={voltage} loop_current={current}",
        ".control", "ac dec 40 10 1g", f"wrdata {data} {vectors}", ".endc", ".end"]))
    log = folder / f"{name}_{voltage}{current}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or not data.exists():
        raise loopgain.LoopError(f"ngspice failed on loop {name}; see {log}")
    points = []
    for line in data.read_text().split("\n"):
        columns = line.split()
        if columns:
            numbers = [float(word) for word in columns]
            if len(numbers) != 12:
                raise loopgain.LoopError(f"unreadable line in {data}: {line}")
            frequency = numbers[0]
            points.append((frequency, complex(numbers[1], numbers[3]),
                           complex(numbers[5], numbers[7]), complex(numbers[9], numbers[11])))
    if not points:
        raise loopgain.LoopError(f"no data in {data}")
    return points


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    margins = {}
    for name in LOOPS:
        voltage_run = [(f, load, drive) for f, load, drive, _ in run(name, netlist, header, folder, 1, 0)]
        current_run = [(f, through, 1) for f, _, _, through in run(name, netlist, header, folder, 0, 1)]
        margin, crossing = loopgain.phase_margin(loopgain.loop_gain(voltage_run, current_run))
        margins[name] = margin
        print(f"pm_{name}_deg = {margin:.2f}")
        if crossing:
            print(f"ugf_{name}_khz = {crossing / 1e3:.3f}")
    worst, margin = loopgain.least_margin(margins)
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except loopgain.LoopError as error:
        print(f"Error: {error}")
        sys.exit(1)
