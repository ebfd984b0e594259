#!/usr/bin/env python3
# ============================================================================
# dac.py     Types out the folded resistor-string DAC netlist
# ============================================================================

import textwrap
from pathlib import Path

# ============================================================================
# Devices and sizes
# ============================================================================
NFET      = "sky130_fd_pr__nfet_01v8"
PFET      = "sky130_fd_pr__pfet_01v8"
RESISTOR  = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

SWITCH    = "w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
INVERTER  = "w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
UNIT      = "w=1.41 l=7.47"
HALF_UNIT = "w=1.41 l=3.13"
FOOT      = "w=1.41 l=866"
RESERVOIR = "w=50 l=50"

ROWS      = 16
COLUMNS   = 16
SPLIT_ROW = 8

# ============================================================================
# Line layout
# ============================================================================
NODE_COLUMNS    = (10, 20, 30, 40)
MODEL_COLUMN    = 45
GEOMETRY_COLUMN = 71
COMMENT_COLUMN  = 127

RULE_WIDTH = 76
BANNER     = "* " + "=" * RULE_WIDTH
RULE       = "* " + "-" * RULE_WIDTH


def place(*fields):
    # A field that overruns its column is pushed on by one space
    text = ""
    for column, field in fields:
        if len(text) < column:
            text = text.ljust(column)
        elif text:
            text += " "
        text += field
    return text


def device(name, nodes, model, geometry, comment=""):
    fields = [(0, name)] + list(zip(NODE_COLUMNS, nodes))
    fields += [(MODEL_COLUMN, model), (GEOMETRY_COLUMN, geometry)]
    if comment:
        fields.append((COMMENT_COLUMN, "$ " + comment))
    return place(*fields)


def title(text):
    return [RULE, f"* {text}", RULE]


# ============================================================================
# Row subcircuits
# ============================================================================
def row_subcircuit(split):
    name = "dac_row_split" if split else "dac_row"
    ports = "bottom top half line" if split else "bottom top line"
    column_ports = " ".join(f"c{k}" for k in range(COLUMNS))
    taps = ["bottom"] + [f"t{k}" for k in range(1, COLUMNS)] + ["top"]
    lines = [f".subckt {name} {ports} {column_ports} vss"]

    # string units
    for k in range(COLUMNS):
        if split and k == 0:
            lines.append(device(f"xr{k}a", [taps[k], "half", "vss"], RESISTOR, HALF_UNIT, "half unit, 1 kOhm"))
            lines.append(device(f"xr{k}b", ["half", taps[k + 1], "vss"], RESISTOR, HALF_UNIT, f"matches xr{k}a"))
        else:
            comment = "2 kOhm unit, wide for matching" if k == 0 else ""
            lines.append(device(f"xr{k}", [taps[k], taps[k + 1], "vss"], RESISTOR, UNIT, comment))
    lines.append("")

    # tap switches
    for k in range(COLUMNS):
        comment = "minimum, the string's 1 MOhm dominates" if k == 0 else ""
        lines.append(device(f"xs{k}", ["line", f"c{k}", taps[k], "vss"], NFET, SWITCH, comment))

    lines.append(f".ends {name}")
    return lines


# ============================================================================
# String
# ============================================================================
def tap(index):
    if index == ROWS * COLUMNS // 2:
        return "vcm"
    if index == ROWS * COLUMNS:
        return "istring"
    return f"tap{index}"


def row_instance(row):
    # Odd rows take their column selects in reverse, which folds the string
    order = range(COLUMNS) if row % 2 == 0 else reversed(range(COLUMNS))
    columns = " ".join(f"col{j}" for j in order)
    bottom = tap(COLUMNS * row)
    top = tap(COLUMNS * (row + 1))

    ends = [(0, f"xrow{row}"), (10, bottom), (18, top)]
    if row == SPLIT_ROW:
        text = place(*ends, (26, "half"), (35, f"line{row}"), (42, columns))
        return f"{text} vss dac_row_split"
    text = place(*ends, (26, f"line{row}"), (35, columns))
    return f"{text} vss dac_row"


