# ============================================================================
# trim.py     Trim code and threshold against a swept best code
# ============================================================================

import argparse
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
# at 0 V during the trim itself. The sources at the filter input hold a
# detector offset for the project cases, and sit at 0 V otherwise.
BLOCKS = """
.include {top}
.param period = {period}
vsupply  vdd      0        {supply}
vclock   clk      0        pulse(0 {{vdd}} {clock_start} 1n 1n {{period/2 - 1n}} {{period}})
{source}

xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias
xrf      rf_in det_p det_n tie ibias_det vdd 0 lufbal_rf
vfilterp filter_p det_p    dc {filter_offset_half}
vfiltern filter_n det_n    dc {filter_offset_low}
xchannel filter_p filter_n out_p out_n vcm test atest_p atest_n ibias_flt vdd 0 lufbal_channel
vinjectp compare_p out_p   dc 0
vinjectn compare_n out_n   dc 0
xdecide  compare_p compare_n clk dout trim {rows} {columns} vcm ibias_cmp istring vdd 0 lufbal_decide
catest_p atest_p 0 5p
catest_n atest_n 0 5p
"""

# The trim runs in its own ngspice process, because d_cosim does not restart
# its simulation for a second transient in one session. A TEST trim releases
# reset at 1 us and TEST at 2 us. A power-up trim ramps the supply with reset
# tied to it and TEST low, so the sequencer's own power-up wait runs. Its
# clock starts once the ramp is over, as from a clock source on the same
# supply.
TEST_TRIM = """
vreset   rst_n    0        pwl(0 0 1u 0 1.002u {vdd})
vtest    test     0        pwl(0 {vdd} 2u {vdd} 2.002u 0)
"""
TEST_FALL = 2e-6
POWER_UP_TRIM = """
vreset   rst_n    vdd      0
vtest    test     0        0
"""
RAMP = "pwl(0 0 10u {vdd})"
RAMP_TIME = 10e-6

