* ============================================================================
* balun.spice     Capacitors and resistors of the lumped Marchand balun
* ============================================================================
* Values were fitted at 2.45 GHz with the Q = 10 coil model and the detector
* as load, at tt, slow_cold and fast_hot together. The two outputs differ on
* purpose, because the 20 pF bypass leaves ret about 3 ohm off ground and the
* fit corrects for it. Refit every value together if the detector's input
* changes, since 5% on one output Cs moves the phase balance by about
* 4 degrees.

.subckt balun rf mid open rf_p rf_n ret vss

* ----------------------------------------------------------------------------
* Primary line ends
* ----------------------------------------------------------------------------
* The Cc at rf and open goes to a grounded secondary end, so it is merged
* with that node's Cs.
xcrf     rf     vss    sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22    $ Cs + Cc, 1.287 pF
xcmid    mid    vss    sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05    $ two line ends, 1.590 pF
xcopen   open   vss    sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32    $ Cs + Cc, 0.922 pF

* ----------------------------------------------------------------------------
* Coupling capacitors
* ----------------------------------------------------------------------------
xccp     mid    rf_p   sky130_fd_pr__cap_mim_m3_1 w=13.65 l=13.65    $ Cc, 0.381 pF
xccn     mid    rf_n   sky130_fd_pr__cap_mim_m3_1 w=15.99 l=15.99    $ Cc, 0.521 pF

* ----------------------------------------------------------------------------
* Output line ends
* ----------------------------------------------------------------------------
* Returned to ret, which leaves the balance less sensitive to the bypass than
* a return to vss.
xcsp     rf_p   ret    sky130_fd_pr__cap_mim_m3_1 w=19.07 l=19.07    $ Cs less detector and tie, 0.739 pF
xcsn     rf_n   ret    sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.48    $ Cs less detector and tie, 0.694 pF

* ----------------------------------------------------------------------------
* Loss compensation
* ----------------------------------------------------------------------------
* The shunt at mid carries the compensation, and without it the outputs sit
* 1.2 to 1.5 dB apart. The light shunts at rf and open only hold S11 below
* -12 dB at fast_hot, at a cost of about 0.3 dB of loss.
xrrf     rf     vss    vss    sky130_fd_pr__res_high_po w=1.41 l=4.93   $ 1.42 kOhm
xrmid1   mid    vss    vss    sky130_fd_pr__res_high_po w=5.73 l=3.15   $ two in parallel give 126 ohm
xrmid2   mid    vss    vss    sky130_fd_pr__res_high_po w=5.73 l=3.15   $ as xrmid1
xropen   open   vss    vss    sky130_fd_pr__res_high_po w=1.41 l=7.30   $ 1.96 kOhm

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

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Every port runs out to a coil off the core.
cwrf     rf     vss    5f                                            $ estimate
cwmid    mid    vss    5f                                            $ estimate
cwopen   open   vss    5f                                            $ estimate
cwrfp    rf_p   vss    5f                                            $ estimate
cwrfn    rf_n   vss    5f                                            $ estimate

.ends balun