# ============================================================================
# Netlist
# ============================================================================
def netlist():
    lines = [
        BANNER,
        "* dac.spice     Folded 256-unit resistor-string threshold DAC",
        BANNER,
        "* Typed out by dac.py. Edit that script rather than this file.",
        "",
    ]

    # rows
    lines += title("One row of sixteen units")
    lines += [
        "* Tap k of a row reaches the row's line while c(k) is high. Odd rows are",
        "* placed with their column selects reversed, which folds the string.",
        "",
    ]
    lines += row_subcircuit(split=False) + [""]
    lines += title(f"Row {SPLIT_ROW}, with its bottom unit split for the trim half step")
    lines += row_subcircuit(split=True) + [""]

    # top subcircuit
    lines += [BANNER, "* DAC", BANNER, ""]
    ports = [f"row{r}" for r in range(ROWS)] + [f"col{j}" for j in range(COLUMNS)]
    ports += ["trim", "istring", "ref_p", "ref_n", "vcm", "vdd", "vss"]
    header = ".subckt dac " + " ".join(ports)
    lines += textwrap.wrap(header, width=78, subsequent_indent="+ ", break_long_words=False)
    lines.append("")

    # string and foot
    lines += title("String")
    lines.append("* Tap 128 is vcm itself, and istring is the top of row 15.")
    lines += [row_instance(r) for r in range(ROWS)]
    lines.append("")
    lines += [
        device("xrfoot1", ["tap0", "foot1", "vss"], RESISTOR, FOOT, "three 200 kOhm lengths, 0.3 V at the bottom tap"),
        device("xrfoot2", ["foot1", "foot2", "vss"], RESISTOR, FOOT),
        device("xrfoot3", ["foot2", "vss", "vss"], RESISTOR, FOOT),
        "",
        "* The string's own RC is near 0.5 us, so the charge that a code change puts",
        "* on the lines comes mostly from this capacitor, whose small droop moves",
        "* every tap together.",
        device("xcfoot", ["tap0", "vss"], CAPACITOR, RESERVOIR, "5 pF, ten times the string"),
        "",
    ]

    # row select
    lines += title("Row select")
    lines += [
        "* The column selects drive the tap switches, so each row's line holds its",
        "* tap in the selected column. A row change, which makes the search's",
        "* largest jumps, then swings only ref_p, and the sixteen lines move only",
        "* when the column changes, by at most 15 steps, even rows against odd.",
    ]
    for r in range(ROWS):
        comment = "minimum, second switch of every path" if r == 0 else ""
        lines.append(device(f"xsel{r}", [f"line{r}", f"row{r}", "ref_p", "vss"], NFET, SWITCH, comment))
    lines.append("")

    # reference side
    lines += title("Reference side")
    lines += [
        "* Two switches per path, as on ref_p. The half-step path replaces tap 128",
        "* by tap 128.5 while trim is high. The search keeps the highest code under",
        "* the idle level, so lowering its threshold by half a step centres the",
        "* trimmed code on idle plus four steps.",
        device("xnmid1",  ["vcm", "vdd", "mid", "vss"],         NFET, SWITCH,   "always on, matches a tap switch"),
        device("xnmid2",  ["mid", "trim_n", "ref_n", "vss"],    NFET, SWITCH,   "matches a row switch"),
        device("xnhalf1", ["half", "vdd", "halfway", "vss"],    NFET, SWITCH,   "always on, matches a tap switch"),
        device("xnhalf2", ["halfway", "trim", "ref_n", "vss"],  NFET, SWITCH,   "matches a row switch"),
        device("xinvp",   ["trim_n", "trim", "vdd", "vdd"],     PFET, INVERTER, "twice the NMOS, drives two gates"),
        device("xinvn",   ["trim_n", "trim", "vss", "vss"],     NFET, SWITCH,   "minimum"),
        "",
        ".ends dac",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("dac.spice").write_text(netlist())
