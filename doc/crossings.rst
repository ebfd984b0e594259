.. ===========================================================================
.. crossings.rst     Benches at the crossings of the ranges
.. ===========================================================================

Crossings
=========

The specification's ranges cross at corners that CI does not run: slow and
cold at the high supply, fast and hot at the low supply, each process
extreme with the opposite resistor and capacitor corner, and the typical
process at -40 and 85 C. Each block's shortest bench and the project cases
run once at each of them from ``make crossings``, against the limits of the
specification. The noise row is taken at each corner's own temperature,
while the specification sets it at 85 C. The whole-chain receive, supply
current and trim benches are not part of this run. The balun and dac blocks
are simulated from the extracted layout, and the other blocks from their
schematics.

1. Run
------

This file was written by doc/crossings.py at commit 2c80557 with uncommitted
changes, from the run of configuration ``crossings``
(signoff/crossings/crossings.toml) that ended on 2026-12-25 13:08 UTC.
signoff gave the verdict FAIL, and 2 of 54 figures below are missed or not
measured.

2. Results
----------

The table below gives every row at every corner of the run.

==================  ======================  ======================  ===========  ===============  ======
Bench               Corner                  Figure                  Value        Limit            Result
==================  ======================  ======================  ===========  ===============  ======
balun               slow_cold_high_supply   amplitude_imbalance_db  0.07143 dB   at most 0.5 dB   met
balun               fast_hot_low_supply     amplitude_imbalance_db  0.1214 dB    at most 0.5 dB   met
balun               slow_cold_low_passives  amplitude_imbalance_db  0.1842 dB    at most 0.5 dB   met
balun               fast_hot_high_passives  amplitude_imbalance_db  0.01903 dB   at most 0.5 dB   met
balun               typical_cold            amplitude_imbalance_db  0.09779 dB   at most 0.5 dB   met
balun               typical_hot             amplitude_imbalance_db  0.04719 dB   at most 0.5 dB   met
balun               slow_cold_high_supply   phase_imbalance_deg     0.7915 deg   at most 5 deg    met
balun               fast_hot_low_supply     phase_imbalance_deg     0.231 deg    at most 5 deg    met
balun               slow_cold_low_passives  phase_imbalance_deg     0.254 deg    at most 5 deg    met
balun               fast_hot_high_passives  phase_imbalance_deg     0.114 deg    at most 5 deg    met
balun               typical_cold            phase_imbalance_deg     0.1102 deg   at most 5 deg    met
balun               typical_hot             phase_imbalance_deg     0.08873 deg  at most 5 deg    met
match               slow_cold_high_supply   s11_db                  -19.95 dB    at most -8 dB    met
match               fast_hot_low_supply     s11_db                  -15.83 dB    at most -8 dB    met
match               slow_cold_low_passives  s11_db                  -16.13 dB    at most -8 dB    met
match               fast_hot_high_passives  s11_db                  -20.72 dB    at most -8 dB    met
match               typical_cold            s11_db                  -19.33 dB    at most -8 dB    met
match               typical_hot             s11_db                  -19.47 dB    at most -8 dB    met
noise               slow_cold_high_supply   rms_mv                  0.3387 mV    at most 0.5 mV   met
noise               fast_hot_low_supply     rms_mv                  0.483 mV     at most 0.5 mV   met
noise               slow_cold_low_passives  rms_mv                  0.3357 mV    at most 0.5 mV   met
noise               fast_hot_high_passives  rms_mv                  0.4858 mV    at most 0.5 mV   met
noise               typical_cold            rms_mv                  0.3342 mV    at most 0.5 mV   met
noise               typical_hot             rms_mv                  0.4867 mV    at most 0.5 mV   met
stability           slow_cold_high_supply   phase_margin_deg        82.22 deg    at least 45 deg  met
stability           fast_hot_low_supply     phase_margin_deg        81.35 deg    at least 45 deg  met
stability           slow_cold_low_passives  phase_margin_deg        80.14 deg    at least 45 deg  met
stability           fast_hot_high_passives  phase_margin_deg        83.12 deg    at least 45 deg  met
stability           typical_cold            phase_margin_deg        82.31 deg    at least 45 deg  met
stability           typical_hot             phase_margin_deg        81.42 deg    at least 45 deg  met
startup             slow_cold_high_supply   settle_us               18 us        at most 50 us    met
startup             fast_hot_low_supply     settle_us               10.6 us      at most 50 us    met
startup             slow_cold_low_passives  settle_us               18.02 us     at most 50 us    met
startup             fast_hot_high_passives  settle_us               10 us        at most 50 us    met
startup             typical_cold            settle_us               17.45 us     at most 50 us    met
startup             typical_hot             settle_us               10.93 us     at most 50 us    met
case_tie            slow_cold_high_supply   change_mv               0.0893 mV    at most 0.5 mV   met
case_tie            fast_hot_low_supply     change_mv               0.192 mV     at most 0.5 mV   met
case_tie            slow_cold_low_passives  change_mv               0.2989 mV    at most 0.5 mV   met
case_tie            fast_hot_high_passives  change_mv               0.08418 mV   at most 0.5 mV   met
case_tie            typical_cold            change_mv               0.09746 mV   at most 0.5 mV   met
case_tie            typical_hot             change_mv               0.1409 mV    at most 0.5 mV   met
case_filter_offset  slow_cold_high_supply   rise_plus_mv            8.751 mV     at least 8 mV    met
case_filter_offset  fast_hot_low_supply     rise_plus_mv            9.1 mV       at least 8 mV    met
case_filter_offset  slow_cold_low_passives  rise_plus_mv            9.512 mV     at least 8 mV    met
case_filter_offset  fast_hot_high_passives  rise_plus_mv            7.878 mV     at least 8 mV    missed
case_filter_offset  typical_cold            rise_plus_mv            9.912 mV     at least 8 mV    met
case_filter_offset  typical_hot             rise_plus_mv            9.291 mV     at least 8 mV    met
case_filter_offset  slow_cold_high_supply   rise_minus_mv           8.864 mV     at least 8 mV    met
case_filter_offset  fast_hot_low_supply     rise_minus_mv           9.317 mV     at least 8 mV    met
case_filter_offset  slow_cold_low_passives  rise_minus_mv           9.635 mV     at least 8 mV    met
case_filter_offset  fast_hot_high_passives  rise_minus_mv           7.982 mV     at least 8 mV    missed
case_filter_offset  typical_cold            rise_minus_mv           10.08 mV     at least 8 mV    met
case_filter_offset  typical_hot             rise_minus_mv           9.386 mV     at least 8 mV    met
==================  ======================  ======================  ===========  ===============  ======

