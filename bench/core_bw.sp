core_bw: bandwidth of the extracted hm_core alone at 50 uA
* ----------------------------------------------------------------------------
* core_bw.sp: extracted core between schematic bias and resistor
* ----------------------------------------------------------------------------

.include ip/hm_bias.spice
.include ip/hm_iv.spice
.include ip/hm_routes.spice

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
VEN     EN      0       {vdd}
IREF    VDD     IREF    10u
IIN     VDD     IN      dc 50u ac 1
RS      IN      0       100k
CS      IN      0       0.5p

* ----------------------------------------------------------------------------
* Bias, core, resistor and routes
* ----------------------------------------------------------------------------
XBIAS   VDD 0 EN IREF G X2 VCAS NBIAS IN    hm_bias
XCORE   IN OUT G X2 VCAS 0                  hm_core
VPR     SNS     OUT     0
XIV     VDD SNS RTH                         hm_iv
XROUTES IN G X2 SNS 0                       hm_routes

.control
op
if length(i(vpr)) > 0
  let iout_ua = i(vpr)*1e6
  echo "iout_ua = $&iout_ua"
  let vin_mv = v(in)*1000
  echo "vin_mv = $&vin_mv"
end

ac dec 50 100k 3g
let gain = mag(i(vpr))
let gain_dc = gain[0]
let gain_max = vecmax(gain)
let f3db = -1
meas ac f3db when gain = gain_dc*0.70710678 fall=1
if f3db > 0
  let bw_mhz = f3db/1e6
  echo "bw_mhz = $&bw_mhz"
end
let peaking_db = 20*log10(gain_max/gain_dc)
echo "gain_dc = $&gain_dc"
echo "peaking_db = $&peaking_db"
.endc

.end
