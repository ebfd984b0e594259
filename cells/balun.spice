* ============================================================================
* balun.spice     Capacitors and resistors of the lumped Marchand balun
* ============================================================================
* Values were fitted at 2.45 GHz with the Q = 10 coil model and the drawn
* detector's extraction as load, at tt, slow_cold and fast_hot together. The
* two outputs differ on purpose, because the 20 pF bypass leaves ret about
* 3 ohm off ground and the fit corrects for it. Refit every value together
* if the detector's input changes, since 5% on one output Cs moves the phase
* balance by about 4 degrees.

.subckt balun rf mid open rf_p rf_n ret vss

* ----------------------------------------------------------------------------
* Primary line ends
* ----------------------------------------------------------------------------
* The Cc at rf and open goes to a grounded secondary end, so it is merged
* with that node's Cs.
xcrf     rf     vss    sky130_fd_pr__cap_mim_m3_1 w=23.71 l=23.71    $ Cs + Cc, 1.139 pF
xcmid    mid    vss    sky130_fd_pr__cap_mim_m3_1 w=23.98 l=23.98    $ two line ends, 1.164 pF
xcopen   open   vss    sky130_fd_pr__cap_mim_m3_1 w=20.81 l=20.81    $ Cs + Cc, 0.879 pF

* ----------------------------------------------------------------------------
* Coupling capacitors
* ----------------------------------------------------------------------------
xccp     mid    rf_p   sky130_fd_pr__cap_mim_m3_1 w=11.50 l=11.50    $ Cc, 0.271 pF
xccn     mid    rf_n   sky130_fd_pr__cap_mim_m3_1 w=14.34 l=14.34    $ Cc, 0.420 pF

* ----------------------------------------------------------------------------
* Output line ends
* ----------------------------------------------------------------------------
* Returned to ret, which leaves the balance less sensitive to the bypass than
* a return to vss.
xcsp     rf_p   ret    sky130_fd_pr__cap_mim_m3_1 w=17.81 l=17.81    $ Cs less detector and tie, 0.645 pF
xcsn     rf_n   ret    sky130_fd_pr__cap_mim_m3_1 w=17.04 l=17.04    $ Cs less detector and tie, 0.591 pF

* ----------------------------------------------------------------------------
* Loss compensation
* ----------------------------------------------------------------------------
* The shunt at mid carries the compensation, and without it the outputs sit
* 1.2 to 1.5 dB apart. The shunts at rf and open were fitted with the rest
* for least loss with S11 below -15 dB.
xrrf     rf     vss    vss    sky130_fd_pr__res_high_po w=1.41 l=3.21   $ 1.03 kOhm
xrmid1   mid    vss    vss    sky130_fd_pr__res_high_po w=5.73 l=4.18   $ two in parallel give 154 ohm
xrmid2   mid    vss    vss    sky130_fd_pr__res_high_po w=5.73 l=4.18   $ as xrmid1
xropen   open   vss    vss    sky130_fd_pr__res_high_po w=1.41 l=3.95   $ 1.20 kOhm

* ----------------------------------------------------------------------------
* Terminations
* ----------------------------------------------------------------------------
xrtp     rf_p   ret    vss    sky130_fd_pr__res_high_po w=5.73 l=3.12   $ 250 ohm, half the 500 ohm load
xrtn     rf_n   ret    vss    sky130_fd_pr__res_high_po w=5.73 l=3.12   $ as xrtp

* ----------------------------------------------------------------------------
* Return bypass
* ----------------------------------------------------------------------------
xcb1     ret    vss    sky130_fd_pr__cap_mim_m3_1 w=50 l=50          $ four plates make 20 pF, 3.2 ohm at 2.45 GHz
xcb2     ret    vss    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcb3     ret    vss    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcb4     ret    vss    sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends balun
