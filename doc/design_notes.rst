.. ===========================================================================
.. design_notes.rst     Design failures met, with cause and fix
.. ===========================================================================

Design notes
============

Each entry is a failure met while building the receiver, with its cause and
the fix now in the design. Figures name the run that showed them.

1. Detector gain
----------------

With 30 kOhm on each side of the detector output, a scratch transient at tt
gave 0.35 mV at the detector for 14 mV peak of differential drive, half the
signal budget of the architecture. The loads were raised to 60 kOhm a side,
which gave 0.68 mV in the same run and follows the square law (1.40 mV at
20 mV peak).

2. Standard PMOS threshold
--------------------------

A 1 uA standard PMOS (pfet_01v8, W/L = 10) needs a source-gate voltage of
1.03 V at tt and 1.16 V at ss and -40 C. With its gate at the 0.45 V output
common mode, a filter pair built from it left no headroom for its tail at
1.62 V. Every PMOS whose gate sits at the detector or filter common mode is
now a low-threshold device (0.48 V at tt, 0.70 V at ss and -40 C for the same
current).

3. Mirror ratios and device width
---------------------------------

The first filter had its tails drawn as single wide devices. The kit's binned
models do not scale current with width, so the stage-one tail carried 0.91 uA
per side where 1.125 uA was drawn, the gain came out 19.7 dB and the common-
mode loop had to unbalance its pair by 50 mV to absorb the error. Every mirror
in the filter is now built from 1 um fingers, and ratios are finger counts.
The same run then gave 26.1 dB and an output common mode 7 mV from vcm.

4. Tie attenuation
------------------

A standard NMOS tie of 20 um attenuated the carrier across rf_p and rf_n by
only 6.7 dB at ss, 1.62 V and -40 C, against the 16 dB that the tie needs to
keep a carrier out of the trim. A low-threshold device of 64 um gives 17.9 dB
there. Its off capacitance lies across the two outputs, so the balun's balance
did not move (balun bench at tt, 20 samples: 0.11 dB and 0.63 deg at worst).

5. Carrier resolution in long transients
----------------------------------------

A first receive bench forced four breakpoints in every carrier cycle during
the burst, since an ideal source driving the detector directly sets no
truncation error and a long maximum step then skips the carrier. On the
balun, detector and filter at tt, a run with a fixed 10 ps step gave a filter
output rise of 16.11 mV at the end of a 3 us burst. The breakpoint train gave
15.35 mV (5% low) with 439,000 iterations, and the plain truncation-error
control with a 25 ns maximum step gave 16.24 mV (0.8% high) with 191,000. The
carrier reaches the detector through the balun's coils and capacitors, whose
truncation error sets the step, so the receive bench now uses the plain
control.

6. Balun return
---------------

The 20 pF bypass is about 3.2 ohm at 2.45 GHz, so ret is not a true ground.
With equal compensated values and the output Cs returned to vss the balun
missed its balance by 0.6 to 1.0 dB and 4 to 5 deg over the three corners. The
output Cs now return to ret, and the two output networks were fitted to
unequal values at all three corners at once.

7. Comparator memory
--------------------

The first comparator fed a diode-loaded preamplifier into a dynamic latch,
and showed up to 4.7 mV of hysteresis at tt in slow ramp tests. The input
pairs give only about 0.8 nA a mV, because they stay linear over plus and
minus 130 mV, so any charge that depends on the last decision outweighs a
small input. Three forms failed before the present one:

* A cross-coupled pair on the pairs' drains, equalised while clk was low,
  still decided 1 for -1.5 mV after a history of +10 mV. The equaliser's
  charge split by node capacitances that depended on the hold latch's state.
* The same nodes held at vss and left to integrate decided correctly alone,
  but in the receiver the winning drain rose until its input device starved.
  The tail then jumped and kicked the filter output through the gate
  capacitance, and the decisions followed the previous input.
* Diode clamps on those nodes kept the tails still, but left the winning
  level so close to the integration level that both sense gates conducted.

The pairs now work into diode loads that never swing, and copies of their
currents discharge a latch precharged to vdd, whose nodes see only inverter
inputs that start every evaluation in the same state. Alone, it decides
inputs of plus and minus 0.3 and 0.5 mV correctly after a history of the
other sign, and alternating inputs of plus and minus 1 mV, at tt, slow_cold
and fast_hot. It draws about 1.0 uA at tt, against 0.6 uA in the budget.

8. Mirror ratios and finger count
---------------------------------

The bias block's first mirrors scaled by width and finger count, and a 5 um
PMOS carried 3.3 times a 1 um one, with w=5 nf=5 at 3.9 times. Its ratios are
now repeated unit devices. The filter's 1 um fingers gave its drawn ratios
(note 3).

9. Start-up at slow_cold
------------------------

The reference first took 52.9 us to start at slow_cold, because the PMOS
cascode gate stayed high while the core was off. A start-up device now pulls
the cascode gate down, and its followers are low-threshold devices. The
start-up bench gives 13.5, 20.0 and 9.5 us at tt, slow_cold and fast_hot on
the real blocks.

10. String current against supply
---------------------------------

The string current first moved 1.14% from 1.62 to 1.98 V at slow_cold,
because its mirrors had only about 0.1 V across them. A longer cascode-bias
diode gives them 0.18 V and the current moves 0.6%.

11. DAC settling
----------------

Every row change moves all 16 column lines, and the string settles through
its 600 kOhm foot with a time constant near 0.5 us. A 5 pF MIM capacitor at
tap 0 settles the lower half within a clock. A jump from code 100 to 200
still leaves 0.38 mV after 625 ns at slow_cold, and the search's first steps
of 64 and 32 codes up to 0.21 mV, which is within the trim's margin only
because those comparisons are far from balance. This stays open.

12. Co-simulation
-----------------

The ngspice Icarus interface passes at most 32 bits a port, and a 43-bit
output vector hung the simulation, so a co-simulation top splits it into 11
and 32 bits in the same order. An input bridge with separate low and high
thresholds passed an unknown value mid-edge, which the logic counted as a
second clock edge, so the bridge has one threshold at half the supply. With a
1 ps time unit, every transient step that ngspice rejected after the logic
had advanced was reported as a time reversal. The logic now uses a 1 ns unit.

13. Start-up measurement
------------------------

The comparator's bias current, seen through its meter source, alternated
between about 51 and 88 nA from one time point to the next after every
falling clock edge, which is the trapezoidal integrator ringing and not a
current. The start-up bench judges each current by its mean over one clock
period.

