iv: resistance of hm_iv from VDD to SNS, and of its replica to RTH
* ----------------------------------------------------------------------------
* iv.sp: sense and replica strings at a small test current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and test currents
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
IT      SNS     0       1u
ITH     RTH     0       1u
XIV     VDD SNS RTH                         hm_iv

.control
op
let r_kohm = (v(vdd) - v(sns))/1e-6/1000
let rth_kohm = (v(vdd) - v(rth))/1e-6/1000
let rth_match_pct = (rth_kohm - r_kohm)/r_kohm*100
echo "r_kohm = $&r_kohm"
echo "rth_kohm = $&rth_kohm"
echo "rth_match_pct = $&rth_match_pct"
.endc

.end
