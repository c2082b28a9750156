iv: resistance of hm_iv from VDD to SNS
* ----------------------------------------------------------------------------
* iv.sp: sense resistor alone at a small test current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and test current
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
IT      SNS     0       1u
XIV     VDD SNS RTH                         hm_iv

.control
op
let r_kohm = (v(vdd) - v(sns))/1e-6/1000
echo "r_kohm = $&r_kohm"
.endc

.end