14. Time step at the comparator
-------------------------------

With a 25 ns maximum step the comparator in the trim searches decided
alternating inputs of plus and minus 1 mV wrongly, even with ideal inputs,
while the same deck with a 5 ns step decided every one correctly. The latch
integrates its input for a few tens of ns after the clock edge, and ngspice's
truncation error did not shorten the step there. Every bench that clocks the
comparator now adds two marker pulses that put breakpoints at 0, 5, 10, 15,
20, 30, 40 and 50 ns after each rising edge, which decided the same inputs
correctly with the 25 ns maximum step kept elsewhere.

15. Relative tolerance
----------------------

With reltol at 1e-4 the receive bench had not finished after 40 minutes at
tt. A profile of its first 63 us took 65,600 time points, against 10,000
with the default 1e-3, because every switching event of the sequencer and
the comparator drew out the string's settling in many small steps. The
benches use the default tolerance, at which the comparator decisions above
and the carrier's rectification (note 5) were checked.

16. Truncation tolerance with co-simulation
-------------------------------------------

Even at the default reltol the receive bench needed about 20 time points a
carrier cycle during the burst, against 8 in a run of the balun, detector and
filter alone, and a 0.2 us slice of the burst took 10,000 points. ngspice
lowers trtol from 7 to 1 for the whole circuit whenever it holds an XSPICE
device, and the co-simulated sequencer is one. The sign-off configuration
sets the variable xtrtol to 7, which keeps the default that the comparator
and carrier checks above were made with.

17. Direction of the half step
------------------------------

The first DAC moved ref_n half a step down during the search, as planned.
The trim bench at tt then latched code 131 for an idle level of 0 mV, so the
threshold sat 3 mV above idle. The search keeps the highest code under the
idle level, and a threshold raised by half a step during the search leaves
the result half a step low on average. The unit above tap 128 is now split,
and ref_n moves up to tap 128.5 while trim is high; the same bench then gave
code 132 and a threshold 3.99 mV above idle.

18. Trim bench searches
-----------------------

The first searches ran the trim and every forced decision as successive
transients in one ngspice session, but d_cosim did not restart its logic for
a second transient and left every select line undefined, so the trim now
runs in its own ngspice process and the searches in a held session. The two
check that they drew the same mismatch sample by the idle level with the tie
on. A 0.2 mV bound on that check stopped 19 of 60 runs in the first full
sign-off run, because the clocked comparator's kickback moves the trim run's
mean by up to about 0.6 mV from the searches' operating point, while another
draw moves it by tens of mV. The bound is now 2 mV, and the offset searches
span plus and minus 32 mV at 0.05 mV.

19. Detector noise
------------------

The first cut gave 1.25 mV of noise at the comparator input at fast_hot and
85 C, against 0.5 mV, and the detector alone gave 0.82 mV of it: 0.65 mV from
its two 60 kOhm loads, 0.56 mV from its signal and replica pairs (about half
of that flicker noise) and 0.35 mV from its weak-inversion PMOS loads. Three
attempts were run on a transient of the balun, detector and first-cut filter
with a 3 us burst at -32 dBm, and on the noise bench, both at fast_hot. The
ratio of filter output rise to the detector's noise at the comparator input
was 18.5 in the first cut (15.2 mV over 0.82 mV).

* Pair devices of 40 um2 (w=20, l=2) at twice the current, with 24 kOhm
  loads, lowered the detector's noise to 0.44 mV but the rise fell to 5.8 mV.
  The larger gates detuned the balun (13.0 mV of carrier across the detector
  against 14.8 mV), and the larger source nodes took a greater part of the
  drive that the 0.29 pF coupling capacitors bring from the other output. The
  ratio was 13.
* At 20 um2 (w=10, l=2) the carrier came back to 14.3 mV but the ratio stayed
  at 18, because the source drive was still split.
* A sweep of width, length and coupling capacitor showed the coupling
  capacitor as the strongest lever. With w=10, l=1 at 0.5 uA and 2 pF
  couplers the ratio was 28.5 with 24 kOhm loads, against 27.0 for w=20, l=1
  at the same coupling, whose gates again pulled the carrier down to 14.2 mV.

The detector now uses w=10, l=1 pairs with 2 pF couplers and
strong-inversion PMOS loads (w=1, l=20). A fourth step with the redesigned
filter (note 21) raised the pair current by a fifth, to 0.6 uA a device from
a sixth bias unit, and lowered the loads to 15 kOhm. On the same transient
that gave a rise of 9.3 mV at slow_cold and 11.0 mV at fast_hot, and the
noise bench gave 0.484 mV at fast_hot and 85 C for the whole receiver, of
which the detector gave 0.39 mV and the filter 0.28 mV. The pairs' flicker
noise is still the detector's largest part. Its offset at the detector
output fell from 0.99 to 0.40 mV sigma over 20 samples at tt (operating
points, 18 kOhm loads, first-cut filter).

20. Detector load surplus
-------------------------

With nine PMOS units a side against two in the reference, the common-mode
diode was meant to take 12% of the load current, but at slow_cold it took
1%. The 5 um bias copy carries less than half of a 10 um signal device (2.1
times at fast_hot), and the reference diode sits at a higher drain voltage
than the loads. A lower surplus at another sample would starve the diode and
leave the output common mode undefined, so each side now has ten units.

21. Filter noise, offset and expansion
--------------------------------------

The first-cut filter gave 0.94 mV of the receiver's noise at fast_hot and
85 C, 0.56 mV of it from each NMOS sink on the first stage's signal nodes.
Its subthreshold load transconductors also expanded the gain from 20 at
balance to about 60 at 85 mV of output offset, so large offsets ran away.
Both stages now load their input pairs with high_po resistors, the limit of
source degeneration, and every current source sits on a common-mode node.
Stage one (low-threshold PMOS, w=1200, l=1, 3.0 uA) has gain 9.3 into
312 kOhm, with crossed floating MIMs for its pole, and stage two (a
degenerated pair at 0.75 uA) has gain 2.2 into 447 kOhm with one sink under
a common-mode loop. The filter_sweep bench gave 26.2, 25.1 and 26.4 dB at tt,
slow_cold and fast_hot, and a gain change over plus and minus 100 mV of
output offset of 9.3% at slow_cold against 126% before. The filter's share
of the noise is 0.28 mV, and it draws 4.71 uA at tt.

These attempts were run on the way, each on the noise bench at fast_hot.

