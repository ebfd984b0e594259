# ============================================================================
# loopgain.py     Loop gain and phase margin by double injection
# ============================================================================
"""Loop gain by Middlebrook's double injection, as arranged by Tian.

A loop is broken at one node: the load side (a set of device pins) is moved
to a new node, and a voltage source joins it back to the driving side. Two AC
runs inject first a voltage in that source, then a current into the load
side. With both, the loop gain needs no assumption about the impedances at
the break.
"""

import cmath
import math
import re


class LoopError(Exception):
    """A loop that can't be measured: a missing pin, a bad run or no data."""


# ============================================================================
# Netlist surgery
# ============================================================================

def break_loop(netlist, subcircuit, node, pins, probe="loop"):
    """Return the netlist with the loop of subcircuit broken at node.

    pins lists (instance, terminal index) pairs that move to the load side,
    node__load. A voltage source and a current source, whose AC levels are the
    parameters loop_voltage and loop_current, join the two sides.
    """
    lines = netlist.split("\n")
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(subcircuit)}\s", line)), None)
    if start is None:
        raise LoopError(f"no subcircuit {subcircuit}")
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise LoopError(f"subcircuit {subcircuit} has no .ends")
    load = f"{node}__load"
    wanted = {name.lower(): terminal for name, terminal in pins}
    moved = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].lower() in wanted:
            terminal = wanted[words[0].lower()] + 1
            if len(words) <= terminal or words[terminal] != node:
                raise LoopError(f"{words[0]} terminal {terminal - 1} is not on {node}")
            words[terminal] = load
            lines[index] = " ".join(words)
            moved.add(words[0].lower())
    if missing := sorted(set(wanted) - moved):
        raise LoopError(f"{subcircuit} has no instance {', '.join(missing)}")
    probe_lines = [f"v{probe} {load} {node} dc 0 ac {{loop_voltage}}",
                   f"i{probe} 0 {load} dc 0 ac {{loop_current}}"]
    return "\n".join(lines[:end] + probe_lines + lines[end:])


def gate_pins(netlist, subcircuit, node):
    """(instance, 1) for every MOSFET of subcircuit whose gate, and neither drain nor source, is on node.

    An extracted netlist names its devices anew, so a loop closed at a
    mirror's gate line is found by its nets: the gates that the driving
    diode feeds, without the diode itself.
    """
    lines = netlist.split("\n")
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(subcircuit)}\s", line)), None)
    if start is None:
        raise LoopError(f"no subcircuit {subcircuit}")
    pins = []
    for line in lines[start + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            break
        words = line.split()
        if len(words) > 5 and re.search(r"(?i)__[np]fet", words[5]) and words[2] == node and node not in (words[1], words[3]):
            pins.append((words[0], 1))
    if not pins:
        raise LoopError(f"no gate of {subcircuit} on {node} outside its diode")
    return pins


# ============================================================================
# Loop gain
# ============================================================================

def loop_gain(voltage_run, current_run):
    """T(f) from the two runs.

    voltage_run holds, at each frequency, the load-side and driving-side
    voltages with the voltage injected. current_run holds the current that
    flows from the break into the driving side, and the injected current,
    with the current injected. Each is a list of (frequency, complex,
    complex). With the voltage return ratio Tv and the current return ratio
    Ti, T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    if not voltage_run or len(voltage_run) != len(current_run):
        raise LoopError("the two runs have no data, or unequal lengths")
    gains = []
    for (frequency, load_voltage, drive_voltage), (other, to_drive, injected) in zip(voltage_run, current_run):
        if not math.isclose(frequency, other, rel_tol=1e-9):
            raise LoopError("the two runs have different frequencies")
        if load_voltage == 0 or injected == to_drive:
            raise LoopError(f"a probe reads zero at {frequency:g} Hz")
        voltage_gain = -drive_voltage / load_voltage
        current_gain = to_drive / (injected - to_drive)
        gains.append((frequency, (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)))
    return gains


def phase_margin(gains):
    """(phase margin in degrees, unity-gain frequency) of a loop gain.

    A loop whose gain stays below one at every frequency, of either sign, has
    no crossing and an unlimited margin, reported as 180 degrees and no
    frequency. Otherwise the loop must be negative feedback at the lowest
    frequency, and the phase is unwrapped from there.
    """
    if len(gains) < 2:
        raise LoopError("too few points for a loop gain")
    if max(abs(value) for _, value in gains) < 1:
        return 180.0, None
    if gains[0][1].real <= 0:
        raise LoopError(f"loop gain at {gains[0][0]:g} Hz is {gains[0][1]:.3g}, positive feedback above one")
    phases, last = [], 0.0
    for _, value in gains:
        phase = math.degrees(cmath.phase(value))
        phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    for index in range(1, len(gains)):
        above, below = abs(gains[index - 1][1]), abs(gains[index][1])
        if above >= 1 > below:
            share = math.log(above) / (math.log(above) - math.log(below))
            low, high = gains[index - 1][0], gains[index][0]
            crossing = low * (high / low) ** share
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase, crossing
    raise LoopError("the loop gain never falls below one in the frequency range")


def least_margin(margins):
    """(name, margin) of the smallest margin in {name: margin}."""
    if not margins:
        raise LoopError("no loop was measured")
    return min(margins.items(), key=lambda item: item[1])
