# ============================================================================
# trim.py     Trim code and threshold against a swept best code
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ngshared
import trimsearch

ROOT   = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 625e-9

# ============================================================================
# Fixture
# ============================================================================
# The top level's bias block and three parts, with series sources at the
# comparator inputs that inject an offset for the threshold search. They sit
# at 0 V during the trim itself. The marker pulses put breakpoints through the
# comparator's integration after every rising clock edge.
BLOCKS = """
.include {top}
.param period = {period}
vsupply  vdd      0        {{vdd}}
vclock   clk      0        pulse(0 {{vdd}} 0 1n 1n {{period/2 - 1n}} {{period}})
vmarkfine markfine 0       pulse(0 1 0 5n 5n 5n {{period}})
rmarkfine markfine 0       1meg
vmarkwide markwide 0       pulse(0 1 20n 10n 10n 10n {{period}})
rmarkwide markwide 0       1meg
rsource  rf_in    0        50

xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias
xrf      rf_in det_p det_n tie ibias_det vdd 0 lufbal_rf
xchannel det_p det_n out_p out_n vcm test atest_p atest_n ibias_flt vdd 0 lufbal_channel
vinjectp compare_p out_p   dc 0
vinjectn compare_n out_n   dc 0
xdecide  compare_p compare_n clk dout trim {rows} {columns} vcm ibias_cmp istring vdd 0 lufbal_decide
catest_p atest_p 0 5p
catest_n atest_n 0 5p
"""

# The trim runs in its own ngspice process, because d_cosim does not restart
# its simulation for a second transient in one session.
SEQUENCED = """
vreset   rst_n    0        pwl(0 0 1u 0 1.002u {{vdd}})
vtest    test     0        pwl(0 {{vdd}} 2u {{vdd}} 2.002u 0)
xsequencer clk rst_n test dout tie trim done code7 code6 code5 code4 code3 code2 code1 code0
+ {columns_down}
+ {rows_down}
+ vdd 0 sequencer
.control
stop when v(done) > {done_level}
tran 5n {stop} 0 25n
let difference = v(out_p) - v(out_n)
meas tran idle_tied avg difference from=1.2u to=1.9u
let last = length(time) - 1
let done_level = v(done)[last]
print done_level
{bits}
.endc
"""

# The searches hold the tie on and set the code by DC sources.
FORCED = """
vtest    test     0        0
vtie     tie      0        {{vdd}}
vtrim    trim     0        0
{selects}
"""

ROWS    = [f"row{index}" for index in range(16)]
COLUMNS = [f"col{index}" for index in range(16)]


def deck(header, netlist, fixture):
    return "\n".join(["* trim search", header, netlist, fixture, ".end"])


def blocks():
    return BLOCKS.format(top=ROOT / "cells/lufbal.spice", period=PERIOD, rows=" ".join(ROWS), columns=" ".join(COLUMNS))


def sequenced(folder, vdd):
    # ngspice lowers the case of sim_args, so the module is reached by a link.
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/lufbal_sequencer.vvp")
    sequencer = (ROOT / "benches/sequencer.inc").read_text()
    sequencer = re.sub(r'"\$ROOT/build/lufbal_sequencer.vvp"', '"./sequencer.vvp"', sequencer)
    # The bits are read as TRIM_DONE ends its edge, on which they move too.
    bits = "\n".join(f"let bit{bit} = v(code{bit})[last]\nprint bit{bit}" for bit in range(8))
    return sequencer + blocks() + SEQUENCED.format(
        columns_down=" ".join(reversed(COLUMNS)), rows_down=" ".join(reversed(ROWS)),
        stop=96 * PERIOD, done_level=0.95 * vdd, bits=bits)


def forced():
    selects = "\n".join(f"vselect{name} {name} 0 dc 0" for name in ROWS + COLUMNS)
    return blocks() + FORCED.format(selects=selects)


def values(text):
    found = {}
    for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({ngshared.NUMBER})", text):
        found[match[1].lower()] = float(match[2])
    return found


# ============================================================================
# Runs
# ============================================================================