SEQUENCED = """
{controls}
xsequencer clk rst_n test dout tie trim done code7 code6 code5 code4 code3 code2 code1 code0
+ {columns_down}
+ {rows_down}
+ vdd 0 sequencer
.control
* Only the nodes that the run reads are kept, which cut a trim run at tt by
* about a tenth (design note 39).
save out_p out_n done code0 code1 code2 code3 code4 code5 code6 code7
stop when v(done) > {done_level}
tran 5n {stop} 0 10n
let difference = v(out_p) - v(out_n)
meas tran idle_tied avg difference from={idle_from} to={idle_to}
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

# ============================================================================
# RF source
# ============================================================================
# The source is the receive bench's, 50 ohm at rf_in, idle or with a
# continuous carrier from the fall of TEST until TRIM_DONE stops the run. The
# idle level is read before the carrier starts, so it still shows the
# mismatch sample. The truncation error of the balun's coils and capacitors
# sets about eight steps a carrier cycle while the carrier runs (2 us pilot
# at tt). The maximum step is 10 ns, because the latch integrates and
# regenerates 100 to 200 ns after each rising edge, and with 25 ns steps its
# decisions near the threshold came out wrong (design note 38).
IDLE_SOURCE = "rsource  rf_in    0        50"
CARRIER_SOURCE = """
vcarrier  carrier  0       sin(0 1 {frequency:g})
venvelope envelope 0       pwl(0 0 {start:g} 0 {ramp_end:g} 1)
bsource   source   0       v = {emf:.6g} * v(carrier) * v(envelope)
rsource   source   rf_in   50
"""
CARRIER_HZ  = 2.45e9
CARRIER_DBM = -32.0
SOURCE_OHM  = 50.0


def carrier_emf(power_dbm):
    """Peak open-circuit voltage of a 50 ohm source that offers power_dbm."""
    return 2 * (2 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10)) ** 0.5


def carrier_source(power_dbm=CARRIER_DBM, start=TEST_FALL):
    return CARRIER_SOURCE.format(frequency=CARRIER_HZ, start=start, ramp_end=start + 5e-9, emf=carrier_emf(power_dbm))


ROWS    = [f"row{index}" for index in range(16)]
COLUMNS = [f"col{index}" for index in range(16)]


def deck(header, netlist, fixture):
    return "\n".join(["* trim search", header, ".option klu", netlist, fixture, ".end"])


def blocks(filter_offset_mv=0.0, supply="{vdd}", clock_start=0, source=IDLE_SOURCE):
    return BLOCKS.format(top=ROOT / "cells/lufbal.spice", period=PERIOD, rows=" ".join(ROWS), columns=" ".join(COLUMNS),
                         supply=supply, clock_start=clock_start, filter_offset_half=filter_offset_mv * 0.5e-3,
                         filter_offset_low=-filter_offset_mv * 0.5e-3, source=source.strip())


def sequenced(folder, vdd, filter_offset_mv=0.0, power_up=False, carrier=False):
    # ngspice lowers the case of sim_args, so the module is reached by a link.
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/lufbal_sequencer.vvp")
    sequencer = (ROOT / "benches/sequencer.inc").read_text()
    sequencer = re.sub(r'"\$ROOT/build/lufbal_sequencer.vvp"', '"./sequencer.vvp"', sequencer)
    # The bits are read as TRIM_DONE ends its edge, on which they move too.
    bits = "\n".join(f"let bit{bit} = v(code{bit})[last]\nprint bit{bit}" for bit in range(8))
    if power_up:
        # The idle level is read over the wait, after the 10 us ramp.
        controls, supply, start, stop, idle = POWER_UP_TRIM, RAMP.format(vdd=vdd), RAMP_TIME, 704 * PERIOD, ("250u", "300u")
    else:
        controls, supply, start, stop, idle = TEST_TRIM.format(vdd="{vdd}"), "{vdd}", 0, 128 * PERIOD, ("1.2u", "1.9u")
    source = carrier_source() if carrier else IDLE_SOURCE
    return sequencer + blocks(filter_offset_mv, supply, start, source) + SEQUENCED.format(
        controls=controls, columns_down=" ".join(reversed(COLUMNS)), rows_down=" ".join(reversed(ROWS)),
        stop=stop, done_level=0.95 * vdd, bits=bits, idle_from=idle[0], idle_to=idle[1])


def forced(filter_offset_mv=0.0):
    selects = "\n".join(f"vselect{name} {name} 0 dc 0" for name in ROWS + COLUMNS)
    return blocks(filter_offset_mv) + FORCED.format(selects=selects)


def values(text):
    found = {}
    for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({ngshared.NUMBER})", text):
        found[match[1].lower()] = float(match[2])
    return found


# ============================================================================
# Runs
# ============================================================================

def trim(folder, header, netlist, vdd, filter_offset_mv=0.0, power_up=False, carrier=False):
    """Trim in a batch run: (latched code, idle level with the tie on, in V)."""
    name = "power_up_run" if power_up else "carrier_trim_run" if carrier else "trim_run"
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, sequenced(folder, vdd, filter_offset_mv, power_up, carrier)))
    log = folder / f"{name}.log"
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
    on the second one after it, as in a search, and its register has the
    result one period later.
    """

    def __init__(self, session, vdd):
        self.session, self.vdd, self.runs, self.time = session, vdd, 0, None
        self.deck_vdd = vdd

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
        self.session.command(f"tran 5n {1e-3} 0 10n" if self.time is None else "resume")
        self.time = until

    def decide(self, code, offset_mv=0.0):
        if self.time is None:
            self.force(code, offset_mv)
            self.advance(PERIOD + 50e-9)
        self.force(code, offset_mv)
        self.advance(self.time + 3 * PERIOD)
        self.runs += 1
        return int(self.session.value("v(dout)[length(v(dout)) - 1]") > 0.5 * self.vdd)

    def move(self, supply=None, temperature=None, settle=20e-6):
        """A supply step within the held transient, or a new temperature from a fresh one.

        A temperature takes a reset, which also drops every alter, and so
        returns the supply to the deck's, and then a new transient. The
        mismatch sample survives the reset.
        """
        if temperature is not None:
            self.session.command("reset")
            self.session.command(f"option temp = {temperature}")
            self.vdd, self.time = self.deck_vdd, None
        if supply is not None:
            self.vdd = supply
            self.session.command(f"alter vsupply dc = {supply}")
            self.session.command(f"alter @vclock[pulse] = [ 0 {supply} 0 1e-09 1e-09 {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g} ]")
            if self.time is not None:
                self.advance(self.time + settle)


# ============================================================================
# Conditions
# ============================================================================

def with_conditions(header, vdd=None, temperature=None):
    """The simulation header with its supply or temperature replaced."""
    for value, pattern, line in ((vdd, r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}"),
                                 (temperature, r"(?m)^\.temp \S+$", f".temp {temperature}")):
        if value is None:
            continue
        header, count = re.subn(pattern, line, header)
        if count != 1:
            raise ngshared.SessionError(f"the header has {count} lines for {line.split()[0]}, not one")
    return header