* Resistor loads with a w=200, l=1.5 pair gave 0.33 mV, w=400, l=1 with
  less degeneration in stage two 0.31 mV, w=600, l=1 0.28 mV. A w=1200 pair
  at l=1.5 gave 0.29 mV and 0.5 dB more gain at fast_hot, and l=1 was kept.
* Resistor loads make the gain gm R, and the low-threshold pair's gm/ID
  falls 11 to 14% at slow_cold, which cost 2.2 to 2.4 dB there. The tails
  are now mirrored from a degenerated copy of the bias diode, which halves
  that loss for 0.25 uA taken from the first stage's tail.
* Weak-inversion low-threshold mirrors at l=1 gave 1.7 times where 1.5 was
  drawn at tt and 1.92 at fast_hot, so the tails are standard PMOS units.
* The input pair's body tied to its source left 0.10 V of margin at fast_hot
  and cut the first stage's gain by a fifth. The body is at vdd.
* Bias units of 4 um2 gave 6.8% tail sigma and 0.69 dB of gain sigma. Units
  of 32 and 16 um2 give 0.32 dB.
* The input-referred offset follows the pair's area: 0.61 mV sigma at
  600 um2, 0.42 mV at w=1200, l=1.5 and 0.33 mV at w=1200, l=1, over 20
  samples at tt.

The input pair's gate capacitance, about 1.8 pF a device, now loads the
detector output. The gain still falls by 1.1 dB at slow_cold.

22. Comparator output register
------------------------------

In the trim bench at tt, sample 13 stopped because the comparator decided 0
with 32 mV above its threshold, while a slow ramp through the same sample
flipped it 4.06 mV above the idle level, as trimmed. A step test showed the
latch deciding correctly at the first clock edge after the step, and the
master of the output register losing that decision at the falling edge, so
dout changed one clock late. Both inverters of clk switch in turn, and for a
moment the slave's pass gate and its keeper were both on, so the slave's old
value drove master_b back. The same held with a 1 ns step. Every changed
decision reached dout a clock late, which the trim's two-cycle bit reads
take as the previous decision. The four feedback inverters of the register
are now long (l=1), and the same step test gave dout at the first falling
edge.

23. Balun refit on the drawn detector
-------------------------------------

With the detector drawn and extracted, the balun's loss rose from 4.3 to
4.8 dB at tt and to 5.3 dB at slow_cold, and its amplitude imbalance to
0.30 dB at fast_hot. The seven capacitors and three shunts were fitted again
at the three corners together, on the extracted detector and on the balun's
own extraction with its capacitor sizes as parameters, by a Nelder-Mead
search over the balance, S11 and loss. The balun and match benches then gave
4.06, 4.00 and 4.66 dB of loss at tt, slow_cold and fast_hot, at most
0.16 dB and 1.1 deg of imbalance over 20 samples, and S11 of -15.5 dB at
worst.

24. Layout
----------

The five core blocks were drawn by the gdstk scripts in `layout/` and signed
off one by one (`signoff run signoff/CELL.toml`). These failures were met and
mended on the way.

* LVS refused every schematic that still held its estimated wire loads,
  because they are ideal capacitors. A drawn block's schematic carries none.
* The DAC's trim inverter had its two-contact PMOS with contacts closer than
  0.19 um and its poly contact 0.19 um from p+ diffusion, where Magic wants
  0.235 um. One poly select line a row would also have carried about 74
  times the gate area on its sidewalls against the kit's antenna limit of
  50, so every switch gate has its own contact to a local-interconnect line.
* The DAC step bench first read 0.737 mV for one step at slow_cold, because
  the default tolerance leaves up to about 0.5 mV on taps read in separate
  operating points. It now runs at reltol 1e-7. Its half step read 0.47 to
  0.48 mV, because selecting a row moves every tap by about 0.1 mV through
  that row's switches, so the half step is now read with the row held.
* In the detector a met4 port line crossed a source riser and shorted s1 and
  s2 to det_n, and the PMOS loads' well tap did not reach the supply. Pair
  devices split into two halves lost 4% of the rise, because a 5 um device
  carries less than half of a 10 um one in the kit's models, so the pairs are
  drawn whole, with xm1 and xm2 outside xm3 and xm4 on a shared centroid.
* The comparator's first layout tripped 30 to 60 mV off, with 3 fF of clock
  coupling onto ref_n. It was redrawn as a mirror image about its centre
  line, with the clock leaving on that line and the latch nodes evened to
  within 0.006 fF, and its offset fell from 6.1 mV to under 0.7 mV.
* The filter's long PMOS strips had diffusion more than 15 um from a tap,
  which failed the latch-up rule 239 times, so every row has a tap strip
  along its edge. Its first extraction lowered the first pole by 16%, because
  mid_p and mid_n ran on adjacent tracks with other mirror nets. Quiet tracks
  between them and mirrored capacitor tabs bring that to 13% at tt.
* Magic extracts the filter's 1200 um input devices as 240 fingers, and the
  current bench took 1.7 times as long. `layout/merge.py` merges the fingers
  of each multi-finger schematic device back into one, keeps every
  capacitor, and the receiver's benches use that netlist. On the noise bench
  at fast_hot the merged netlist gave 0.462 mV against 0.466 mV for Magic's.

25. Threshold after a move of supply or temperature
---------------------------------------------------

The supply-step case first moved the threshold of a part trimmed at 1.8 V
by -5 mV at 1.62 V, and trimming at 1.62 V moved it by +5 mV at 1.8 V, while
an operating point showed the idle level and the DAC's reference moving by
under 0.4 mV. Most of that was the register fault of note 22, whose late
decisions the threshold searches read as the previous one. With the register
mended, the case meets its rows at the nominal sample at every corner, and
so does the case that trims at 27 C and moves to -40 and 85 C.

With mismatch, the comparator still moves. A ramp through tt sample 1 put
its offset at about 85 mV at its input, and that offset grew by 9.4 mV from
1.8 to 1.62 V, while the same ramp without mismatch moved by 0.3 mV. The
offset comes from the latch's load and copy mirror (w=1, l=4, in weak
inversion), whose current mismatch the degenerated pairs' gain of 0.11 at
the sum nodes multiplies about nine times, some 22 mV sigma in all. Copies
of four times the area (w=2, l=8) brought sample 1 to 54 mV and its supply
move to 7.8 mV. A strong-inversion mirror is the next step. The trim
absorbs the offset itself, at the cost of up to 60 codes of the DAC's range.

26. Drawn comparator at slow_cold
---------------------------------

