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
current and trim benches are not part of this run. The balun, dac, detector,
filter and comparator blocks are simulated from the extracted layout, and
the other blocks from their schematics.

1. Run
------

This file was written by doc/crossings.py at commit eedb783, from the run of
configuration ``crossings`` (signoff/crossings/crossings.toml) that ended on
2026-12-25 22:20 UTC. signoff gave the verdict PASS, and 0 of 54 figures
below are missed or not measured.

2. Results
----------

The table below gives every row at every corner of the run.

==================  ======================  ======================  ===========  ===============  ======
Bench               Corner                  Figure                  Value        Limit            Result
==================  ======================  ======================  ===========  ===============  ======
balun               slow_cold_high_supply   amplitude_imbalance_db  0.02082 dB   at most 0.5 dB   met
balun               fast_hot_low_supply     amplitude_imbalance_db  0.002824 dB  at most 0.5 dB   met
balun               slow_cold_low_passives  amplitude_imbalance_db  0.1082 dB    at most 0.5 dB   met
balun               fast_hot_high_passives  amplitude_imbalance_db  0.06097 dB   at most 0.5 dB   met
balun               typical_cold            amplitude_imbalance_db  0.001746 dB  at most 0.5 dB   met
balun               typical_hot             amplitude_imbalance_db  0.04139 dB   at most 0.5 dB   met
balun               slow_cold_high_supply   phase_imbalance_deg     0.02396 deg  at most 5 deg    met
balun               fast_hot_low_supply     phase_imbalance_deg     0.1955 deg   at most 5 deg    met
balun               slow_cold_low_passives  phase_imbalance_deg     0.6568 deg   at most 5 deg    met
balun               fast_hot_high_passives  phase_imbalance_deg     0.613 deg    at most 5 deg    met
balun               typical_cold            phase_imbalance_deg     0.1696 deg   at most 5 deg    met
balun               typical_hot             phase_imbalance_deg     0.1538 deg   at most 5 deg    met
match               slow_cold_high_supply   s11_db                  -20.05 dB    at most -8 dB    met
match               fast_hot_low_supply     s11_db                  -15.49 dB    at most -8 dB    met
match               slow_cold_low_passives  s11_db                  -16.18 dB    at most -8 dB    met
match               fast_hot_high_passives  s11_db                  -18.99 dB    at most -8 dB    met
match               typical_cold            s11_db                  -17.84 dB    at most -8 dB    met
match               typical_hot             s11_db                  -17.37 dB    at most -8 dB    met
noise               slow_cold_high_supply   rms_mv                  0.3158 mV    at most 0.5 mV   met
noise               fast_hot_low_supply     rms_mv                  0.4165 mV    at most 0.5 mV   met
noise               slow_cold_low_passives  rms_mv                  0.3108 mV    at most 0.5 mV   met
noise               fast_hot_high_passives  rms_mv                  0.4275 mV    at most 0.5 mV   met
noise               typical_cold            rms_mv                  0.3093 mV    at most 0.5 mV   met
noise               typical_hot             rms_mv                  0.4393 mV    at most 0.5 mV   met
stability           slow_cold_high_supply   phase_margin_deg        79.95 deg    at least 45 deg  met
stability           fast_hot_low_supply     phase_margin_deg        79.02 deg    at least 45 deg  met
stability           slow_cold_low_passives  phase_margin_deg        77.7 deg     at least 45 deg  met
stability           fast_hot_high_passives  phase_margin_deg        80.93 deg    at least 45 deg  met
stability           typical_cold            phase_margin_deg        80.06 deg    at least 45 deg  met
stability           typical_hot             phase_margin_deg        79.07 deg    at least 45 deg  met
startup             slow_cold_high_supply   settle_us               18.07 us     at most 50 us    met
startup             fast_hot_low_supply     settle_us               10.65 us     at most 50 us    met
startup             slow_cold_low_passives  settle_us               18.12 us     at most 50 us    met
startup             fast_hot_high_passives  settle_us               10.05 us     at most 50 us    met
startup             typical_cold            settle_us               17.52 us     at most 50 us    met
startup             typical_hot             settle_us               10.97 us     at most 50 us    met
case_tie            slow_cold_high_supply   change_mv               0.09949 mV   at most 0.5 mV   met
case_tie            fast_hot_low_supply     change_mv               0.1535 mV    at most 0.5 mV   met
case_tie            slow_cold_low_passives  change_mv               0.3367 mV    at most 0.5 mV   met
case_tie            fast_hot_high_passives  change_mv               0.07052 mV   at most 0.5 mV   met
case_tie            typical_cold            change_mv               0.1187 mV    at most 0.5 mV   met
case_tie            typical_hot             change_mv               0.1256 mV    at most 0.5 mV   met
case_filter_offset  slow_cold_high_supply   rise_plus_mv            10.18 mV     at least 8 mV    met
case_filter_offset  fast_hot_low_supply     rise_plus_mv            8.104 mV     at least 8 mV    met
case_filter_offset  slow_cold_low_passives  rise_plus_mv            9.385 mV     at least 8 mV    met
case_filter_offset  fast_hot_high_passives  rise_plus_mv            8.727 mV     at least 8 mV    met
case_filter_offset  typical_cold            rise_plus_mv            10.47 mV     at least 8 mV    met
case_filter_offset  typical_hot             rise_plus_mv            9.649 mV     at least 8 mV    met
case_filter_offset  slow_cold_high_supply   rise_minus_mv           10.35 mV     at least 8 mV    met
case_filter_offset  fast_hot_low_supply     rise_minus_mv           8.716 mV     at least 8 mV    met
case_filter_offset  slow_cold_low_passives  rise_minus_mv           9.544 mV     at least 8 mV    met
case_filter_offset  fast_hot_high_passives  rise_minus_mv           9.053 mV     at least 8 mV    met
case_filter_offset  typical_cold            rise_minus_mv           10.68 mV     at least 8 mV    met
case_filter_offset  typical_hot             rise_minus_mv           9.847 mV     at least 8 mV    met
==================  ======================  ======================  ===========  ===============  ======

3. Rows as judged by signoff
----------------------------

signoff judged each row by its worst corner as follows.

- ``balun_amplitude_imbalance``: 0.108167 dB (at most 0.5) at slow_cold_low_passives; 6 values from 0.0017459 to 0.10817
- ``balun_phase_imbalance``: 0.656753 deg (at most 5) at slow_cold_low_passives; 6 values from 0.023957 to 0.65675
- ``case_filter_offset_minus``: 8.71577 mV (at least 8) at fast_hot_low_supply; 6 values from 8.7158 to 10.675
- ``case_filter_offset_plus``: 8.1036 mV (at least 8) at fast_hot_low_supply; 6 values from 8.1036 to 10.466
- ``case_tie``: 0.336747 mV (at most 0.5) at slow_cold_low_passives; 6 values from 0.070522 to 0.33675
- ``noise``: 0.4392581 mV (at most 0.5) at typical_hot; 6 values from 0.30927 to 0.43926
- ``s11``: -15.494 dB (at most -8) at fast_hot_low_supply; 6 values from -20.046 to -15.494
- ``stability``: 77.7 deg (at least 45) at slow_cold_low_passives; 6 values from 77.7 to 80.93
- ``startup``: 18.125 us (at most 50) at slow_cold_low_passives; 6 values from 10.05 to 18.125
