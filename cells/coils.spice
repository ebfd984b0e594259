* ============================================================================
* coils.spice     Coupled-coil model of the Marchand balun
* ============================================================================
* The coils sit off the drawn core, so plain L, K and R elements stand for
* them. Each secondary is grounded at the end that faces the outer primary
* end (rf or open), and the outputs sit at the ends facing mid. That is the
* orientation of the conventional Marchand balun and puts rf_p and rf_n in
* antiphase. The dotted end of every inductor is its first node.

.subckt coils rf mid open rf_p rf_n ret

* ----------------------------------------------------------------------------
* First pair, rf to mid
* ----------------------------------------------------------------------------
lp1      rf     xp1    3.41n                   $ Ls from Zoe and Zoo
rp1      xp1    mid    5.24                    $ Q = 10 at 2.45 GHz
ls1      ret    xs1    3.41n                   $ dot at ret, which faces rf
rs1      xs1    rf_p   5.24                    $ Q = 10 at 2.45 GHz
k1       lp1    ls1    0.302                   $ coupling for 250 ohm per output

* ----------------------------------------------------------------------------
* Second pair, mid to open
* ----------------------------------------------------------------------------
lp2      mid    xp2    3.41n                   $ Ls from Zoe and Zoo
rp2      xp2    open   5.24                    $ Q = 10 at 2.45 GHz
ls2      rf_n   xs2    3.41n                   $ dot at rf_n, which faces mid
rs2      xs2    ret    5.24                    $ Q = 10 at 2.45 GHz
k2       lp2    ls2    0.302                   $ coupling for 250 ohm per output

.ends coils