With the comparator drawn and extracted, its own decision bench got 2 of 6
decisions wrong at slow_cold within 0.5 mV of its trip point, and none at tt
or fast_hot, where its schematic got none wrong. The schematic with only the
13 extracted capacitors on latch_p and latch_n added gets the same 2 wrong,
and any one group of them gets 1, so the latch itself has no margin at
slow_cold. In the receiver's sign-off run at commit 2c80557 the receive bench
at slow_cold then saw DOUT rise once in silence, and at slow_cold the trim
reached 4.2 mV and 3 steps in sample 18 while samples 12 and 17 found a
falling step in their threshold searches. The receive bench at slow_cold had
decided correctly with the schematic comparator (silence 0, rise 10.5 mV).
The latch is not yet redesigned.

27. Comparator latch at slow_cold
---------------------------------

The decision bench first scored the edge at which the code moves again
2 ns later, which the trim never reads. Scoring the first and second edges
after a change instead left the drawn latch of note 26 with the same 2
wrong decisions at slow_cold, so the scoring was kept as it was.

A ramp of the filter side through the trip point, 0.2 mV a clock, in the
trim bench's steps (25 ns at most, markers through the first 50 ns after
each edge), showed what the decisions do. With the drawn latch at
slow_cold, the decisions alternated over a band of about 3 mV. The cross
pair's threshold there is about as far below vdd as the inverters' trip
point, so the nodes reach the inverters before the pair regenerates, and
the hold latch keeps whatever the last edge left.

Three attempts were made on the extracted netlist of that drawing.

* The cross pair in low-threshold PMOS (w=0.42, l=0.5). Clean at slow_cold
  and tt, with up and down trips 0.2 to 0.4 mV apart, but a band of 0.6 mV
  at fast_hot.
* That pair with the set and clear inverters' NMOS 1 um long, which lowers
  their trip point. Bands reappeared at tt and slow_cold, and the trip
  moved by 4 mV at fast_hot.
* The inverters alone lengthened. A band of about 3 mV at slow_cold, as
  before.

The low-threshold pair made 1 um long was kept. Its ramps are clean at
slow_cold and tt, and at fast_hot it leaves a band of 0.4 mV, as the
unchanged latch does there. Drawn with an lvtn implant over the pair and
extracted, the comparator gets no decision wrong at any of the three
corners, and its trip point lies within 0.7 mV of the DAC's threshold. In
runs of the receiver's benches at slow_cold on the drawn core (signoff sim,
on the work tree before the commit that brought this change), the receive
bench decided correctly (rise 9.95 mV), and all 20 trim samples met their
rows, at most 0.89 mV and 1 step, where samples 12, 17 and 18 had failed.

A double-tail latch was also tried, with copies that draw current only
while clk is high, so both integrator nodes fall to vss every cycle, and
with strong-inversion load and copy mirrors (l=20). With 1 ns steps it got
no decision wrong at any corner, on its schematic and on its drawing, and
its random offset fell from 19.7 to 11.2 mV sigma over 12 samples at tt.
But with regeneration in picoseconds to nanoseconds, any step over about
1 ns left its decisions to the solver. Longer latch devices, capacitors on
its outputs, the gear method and a reltol of 1e-4 did not change that. The
trim and receive benches step 25 ns between their markers, and 1 ns steps
would make the trim row run for hours. That latch is kept on the branch
comparator-double-tail.

28. DAC settling after a code change
------------------------------------

The new settling bench moves the code from 128 to 192, the search's
largest jump, and back, and reads the threshold at the next rising edge
against its value ten clocks later. With the drawn DAC, 0.65 to 1.19 mV is
left after the jump up, over the three corners. Every column line moves by
64 steps, and the charge that the sixteen lines draw (about 18 fF each as
drawn) returns through the string, whose own RC is near 0.5 us. The jump
back to code 128 leaves nothing, because ref_n sits on the same tap. The
first bit of a search can therefore be decided against a threshold up to
1.2 mV low when the idle level lies close to code 192. The reservoir at the
foot of the string holds every tap's common level but not the taps above
it. A scratch run with 2 pF more at the string's top and at its mid tap of
the extraction lowered the residue of a 100-to-200 jump only from 1.96 to
1.10 mV, because the top is fed by a current source and any charge drawn
there returns through the whole string.

The fix changes the order of the two selects. The column selects now drive
the tap switches, so each row has its own line that holds the row's tap in
the selected column, and sixteen row select switches join one line to
ref_p. A row change, which makes the search's largest jumps, then swings
only ref_p. The row lines move only when the column changes, by at most 15
steps with the even rows against the odd ones, so their charge stays local
to the string. Every path still has two minimum NMOS switches, and the DAC
still holds 272 of them. The bench now also moves the code from 160 to 176
and back, which swings every row line by 15 steps. In ``signoff run
signoff/dac.toml`` on the redrawn DAC, at most 0.066 mV is left after one
clock (128 to 192 at slow_cold), against 1.19 mV before. The 160-to-176
jump leaves 0.013 mV at slow_cold (``signoff sim`` of the same bench).

29. Crossings on the drawn core
-------------------------------

``make crossings`` ran again with the detector, filter and comparator added
to its drawn blocks, on commit a576d21 with that change to its
configuration. Every one of its 54 figures was met. The closest is the
filter-offset case at fast_hot_low_supply, 8.10 mV against 8 mV. Its
comparator still had the standard-threshold cross pair of note 27, but
none of its benches clocks the comparator. It ran once more on commit
eedb783, with the DAC of note 28, and again met all 54 figures with the
same closest case; the stability margins moved by at most 0.03 deg.

30. Trim under a carrier
------------------------

``make carrier-trim`` ran once at tt, on commit a576d21 with the target's
files added, so with the comparator's earlier cross pair. Under a continuous
-32 dBm carrier from the fall of TEST, the trim latched the best code that
the searches found without a carrier (0 steps), with a threshold error of
0.39 mV, so the carrier did not move the trim's code. The
run took 2.0 hours while other simulations shared the machine, against
about 75 minutes estimated alone.

31. Comparator supply current
-----------------------------

The comparator draws about 0.95 uA at tt against its 0.6 uA share of the
receiver's current. Its latch copies mirror the preamplifier loads at all
times, so while clk is low each copy sinks its full current through its
precharge device, and while clk is high the copy under the node that stays
high sinks its current through the cross pair. Four attempts were run, and
none is in the design.

