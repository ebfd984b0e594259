.. ===========================================================================
.. design_review.rst     Review findings on the receiver plan
.. ===========================================================================

Design review
=============

1. Scope
--------

The plan was read by reviewers who had no part in it, against the
specification, and each finding below was shown with a concrete failing case.
A second reading of the plan added findings K to M. The first transistor cut
was then run and read (findings O to Q), and the revised plan was read once
more by a reviewer with no part in it (findings R to W). The drawn DAC
added finding X, and the supply-step case over mismatch finding Y. A
reading of the drawn core by a reviewer with no part in it added findings Z
to AB. The table gives the fix now
in the design, the run that covers each finding, and its status at the last
sign-off run named in the README.

2. Findings
-----------

The findings and their status are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 16 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - A
     - With Q = 10 coils the equal-value balun misses the 0.5 dB balance row
       by itself (0.56 to 0.88 dB over the capacitor corners).
     - fatal
     - Loss-compensating shunts at the primary nodes, output Cs returned to
       ret, both output networks fitted at all three corners.
     - balun bench, three corners, 20 samples
     - met on the extracted balun, see the README's results
   * - B
     - Balun loss and an early last clock edge leave the filter output under
       8 mV at 85 C.
     - fatal
     - Loss budgeted at the fitted 4.0 to 4.5 dB, PTAT detector current, the
       receive bench puts the last edge 2.375 us into the burst.
     - receive at every corner
     - see the README's results
   * - C
     - A ratiometric DAC step stores the offset as codes, so a supply step
       after trim moves the threshold.
     - serious
     - String fed by a supply-independent, temperature-compensated current.
     - project case with VDD stepped after trim
     - string current built; case met at the nominal sample, open with
       mismatch, see the pending list
   * - D
     - A DC tie on the detector gates releases charge on opening and passes a
       carrier during trim.
     - serious
     - Tie as an RF shunt across rf_p and rf_n, both ends at ret; 17.9 dB at
       ss, 1.62 V and -40 C; the search repeats until two codes agree.
     - receive prints the idle level before and after TRIM_DONE; project case
       with the tie under a burst
     - shunt built; burst case met; carrier trim met at tt, see
       doc/carrier_trim.rst
   * - E
     - Subthreshold comparator pairs are linear to about 54 mV at -40 C, so
       the four added codes change weight at large offsets.
     - serious
     - Strong-inversion degenerated pairs with equal tails.
     - trim at slow_cold; project case with 5 mV held at the filter input
     - pairs built; case met, see the cases configuration
   * - F
     - The first filter stage's noise line is full before flicker noise.
     - serious
     - Large first-stage inputs (210 um2), detector devices of 10 um2, no
       gate-bias resistors.
     - noise at 85 C
     - met on the extracted core, see the README's results
   * - G
     - A power-up wait sized by the start-up row leaves the bias short of the
       trim's precision.
     - serious
     - 512-cycle wait after reset, repeated search, benches trim on TEST.
     - project case, power-up trim at slow_cold against the TEST trim
     - wait built; see the cases configuration
   * - H
     - Detector sources on current sinks pin the mean current, so the
       envelope decays within a burst.
     - serious
     - Sources returned through 20 kOhm, gates at the bias through the coil
       secondaries.
     - receive reads the filter output at the end of the burst
     - built
   * - I
     - A receive deck with a 20 ps step everywhere needs millions of points.
     - serious
     - Explicit maximum step, breakpoints at carrier rate during the burst
       only, trim from TEST, searches in one held simulator session.
     - bench times in the README
     - built
   * - J
     - The balun had no mid or open port and the test multiplexer no supply.
     - minor
     - Ports added.
     - netlist reading
     - closed
   * - K
     - A part trimmed at 27 C and cooled to -40 C keeps a threshold that has
       moved with the DAC step and the offset's temperature coefficient.
     - serious
     - Not fixed yet. A periodic retrim from a slow timer is the candidate.
     - project case, trim at 27 C, then the threshold at -40 C and 85 C
       without a new trim
     - case met at the nominal sample; the model's case, with and without
       a retrim, met at tt; retrim not built in the sequencer
   * - L
     - Subthreshold filter transconductors cannot carry a 3 sigma offset at
       the filter output without losing gain or clipping.
     - serious
     - Resistor-loaded filter stages, which cannot expand.
     - filter_sweep rows; burst case with plus and minus 90 mV of idle
       offset at the filter output
     - met, see the README's results and the cases configuration
   * - M
     - The trim budget has no noise term, and single comparisons with the
       filter's noise can latch a threshold 1 mV off.
     - serious
     - Not fixed yet. Average searches or comparisons, and run the trim with
       noise in the model.
     - model trim with noise, then pattern recovery on its threshold
     - model built; at tt 200 trims with noise left at most 1.00 mV and the
       worst of them recovered 100% of the patterns; other corners not run,
       see the pending list
   * - N
     - The plan moves ref_n down by half a step during the search. The
       search keeps the highest code whose threshold lies under the idle
       level, so that centres the trimmed threshold on idle plus 3 mV, not
       4 mV.
     - serious
     - ref_n moves up by half a step (tap 128.5) while trim is high.
     - trim at every corner
     - fixed; the trim rows are met, see the README's results
   * - O
     - Noise of 1.12 to 1.25 mV at the comparator input at 85 C, mostly from
       the filter's NMOS sinks and the detector's loads and pairs.
     - serious
     - Detector pairs at 0.6 uA with 2 pF couplers, strong-inversion PMOS
       loads and 15 kOhm resistors; resistor-loaded filter stages with every
       current source on a common-mode node.
     - noise at every corner, printing the five largest shares
     - see the README's results
   * - P
     - Idle levels of -62 to +73 mV at the filter output, and two samples at
       every corner beyond the DAC range because the load transconductors
       expand the gain.
     - serious
     - Detector offset 0.40 mV sigma, filter input offset 0.33 mV sigma,
       resistor loads that cannot expand.
     - trim over 20 samples at every corner; filter_sweep rows at slow_cold
       and fast_hot; large-offset case
     - see the README's results
   * - Q
     - The trim bench and the start-up deck wired the blocks a second time.
     - minor
     - The top level is split into RF, channel and decision parts, which
       every bench places with the bias block.
     - netlist reading
     - closed
   * - R
     - A 20-bit retrim counter on the ungated clock would draw about 0.8 uA.
     - serious
     - The flow's power estimate at tt is added to the transistors' supply
       current in a goal of 11 uA. The retrim timer itself (a short
       prescaler into a gated slow counter) is not built yet.
     - the flow bench's power report, goal receiver_current_ua
     - goal met at 10.59 uA in the CI run of cc7ddb5; open for the timer,
       see the pending list
   * - S
     - During each retrim DOUT shows the search's decisions, so the host
       wakes falsely.
     - serious
     - Not built yet. DOUT held low through the sequencer during a trim.
     - logic bench, DOUT through a retrim at silence
     - open, see the pending list
   * - T
     - A large-offset case that forced ATEST tested nothing, because ATEST
       reaches the filter output only while TEST is high.
     - serious
     - Plus and minus 5 mV held at the filter input through the hierarchy
       during the trim and the threshold searches.
     - project case, large offset
     - see the cases configuration
   * - U
     - The noise targets summed to 0.44 mV, and the detector-load target
       needed about 9 uA of detector current.
     - serious
     - The rise is traded down with the load resistor, and the pair current
       raised where the budget allows.
     - noise, receive and current at every corner
     - see the README's results
   * - V
     - A trim under a -32 dBm carrier resolves the carrier for about 55 us
       and runs for hours.
     - serious
     - The tie is checked under a 3 us burst in CI, and the full carrier
       trim is the make target carrier-trim, outside CI.
     - project case, tie under a burst; make carrier-trim at tt
     - tie case met, see the cases configuration; carrier trim met at tt,
       see doc/carrier_trim.rst
   * - W
     - A burst during the first search latches a quarter of its error.
     - minor
     - Not built yet. Each search compared with the median of four.
     - logic bench case with a shifted first search
     - open, see the pending list
   * - X
     - On the drawn DAC a row change swings all sixteen column lines (about
       18 fF each) by up to 64 steps, and the string leaves 0.65 to
       1.19 mV one clock after the search's largest jump.
     - serious
     - The column selects drive the tap switches and a row select joins
       one row's line to ref_p, so a row change swings only ref_p.
     - dac_settle bench on the drawn DAC, three corners
     - met, see the DAC's configuration
   * - Y
     - After a trim at 1.8 V, a supply step moves the threshold of a
       mismatch sample by up to 3.8 mV at tt, because the filter's idle
       offset and the comparator's decision move with supply.
     - serious
     - Not built yet. The retrim every 2^20 cycles trims again at the new
       supply.
     - supply-step case over four samples at tt, by hand
     - open, see the pending list
   * - Z
     - The comparator's own decision noise is 3.1 mV rms at fast_hot and
       85 C, from strong-inversion pairs into weak-inversion diode loads over
       a 30 MHz bandwidth, so about one decision in ten reads a one in
       silence. No transient shows it.
     - fatal
     - Pairs into degenerated sinks held by a common-mode loop, with the
       gain of about 4 set by sense resistors and a pole near 1 MHz. The
       sequencer decides two cycles after a code change.
     - comparator_noise row in the receiver's configuration, every corner
       at 85 C; the latch's own noise estimated in the design notes
     - preamplifier met, see the README; the latch's estimate is open, see
       the pending list
   * - AA
     - The comparator's offset (22 mV sigma) moves about 5% with
       temperature, so tt samples 1 to 3 trimmed at 27 C move by 2.2 to
       3.9 mV at -40 C, which the temperature case on the nominal sample
       cannot show.
     - serious
     - The offset now comes from the pairs and the degenerated sinks, at
       most 5 mV sigma. The retrim covers what remains.
     - comparator_offset row over 20 samples at tt; temperature and supply
       cases over 8 samples at tt, make mismatch-cases
     - offset met, see the README; the cases' samples are in the design
       notes and the pending list
   * - AB
     - The filter is two transconductor stages into high_po loads with RC
       poles, the first without a common-mode loop, though the plan and
       README called it gm-C.
     - minor
     - Kept for its reason (a resistor makes about a ninth of a
       weak-inversion load's current noise at the same drop) and described
       as built.
     - netlist reading; filter_sweep rows
     - closed
