Lufbal balun balance at 2.45 GHz
* ============================================================================
* balun.sp     Balun output balance with the detector load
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
.control
ac lin 1 2.45g 2.45g
let ratio = v(xrf.rf_p)/v(xrf.rf_n)
let amplitude_imbalance_db = abs(db(ratio))
let phase_imbalance_deg = 180 - abs(cph(ratio))*180/pi
echo "amplitude_imbalance_db = $&amplitude_imbalance_db"
echo "phase_imbalance_deg = $&phase_imbalance_deg"
.endc

.end