* A clocked NMOS at each copy's source. While clk was low the copies'
  sources drifted up to about 0.15 V, and their fall at each rising edge
  pulled the sum nodes down by about 40 mV at slow_cold. On the extracted
  comparator the latch nodes then reached 0.9 V 72 ns after the edge,
  against 49 ns before, and the ``decide`` bench got 1 decision wrong at tt
  and 2 at slow_cold.
* Clocked NMOS switches between each latch node and its copy's drain
  (xstart_p, xstart_n), so the copy's source stays at vss and the copy
  stops once its drain has emptied. The comparator's current fell to
  0.718 uA. With the earlier DAC, ``signoff run signoff/comparator.toml``
  passed DRC, LVS and the decision row at all three corners. With the DAC
  of note 28 the decision row got 1 wrong at fast_hot, the first decision
  at code 129 after two at code 128. A sweep of the filter side between the
  thresholds of codes 129 and 128, in tenths of a step, found that wrong
  decision at half a step only, and one more at an unscored edge a fifth of
  a step under the trip point. The unchanged latch made no wrong decision
  from a tenth to seven tenths of a step in the same sweep.
* With those switches, an NMOS in series, its gate on the opposite latch
  node, that stops the copy under the high node once the other node has
  fallen (schematic). 0.648 uA, but 3 wrong decisions at fast_hot and the
  trip point 52 mV from the threshold.
* The same with the set and clear inverters' PMOS 1 um long (schematic).
  0.562 uA, no wrong decision at slow_cold, but 2 wrong at fast_hot and the
  trip point 5.6 mV from the threshold.

The figures below come from the runs named beside them, on the work tree of
the second attempt with the earlier DAC. The comparator's own current was
taken from a transient of its schematic alone at tt, with the bias block and
the DAC's schematic on a separate supply and the filter side held 5 mV
either side of ref_n, averaged over ten clock periods. The receiver's
figures come from ``signoff sim`` on ``signoff/lufbal.toml`` and
``signoff/cases.toml`` at tt with the drawn blocks extracted.

==================================  ========  ========  ====================
Figure                              Before    Switches  Run
==================================  ========  ========  ====================
Comparator supply current, tt       0.946 uA  0.718 uA  comparator transient
Receiver supply current, tt         10.55 uA  10.32 uA  ``current``
Threshold error, worse of two, tt             0.23 mV   ``trim --samples 2``
Code error, worse of two, tt                  0 steps   ``trim --samples 2``
Tie case, filter output change, tt            0.13 mV   ``case_tie``
==================================  ========  ========  ====================

With the drain switches the comparator draws 0.50 uA while clk is low,
which is the reference and the four tails, and 0.70 uA while clk is high
after the decision. Each rising edge adds about 80 fC, of which about 35 fC
flows while the falling latch node passes the set or clear inverter. A ramp
of the filter side through the trip point at slow_cold, in the trim bench's
steps as in note 27, found one rise of the decision on the way up, but on
the way down the decision fell, rose and fell again over 0.4 mV.

The comparator therefore stays at 0.95 uA. The receiver's supply current
meets its limit, and the comparator's share stays open in the pending list.

32. Supply step over mismatch
-----------------------------

The supply-step case meets its rows on the nominal sample at every corner,
but ``signoff sim signoff/cases.toml case_supply_step --corner tt --samples
4`` on commit 8be078f found a threshold moved by up to 3.80 mV at 1.98 V
(sample 2) and 1.20 mV at 1.62 V, against 1.5 mV. Samples 1, 3 and 4 left at
most 0.61, 0.77 and 1.67 mV.

Operating points of sample 2 with the tie on and its trimmed code 85 set
split the move. The filter's idle level, -32.86 mV at 1.8 V, moved by
-1.42 mV at 1.98 V and +1.47 mV at 1.62 V, about 4% of itself, while the
DAC's threshold moved by under 0.1 mV. At 1.62 V the idle level explains
the whole move of -1.53 mV. At 1.98 V about 2 mV more comes from the
comparator's decision itself.

The comparator alone moves far less. Over 12 mismatch samples of the
comparator's schematic at tt, with offsets up to 40 mV, its trip point moved
by at most 0.25 mV at 1.62 V and 0.75 mV at 1.98 V on the ``decide`` bench,
and threshold shifts of single devices gave the same offset at all three
supplies. Its offset is set by the weak-inversion load and copy mirror,
whose threshold mismatch reaches the input about six times larger, some
20 mV sigma of the 21.9 mV in all. Three attempts to lower it are on
record: copies of four times the area (note 25), the double-tail latch with
l=20 mirrors (note 27), and loads and copies of w=0.42, l=10 on the
schematic, which lowered the sigma to 16.8 mV over the same 12 samples and
kept the decisions right at the three corners, but left the supply move
unchanged. None of them is in the design, because the move comes mostly
from the filter's idle level and the decision at the high supply.

The planned retrim every 2^20 cycles trims again at the new supply, so a
supply step then leaves this error for at most 0.66 s. Until the sequencer
has it, the case over mismatch stays open in the pending list.

33. Maximum step of the trim searches
-------------------------------------

The trim's searches and its TEST trim run carry no carrier, so a run of the
trim bench at tt raised their 25 ns maximum step to 100 and 300 ns, with KLU
in both. Sample 1 took 21% less CPU time with the same codes and threshold
error, but sample 2 took only 3% less, and its threshold at the trimmed code
moved by 0.094 mV, three steps of the offset search. The marker pulses put
eleven breakpoints in every clock period, and these set most of the time
points whatever the maximum step. The step stays at 25 ns.

34. Comparator decision noise
-----------------------------

The first drawn comparator added about 3.1 mV rms of its own to every
decision at fast_hot and 85 C, because its strong-inversion pairs (0.69 uS)
worked into weak-inversion diode loads (4 uS) over a 30 MHz bandwidth. The
preamplifier was redesigned so that its pairs set the noise, with a gain
near 4 ahead of the latch and a pole near 1 MHz. The attempts below were
run on the comparator's schematic with the DAC's schematic and the bias
block, in scratch decks that are not kept. Their noise is the `.noise` of
the preamplifier output from 1 kHz to 10 MHz divided by its gain at 1 kHz,
at 85 C at fast_hot and at each corner's own temperature elsewhere.

* Sinks with their gates on the sense resistors' centre, without source
  resistors (w=0.42, l=8). 0.51 mV at tt, of which each sink gave 0.30 mV
  at the input, half of it flicker. The sum nodes sat at 0.75 V, which left
  the low-threshold pairs 0.11 V of drain-source voltage.