3. Rows as judged by signoff
----------------------------

signoff judged each row by its worst corner as follows.

- ``balun_amplitude_imbalance``: 0.184157 dB (at most 0.5) at slow_cold_low_passives; 6 values from 0.019033 to 0.18416
- ``balun_phase_imbalance``: 0.791501 deg (at most 5) at slow_cold_high_supply; 6 values from 0.088731 to 0.7915
- ``case_filter_offset_minus``: 7.98204 mV (at least 8) at fast_hot_high_passives; 6 values from 7.982 to 10.075, 1 outside
- ``case_filter_offset_plus``: 7.87805 mV (at least 8) at fast_hot_high_passives; 6 values from 7.878 to 9.9119, 1 outside
- ``case_tie``: 0.298888 mV (at most 0.5) at slow_cold_low_passives; 6 values from 0.084183 to 0.29889
- ``noise``: 0.4866993 mV (at most 0.5) at typical_hot; 6 values from 0.33424 to 0.4867
- ``s11``: -15.8297 dB (at most -8) at fast_hot_low_supply; 6 values from -20.72 to -15.83
- ``stability``: 80.14 deg (at least 45) at slow_cold_low_passives; 6 values from 80.14 to 83.12
- ``startup``: 18.025 us (at most 50) at slow_cold_low_passives; 6 values from 10 to 18.025
