Lufbal balun input match at 2.45 GHz
* ============================================================================
* match.sp     Input reflection and balun loss into the detector
* ============================================================================

.include ../cells/lufbal.spice

* ----------------------------------------------------------------------------
* Source and supplies
* ----------------------------------------------------------------------------
vsource  source 0      dc 0 ac 1
rsource  source rf     50
vsupply  vdd    0      {vdd}
ibias    vdd    ibias  dc 0.3u
vtie     tie    0      0

* ----------------------------------------------------------------------------
* Balun and load
* ----------------------------------------------------------------------------
xrf      rf det_p det_n tie ibias vdd 0                 lufbal_rf

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The source is 1 V open circuit, so 2.5 mW is available. The loss counts
* only the power across the 500 ohm differential termination.
.control
ac lin 1 2.45g 2.45g
let zin = 50*v(rf)/(v(source) - v(rf))
let s11_db = db((zin - 50)/(zin + 50))
let available = 1/(8*50)
let delivered = mag(v(xrf.rf_p) - v(xrf.rf_n))^2/(2*500)
let loss_db = 10*log10(available/delivered)
echo "s11_db = $&s11_db"
echo "loss_db = $&loss_db"
.endc

.end