def label(value, unit):
    """A figure-name part for a supply or temperature: 1v62, m40c."""
    text = f"{abs(value):g}".replace(".", "v" if unit == "v" else "p")
    return ("m" if value < 0 else "") + text + ("" if unit == "v" else unit)


def options(arguments=None):
    parser = argparse.ArgumentParser(description="Trim code and threshold against a swept best code")
    parser.add_argument("--filter-offset-mv", type=float, default=0.0, help="offset held at the filter input")
    parser.add_argument("--trim-vdd", type=float, help="supply for the trim, in place of the corner's")
    parser.add_argument("--trim-temp", type=float, help="temperature for the trim, in place of the corner's")
    parser.add_argument("--then-vdd", type=float, nargs="*", default=[], help="supplies at which the trimmed threshold is found again")
    parser.add_argument("--then-temp", type=float, nargs="*", default=[], help="temperatures at which the trimmed threshold is found again")
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--power-up", action="store_true", help="compare a power-up trim from a supply ramp with the TEST trim")
    runs.add_argument("--carrier", action="store_true", help="also trim under a -32 dBm carrier and judge its code")
    return parser.parse_args(arguments)


def main():
    chosen = options()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = chosen.trim_vdd or float(os.environ["SIGNOFF_VDD"])
    header = with_conditions(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), chosen.trim_vdd, chosen.trim_temp)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    trimmed, idle_tied = trim(folder, header, netlist, vdd, chosen.filter_offset_mv)
    idles = [idle_tied]
    if chosen.carrier:
        carried, carried_idle = trim(folder, header, netlist, vdd, chosen.filter_offset_mv, carrier=True)
        idles.append(carried_idle)

    if chosen.power_up:
        powered, _ = trim(folder, header, netlist, vdd, chosen.filter_offset_mv, power_up=True)
        print(f"trim_code = {trimmed}")
        print(f"power_up_code = {powered}")
        print(f"power_up_error_steps = {abs(powered - trimmed)}")
        return

    path = folder / "searches.sp"
    path.write_text(deck(header, netlist, forced(chosen.filter_offset_mv)))
    session = ngshared.Session()
    # The shared library reads no start-up file, so its lines are given here.
    for line in (pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text().splitlines():
        session.command(line)
    session.command(f"source {path}")
    # The searches read the filter output and the comparator's output alone.
    session.command("save out_p out_n dout")
    searches = Searches(session, vdd)
    try:
        # Both runs must draw the same mismatch sample, which the idle level
        # shows. The clocked comparator's kickback moves the trim run's mean
        # by up to about 0.6 mV from the operating point, while another draw
        # moves it by tens of mV.
        idle = searches.idle()
        for tied in idles:
            if abs(idle - tied) > 2e-3:
                raise trimsearch.SearchError(f"idle {idle * 1e3:.3f} mV in the searches against {tied * 1e3:.3f} mV in a trim run")
        best = search(searches, trimmed, idle)

        # The carrier trim's code against the best code found without one
        if chosen.carrier:
            carried_mv = trimsearch.threshold_offset(lambda offset: searches.decide(carried, offset))
            print(carrier_figures(carried, best, carried_mv))

        # The trimmed code kept through a move of supply or temperature
        for supply in chosen.then_vdd:
            searches.move(supply=supply)
            moved(searches, trimmed, label(supply, "v"))
        for temperature in chosen.then_temp:
            searches.move(temperature=temperature)
            moved(searches, trimmed, label(temperature, "c"))
    finally:
        (folder / "session.log").write_text("".join(f"{stream} {line}\n" for stream, line in session.lines))


def moved(searches, trimmed, where):
    threshold_mv = trimsearch.threshold_offset(lambda offset: searches.decide(trimmed, offset))
    print(f"threshold_at_{where}_mv = {threshold_mv:.4f}")
    print(f"threshold_error_at_{where}_mv = {abs(threshold_mv - trimsearch.TARGET_MV):.4f}")


def carrier_figures(carried, best, carried_mv):
    code_error, threshold_error = trimsearch.errors(carried, best, carried_mv)
    return "\n".join([f"carrier_trim_code = {carried}",
                      f"carrier_threshold_mv = {carried_mv:.4f}",
                      f"carrier_code_error_steps = {code_error}",
                      f"carrier_threshold_error_mv = {threshold_error:.4f}"])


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
    return best


if __name__ == "__main__":
    try:
        main()
    except (trimsearch.SearchError, ngshared.SessionError) as error:
        print(f"Error: {error}")
        sys.exit(1)