def trim(folder, header, netlist, vdd):
    """Trim from a falling TEST in a batch run: (latched code, idle level with the tie on, in V)."""
    path = folder / "trim_run.sp"
    path.write_text(deck(header, netlist, sequenced(folder, vdd)))
    log = folder / "trim_run.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted", text):
        raise ngshared.SessionError(f"the trim run failed; see {log}")
    found = values(text)
    wanted = ["idle_tied", "done_level"] + [f"bit{bit}" for bit in range(8)]
    if missing := [name for name in wanted if name not in found]:
        raise ngshared.SessionError(f"the trim run measured no {', '.join(missing)}; see {log}")
    if found["done_level"] < 0.5 * vdd:
        raise trimsearch.SearchError("TRIM_DONE did not rise")
    code = sum(int(found[f"bit{bit}"] > 0.5 * vdd) << bit for bit in range(8))
    return code, found["idle_tied"]


class Searches:
    """Decisions in one held transient, with the tie on and a forced code.

    The transient stops and resumes around every decision, so the string and
    the comparator carry their state from one to the next as in the trim.
    A code or offset is set just after a rising edge, the comparator decides
    on the next one, and its register has the result one period later.
    """

    def __init__(self, session, vdd):
        self.session, self.vdd, self.runs, self.time = session, vdd, 0, None

    def force(self, code, offset_mv):
        row, column = trimsearch.selects(code)
        for index in range(16):
            self.session.command(f"alter vselectrow{index} dc = {self.vdd if index == row else 0}")
            self.session.command(f"alter vselectcol{index} dc = {self.vdd if index == column else 0}")
        self.session.command(f"alter vinjectp dc = {offset_mv * 0.5e-3}")
        self.session.command(f"alter vinjectn dc = {-offset_mv * 0.5e-3}")

    def idle(self, code=128):
        """Idle level with the tie on, in V, from an operating point."""
        self.force(code, 0.0)
        self.session.command("op")
        return self.session.value("v(out_p) - v(out_n)")

    def advance(self, until):
        self.session.command("delete all")
        self.session.command(f"stop when time > {until}")
        self.session.command(f"tran 5n {1e-3} 0 25n" if self.time is None else "resume")
        self.time = until

    def decide(self, code, offset_mv=0.0):
        if self.time is None:
            self.force(code, offset_mv)
            self.advance(PERIOD + 50e-9)
        self.force(code, offset_mv)
        self.advance(self.time + 2 * PERIOD)
        self.runs += 1
        return int(self.session.value("v(dout)[length(v(dout)) - 1]") > 0.5 * self.vdd)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    trimmed, idle_tied = trim(folder, header, netlist, vdd)

    path = folder / "searches.sp"
    path.write_text(deck(header, netlist, forced()))
    session = ngshared.Session()
    # The shared library reads no start-up file, so its lines are given here.
    for line in (pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text().splitlines():
        session.command(line)
    session.command(f"source {path}")
    searches = Searches(session, vdd)
    try:
        # Both runs must draw the same mismatch sample, which the idle level
        # shows. The clocked comparator's kickback moves the trim run's mean
        # by up to about 0.6 mV from the operating point, while another draw
        # moves it by tens of mV.
        idle = searches.idle()
        if abs(idle - idle_tied) > 2e-3:
            raise trimsearch.SearchError(f"idle {idle * 1e3:.3f} mV in the searches against {idle_tied * 1e3:.3f} mV in the trim run")
        search(searches, trimmed, idle)
    finally:
        (folder / "session.log").write_text("".join(f"{stream} {line}\n" for stream, line in session.lines))


def search(searches, trimmed, idle):
    trimmed_mv = trimsearch.threshold_offset(lambda offset: searches.decide(trimmed, offset))
    toggle = trimsearch.toggle_code(searches.decide, max(0, trimmed - round(trimsearch.TARGET_MV)))
    above = trimsearch.threshold_offset(lambda offset: searches.decide(toggle, offset))
    step = trimsearch.local_step(toggle, above, trimmed, trimmed_mv)
    best = trimsearch.best_code(toggle, above, step)
    code_error, threshold_error = trimsearch.errors(trimmed, best, trimmed_mv)

    print(f"idle_tied_mv = {idle * 1e3:.4f}")
    print(f"trim_code = {trimmed}")
    print(f"toggle_code = {toggle}")
    print(f"best_code = {best}")
    print(f"step_mv = {step:.4f}")
    print(f"trimmed_threshold_mv = {trimmed_mv:.4f}")
    print(f"code_error_steps = {code_error}")
    print(f"threshold_error_mv = {threshold_error:.4f}")
    print(f"decisions = {searches.runs}")


if __name__ == "__main__":
    try:
        main()
    except (trimsearch.SearchError, ngshared.SessionError) as error:
        print(f"Error: {error}")
        sys.exit(1)