* Standard-threshold pairs on shared tails with series degeneration, into
  plain resistor loads to vss. 0.23 to 0.29 mV, but the sum nodes' level is
  then the PTAT current times a high_po resistor, 0.37 V at slow_cold and
  0.75 V at fast_hot, too low at slow_cold for the NMOS copies of the latch.
* Sinks with 1 MOhm source resistors and the sense resistors between the
  sum nodes. The level holds at 0.79 to 0.95 V and the noise at 0.21 to
  0.27 mV. With clocked switches at the copies' drains and resistors of
  their own at their sources, the resistors' capacitance took the latch
  nodes' charge at each rising edge, and every decision came out 1 for
  inputs of plus and minus 20 mV.
* The same copies returned through the sinks' source resistors. The
  decisions alternated at every edge whatever the input, because the
  losing side's copy kept its current through the high phase and raised its
  sink's source, so the next decision went the other way.
* Copies that conduct at all times on source resistors of their own, three
  times the sinks', as in the design. Decisions of plus and minus 0.3 mV
  after two of the other sign come out right at all three corners.

Two more faults were found on the way. A single w=12 tail device mirrored
the w=4 reference by 2.86 rather than 3, from the kit's narrow-width shift,
so every tail and the reference are now units of w=2, l=5. With copies of
0.08 uA the latch nodes fall slowly through the set and clear inverters'
trip point, whose crowbar current raised the comparator's average from
0.67 uA static to 0.95 uA. Those inverters at l=0.5 bring it to 0.76 uA at
tt, from a transient of ten clock periods with plus and minus 0.3 mV at the
input.

The pole is set by the sense resistors' own capacitance, the pairs' drains
and the copies' gates, which place it at 0.81, 1.02 and 1.34 MHz at
slow_cold, tt and fast_hot. A MIM capacitor at the sum nodes would lower
slow_cold further, and copies of w=0.5, l=2 raised slow_cold only to
0.86 MHz while fast_hot's noise rose to 0.313 mV, so neither is used. The
gain is 3.7, 4.1 and 4.5, and at plus and minus 130 mV at slow_cold the
small-signal gain falls to about a third of its value at balance, where
both pairs stand at the same point.

The latch's own noise is estimated from its integrating nodes. The copies'
source resistors (3 MOhm) set their current noise near 4kT/R, and over the
75 ns that a latch node takes to fall by the cross pair's threshold the two
copies leave a charge of about 22 aC rms. The input moves that charge by
about 94 fC a volt (a copy's 0.31 uS through the gain of 4, over the same
time), so the copies come to about 0.24 mV at the input. The nodes' kT/C
(about 10 fF) adds about 0.11 mV. Together about 0.26 mV, close to the
preamplifier's own 0.30 mV and not under a third of it, so this stays open
in the pending list. Lower copy resistors or larger latch nodes would bring
it down at the cost of current or of time to decide.

35. Decision two cycles after a code change
-------------------------------------------

The sequencer changed the code at one rising edge and read the decision of
the next. With a 1 MHz pole at the comparator's preamplifier a 64 mV jump
leaves 3 to 5 mV one clock later, so the sequencer now reads the decision
of the second edge after a change, three cycles a bit. The trim bench's
searches read their decisions the same way. A trim of two searches then
ends about 42 us after TEST falls, against 32 us before.

With the search's largest jump, from code 128 to 192 and back, and the
filter side held midway between them, the preamplifier output at the
deciding edge, referred to the input by its gain, was 0.117, 0.447 and
0.058 mV from its settled value at tt, slow_cold and fast_hot (``signoff
sim signoff/dac.toml dac_settle``, extracted DAC with the comparator's
schematic), against a quarter step. At slow_cold the pole sits at 0.81 MHz
and the tail current is at its least, so the jump settles with a time
constant near 250 ns. The row stays open in the pending list. The filter
side moved by at most 0.029 mV at those edges.

36. Supply and temperature cases over mismatch
----------------------------------------------

``make mismatch-cases`` ran the supply-step and temperature cases over 8
mismatch samples at tt, on commit e762f5d with the drawn blocks extracted
(``signoff run signoff/mismatch/mismatch.toml -j 3``, beside the CI run of
the same design). Each sample trims at 1.8 V and 27 C and then searches the
threshold of its trimmed code at the new supply or temperature.

The threshold errors at 1.62 and 1.98 V were at most 1.55 and 1.52 mV, both
in sample 2, and at most 1.02 and 1.45 mV in the other seven. Sample 2 has
the largest idle level of the eight (-32.9 mV at the filter output), and
note 32 found its idle level moving by about 1.4 mV either way with the
supply. With the first comparator the same sample left 1.20 and 3.80 mV, so
the comparator's share of the move at 1.98 V is gone.

The temperature case moved further. At -40 C and 85 C the errors were
2.58 and 1.11 mV in sample 1, 5.77 and 3.80 mV in sample 2, 1.39 and
0.64 mV in sample 3, and 2.02 and 2.48 mV in sample 4. Samples 5 to 8 stayed
within 1.36 mV at both ends. The move grows with the idle level (sample 2 at -32.9 mV, sample 4
at -10.9 mV), so it follows the filter's offset, whose gain and load
resistors move with temperature, and not the comparator, whose offset sigma
is now 3.8 mV. A part trimmed once at 27 C therefore keeps up to about a
fifth of its idle offset as threshold error at the ends of the range. The
retrim every 2^20 cycles, which the sequencer does not have yet, trims again
at the new temperature. The samples that miss stay in the pending list with
their figures. That run ended SIGNOFF FAIL on these four rows, because
they were not yet in the pending list.

With the comparator of note 37, ``make mismatch-cases`` was run again on
commit 0f63d12 (``signoff run signoff/mismatch/mismatch.toml -j 8``, alone
on the machine). At 1.62 V all eight samples stayed within 1.24 mV. At
1.98 V sample 2 left 1.77 mV and the other seven at most 0.99 mV. At -40 C
samples 1, 2, 4, 6 and 8 left 3.02, 2.08, 2.08, 1.52 and 1.77 mV, and at
85 C samples 4, 5 and 8 left 2.05, 1.77 and 1.52 mV; the rest stayed within
1.11 mV. Sample 2's move at -40 C fell from 5.77 to 2.08 mV, while samples
5, 6 and 8, within 1.36 mV before, now miss by up to 0.27 mV. A decision
near the threshold moves by up to about a code with the time points (note
38), which is of the order of those changes. The retrim remains the fix.

