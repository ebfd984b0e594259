* ============================================================================
* testmux.spice     Filter outputs to the analog test pins
* ============================================================================

.subckt testmux out_p out_n test atest_p atest_n vdd vss

* ----------------------------------------------------------------------------
* Test enable
* ----------------------------------------------------------------------------
xinvp    test_n   test     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the NMOS for a balanced edge
xinvn    test_n   test     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* ----------------------------------------------------------------------------
* Transmission gates
* ----------------------------------------------------------------------------
* Long and narrow, because a tester's voltmeter draws no current and the
* filter output must see little leakage and capacitance when test is low.
xnp      atest_p  test     out_p    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes the 0.4 V common mode
xpp      atest_p  test_n   out_p    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ covers the upper swing, standard threshold for low leakage
xnn      atest_n  test     out_n    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xnp
xpn      atest_n  test_n   out_n    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xpp

.ends testmux