37. Trim at slow_cold with the redesigned comparator
----------------------------------------------------

In the CI run of e08664c the trim rows failed at slow_cold on 7 of 20
samples, while all 20 samples at tt and at fast_hot met them. Sample 3 gave
no figure, because two threshold searches a code apart found the same
threshold. Samples 5, 6 and 8 reported swept best codes 33 to 105 steps from
the trimmed code, and samples 10, 13 and 16 left 2.0 to 12.0 mV.

Cause. Sample 10's searches were run again from that CI run's own deck,
four decisions at code 131, with the comparator's nodes written out. At
+16 mV the comparator's input stood 5 mV over its threshold, the latch took
latch_p down as it should, but set reached only 0.57 V 300 ns after the
rising edge, and the clock fell at 312 ns before the hold latch took it, so
the hold latch kept the last decision. In scratch transients with 1 ns
steps and plus and minus 1 mV at the input, the drawn comparator's winning
node reached the inverter's trip point 294 to 300 ns after the edge at
slow_cold (211 ns at tt) against 128 ns for its schematic. The drawn latch
nodes carry about 5 fF of wiring each, and each copy's 0.05 uA at slow_cold
takes them down by 3.5 mV/ns. Near the threshold the decision was often
not taken at all, and the search read the decision before.

Attempts, each in scratch decks from the extracted comparator with the
DAC's schematic and the bias block, not kept:

* Copies of w=1, l=2 on 1.5 MOhm, two thirds of the sink's W/L, 0.17 uA at
  tt (the design). The winning node reaches the trip point in 156 to
  189 ns at slow_cold and 106 to 110 ns at tt, with mismatch samples 3
  and 10 at slow_cold 168 to 180 ns. The trim bench on the same seven
  samples at slow_cold then left code errors of 0 to 3 steps and threshold
  errors up to 2.48 mV: four of seven still failed.
* A slow input ramp (plus and minus 3 mV over 40 edges and back) showed a
  memory: the sum nodes' difference just before an edge moved with the
  last decision by 3.1 mV at slow_cold and 5.4 mV at tt, 0.79 and 1.25 mV at
  the input, against 0.20 and 0.28 mV for the first drawn latch. When the
  winning node falls, its copy leaves saturation and its gate takes charge
  from its sum node; the precharge gives it back at the falling edge. A
  latch that decides at 300 ns gives it back 12 ns later, one that decides
  at 110 ns about 200 ns later, and the rest of the kick has not decayed by
  the next edge.
* Neutralising devices on the same half, gate on the sum node and channel
  on set, cancel the kick in time with the decision. w=1, l=1.5 left
  -0.61, -0.45 and -0.22 mV at slow_cold, tt and fast_hot, and w=0.75,
  l=1.5 left -0.25, +0.02 and +0.26 mV: the inverter's timing moves the
  balance with corner.
* Neutralising devices across the halves, a copy's gate area on the other
  half's latch node (w=1, l=1.5, the design): -0.04, +0.02 and +0.12 mV in
  the scratch netlist, and on the drawn comparator with them 0.030, 0.038
  and 0.133 mV. They add capacitance to the latch nodes, so the winning node
  now takes 208 to 216 ns at slow_cold and 142 to 152 ns at tt in that
  deck, and the decision bench's new row reads 222, 153 and 122 ns at
  slow_cold, tt and fast_hot against 250.

With both changes the trim bench (10 ns steps, note 38) met both rows on
samples 3, 5, 8, 10 and 13 at slow_cold, with at most 1 code step and
0.98 mV, and on sample 1 at tt and at fast_hot (scratch runs of
benches/trim.py on those samples' CI decks with the comparator's new
extraction). In the CI run of b43dbaa all 60 samples met both rows, with
at most 0.77 mV (fast_hot sample 17) and 1 step (tt sample 18, fast_hot
samples 5, 9 and 17, slow_cold sample 9). comparator_noise at fast_hot and 85 C is 0.281 mV, and the
preamplifier residue of the settling bench at slow_cold fell from 0.447 to
0.380 mV, both from signoff sim runs. The drawn comparator draws 1.22 uA
at tt in the scratch transient with plus and minus 1 mV at its input, most
of it crowbar current in the set and clear inverters while the winning
node falls through their trip point, against 0.8 uA aimed at; that stays
open in the pending list.

The latch's own noise was estimated again for these copies, by hand from
note 34's method. A scratch transient of the drawn comparator at tt (1 ns
steps, plus and minus 1 mV at its input) put the losing latch node's lowest
point 59 to 63 ns after the rising edge, 0.49 V below the supply, which
with the copies' 0.17 uA makes about 21 fF a node. Each copy on its 1.5
MOhm source resistor has a gm of about 0.55 uS (gm times R near 5, from
the moderate-inversion expression, not from an operating point), and its
current noise is near the resistor's 4kT/R. Over 60 ns the two copies
leave about 23 aC rms, against 135 fC a volt at the input through the
preamplifier's gain of 4.1, which is 0.17 mV. The nodes' kT/C adds about
0.10 mV. Together about 0.20 mV at the comparator input, against the
preamplifier's own 0.28 mV, so the latch is still not under a third of it.
Since the input-referred figure goes as the square root of R over the
integration time, divided by the gain, a third would take a preamplifier
gain near 9 or a latch about five times slower, which the 312 ns high
phase at slow_cold does not allow. It stays open in the pending list.

38. Maximum step of the benches that clock the comparator
---------------------------------------------------------

The same ramp, on the drawn comparator with the trim bench's time steps
(5 ns, at most 25 ns, with its marker pulses), gave decisions that flipped
back and forth well away from the threshold at tt and slow_cold, while
steps of at most 1 ns, 10 ns and 15 ns gave one clean flip each way. The
latch integrates and regenerates 100 to 220 ns after the rising edge, in
the stretch where the 25 ns maximum step held. The trim, receive, current
and the two project-case decks now step at most 10 ns. On sample 1 at tt
the trim bench took 5.97 CPU-minutes against 4.80 with 25 ns steps, on the
same loaded machine.

The marker pulses that put breakpoints through the first 50 ns after each
rising edge (note 27's latch) are gone from the trim, receive and current
decks. The ramp gave one clean flip each way without them at 10 ns at all
three corners. On sample 2 at tt the trim bench took 5.85 CPU-minutes
without them against 7.02 with them, and left 0.17 and 0.05 mV; sample 3 at
slow_cold left 0.02 mV and no step without them, against 0.98 mV and one
step with them. A decision near the threshold still moves by up to about a
code with the time points, so the trim rows keep their margin by that
much. The power-up trim now also steps at most 10 ns through its wait.

39. CI time of the trim and the filter-offset case
--------------------------------------------------

The CI run of b43dbaa took 95 minutes against the 40 aimed at. The trim
bench's 60 samples take most of it, and each sample is two ngspice runs of
the whole receiver: the TEST trim (about 45 us at tt, 6479 time points,
22691 Newton iterations) and the held transient of the searches. A rusage
of the trim run on sample 1 at tt (the CI deck) put 71% of its 111 s in
the device loads, about 3.5 ms an iteration. Of the receiver's 470 or so
MOSFETs, 277 are the DAC's switches. The points are set by the 10 ns
maximum step (note 38), not by the latch's edges.

Levers measured, each on sample 1 at tt with the netlists of that CI run,
side by side on this machine with other runs:

- Save lists. The trim run kept every node at every point. With only the
  nodes that it reads saved, the run took 111 s against 126 s, with the same
  code bits and idle level, and 378 MB against 534 MB. The searches session
  saves only the filter output and the comparator's output. Kept. The
  receive deck, a batch run without a control section, showed no change
  (21.9 against 21.6 minutes, the same memory), so it was left as it was.
- First bracket of the threshold searches. Each search bracketed plus and
  minus 32 mV and took 13 decisions. It now brackets -4 to 12 mV, which
  holds the 4 mV target with room for the trim's error, and widens to 32 mV
  on the side where the threshold lies beyond it. It takes 11 decisions on
  the same grid of 0.031 mV, so the figures are unchanged: code 152, 0.2344
  mV, 24 decisions against 28. With both changes the sample took 260 s
  against 293 s, both beside two receive runs.
- Device bypass (`.option bypass=1`). The trim run took 92 s against 111 s,
  but the idle level with the tie on moved from 17.23 to 16.81 mV, more
  than the searches resolve, so it was not kept.

The filter-offset case spent a fifth of its time before its burst. Every
point of its DC sweep failed the plain Newton solve and took ngspice's true
gmin stepping, about 2200 iterations each (84 of 84 solves in a copy of the
slow_cold deck with a 0.3 us burst). Iteration limits of 500 did not avoid
it, and the bias block alone needs gmin stepping too. The sweep now steps 2
mV in place of 0.5 mV. That copy took 3.5 minutes against 7.3, and the
corrected offset moved from 5.09956 to 5.09955 mV, with the same idle level
and rise.

At 260 s a sample beside other runs, the 60 samples were about 260
CPU-minutes, over 32 minutes on 8 cores before the three receive runs
(about 22 minutes each) and the project cases, so CI could not reach 40
minutes in the runs of that time. The CI run of bc0dbb4, with the same
netlists and no other simulation beside it, took 0.86 to 1.36 minutes a
trim sample and 1246 s in all, within the 30 minutes aimed at; its bench
times are in the README's section on bench times.

45. Hold repair on the reset in the sequencer's flow
----------------------------------------------------

The first run of the OpenROAD flow stopped in clock tree synthesis. Its
timing repair found 80 hold violations, the worst -312.8 ns at a NAND into
which synthesis had folded RST_N and CLK to form the enable latch's gate,
inserted 138 buffers and stopped at the buffer limit (RSZ-0060). RST_N and
TEST had been constrained as ordinary inputs against CLK with a minimum
delay of 0, so OpenSTA checked RST_N at that NAND as a clock-gating signal,
against the falling edge half a period later. That check is false for an
asynchronous reset. RST_N and TEST now carry a maximum delay of 125 ns to
every register and gate, ignoring clock latency, and no hold check, and
DOUT is timed against the falling edge on which the comparator's register
changes it. The flow then finds no hold violation to repair.

46. Logic current of the sequencer's clock tree
-----------------------------------------------

The first routed run gave 6.90 uW at tt in the flow's power report, 3.83 uA
at 1.8 V, with the gated clock at full activity. A separate OpenROAD session
on the same layout with the gated clock stopped, as it is while receiving,
gave 1.22 uW (0.68 uA), of which the clock network drew 0.96 uW. The tree
builder had used clkbuf_16 cells, eight of them for 39 registers and three
of those ahead of the gate, where they toggle at 1.6 MHz whether a trim runs
or not. With the transistors' 10.323 uA only 0.68 uA is left under the 11
uA limit. The tree is now built from clkbuf_2 cells, and the flow's final
report takes the gated clock as stopped (`-density 0`, because `-activity
0` stops OpenSTA with a domain error). The logic estimate is 0.2689 uA while
receiving, and about 2.7 uA during a trim.

47. Current goal of the receiver and the logic
----------------------------------------------

The CI run of 8278572 on a clean clone ended with exit 1 after 7128 s on
one error alone: the goal that adds the logic's current estimate to the
transistors' named the benches' figures (current.idd_ua and
flow.logic_current_ua), while a goal adds the rows of the run. Every spec
row that was built was met, and both planted faults were caught. The
estimate now has a project row of its own, logic_current, at most 0.7 uA
(what the plan's 10.3 uA analog total leaves under 11 uA), and the goal adds
spec.supply_current and spec.logic_current. In the CI run of cc7ddb5 the
goal passed at 10.59 uA.

50. Second pole of the model's filter
-------------------------------------

The model steps its filter at 31.25 ns, a twentieth of a clock period. The
first cut stepped both poles as if each were driven by a level held over
the step, but the second pole is driven by the first one's output, which
moves within the step. Its step response then ran about half a step ahead
of the two-pole answer, 3.5% high at 0.65 us. The second pole is now
stepped for a drive that moves linearly over the step, which brings the
response within 0.2% from the third step on, and the filter noise is scaled
by the sum of the squared impulse response of the same recursion. The
first run at tt used the earlier recursion and gave the same recovered
share and trim figures.

51. Strong signals in the model
-------------------------------

The first sensitivity search walked down from -20 dBm and stopped at its
first miss, which came at once. At -20 dBm the model's filter output rises
by 204 mV, and the two poles (192 and 205 kHz at tt) leave about 6 mV of a
one's tail at the last clock edge of a following zero, above the threshold
4 mV over idle. The search now walks down from -32 dBm for the sensitivity
and up from it for `overload_dbm`, the greatest power at which 99% of the
patterns are still recovered (-22.5 dBm at tt). The model's filter is
linear, while the transistor filter compresses past about 100 mV of
output, so the model does not bound the real upper level. The
specification sets no upper level.
