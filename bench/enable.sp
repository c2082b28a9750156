channel enable testbench
* ----------------------------------------------------------------------------
* enable.sp: start-up after EN rises, and the disabled IN clamp
* ----------------------------------------------------------------------------

* The leaves are wired here as in hm_channel, with a 0 V probe between IN
* and the IN pin of hm_bias, so that the clamp and limiter current is read
* at the pin and no device inside a drawn cell is named.
.include ip/hm_bias.spice
.include ip/hm_core.spice
.include ip/hm_iv.spice
.include ip/hm_comp.spice
.include ip/hm_routes.spice

* The operating points hold EN at en times VDD. The transient starts with
* EN low and raises it at 100 ns with a 1 ns edge.
.param iin=10u en=1
IIN   VDD  IN   {iin}
VTHS  VTHS 0    {vdd-0.5}
VENS  VENS 0    dc {en*vdd} pwl(0 0 100n 0 101n {vdd})

* supply and reference
VDD   VDD  0    {vdd}
IREF  VDD  IREF 10u

* sense source impedance
RS    IN   0    100k
CS    IN   0    0.5p

* threshold and enable drive
RVTH  VTHS VTH  10k
REN   VENS EN   1k

* leaves, IN pin probe, Iout probe and comparator load
XBIAS   VDD 0 EN IREF G X2 VCAS NBIAS INB   hm_bias
VPIN    IN   INB  0
XCORE   IN OUT G X2 VCAS 0                  hm_core
XIV     VDD SNS RTH                         hm_iv
XCOMP   VDD 0 EN VTH SNS NBIAS COMP         hm_comp
XROUTES IN G X2 SNS 0                       hm_routes
VPR     SNS  OUT  0
XLOAD   COMP 0 0 VDD VDD COMPB sky130_fd_sc_hd__inv_2

.control
* ----------------------------------------------------------------------------
* Clamp and limiter leakage, enabled at 5 and 100 uA
* ----------------------------------------------------------------------------
* Only the clamp and the limiter touch the IN pin of hm_bias, so the pin
* current is their channel and junction leakage together. The larger
* share of the signal is the figure.
let clamp_leakage_pct = -1
foreach current 5e-6 100e-6
  let setting = $current
  alterparam iin = $&setting
  alterparam en=1
  reset
  op
  if v(EN) > v(VDD)/2
    let share = i(VPIN)/setting*100
    let leak_pa = i(VPIN)*1e12
    echo "leak_{$current}_pa = $&leak_pa"
    set share = $&share
    let clamp_leakage_pct = max($share, $&clamp_leakage_pct)
    set clamp_leakage_pct = $&clamp_leakage_pct
  end
end
if $clamp_leakage_pct > 0
  echo "clamp_leakage_pct = $clamp_leakage_pct"
end

* ----------------------------------------------------------------------------
* Disabled input, 100 uA
* ----------------------------------------------------------------------------
alterparam iin=100u
alterparam en=0
reset
op
if v(EN) < v(VDD)/2
  let vin_off_100u_mv = v(IN)*1000
  echo "vin_off_100u_mv = $&vin_off_100u_mv"
end

* ----------------------------------------------------------------------------
* Final Iout, enabled at 10 uA
* ----------------------------------------------------------------------------
alterparam iin=10u
alterparam en=1
reset
op
let iout_final = i(VPR)
set iout_final = $&iout_final
let iout_final_ua = iout_final*1e6
echo "iout_final_ua = $&iout_final_ua"

* ----------------------------------------------------------------------------
* EN rising
* ----------------------------------------------------------------------------
reset
tran 1n 2.1u
let half = v(VDD)[0]/2

let vin_off = -1
meas tran vin_off avg v(IN) from=50n to=99n
if vin_off > 0
  let vin_off_mv = vin_off*1000
  echo "vin_off_mv = $&vin_off_mv"
end

* Iout settles when it last leaves the band of 1 % around the operating
* point. The end of the run must agree with it, or the run was too short.
let iout_end = -1
meas tran iout_end avg i(VPR) from=2u to=2.1u
let end_error_pct = (iout_end/$iout_final - 1)*100
echo "iout_end_error_pct = $&end_error_pct"
let deviation = abs(i(VPR)/$iout_final - 1)
let t_iout = 0
meas tran t_iout when deviation=0.01 cross=LAST

* COMP must end low, and its last falling edge also counts.
let t_comp = 0
meas tran comp_peak max v(COMP) from=100n to=2.1u
if comp_peak > half
  meas tran t_comp when v(COMP)=half fall=LAST
end
let comp_end = v(COMP)[length(v(COMP))-1]

if t_iout > 100.5n
  if abs(end_error_pct) < 0.5
    if comp_end < half
      let settle_ns = (max(t_iout, t_comp) - 100.5n)*1e9
      echo "settle_ns = $&settle_ns"
    end
  end
end

* ----------------------------------------------------------------------------
* EN rising at 100 uA
* ----------------------------------------------------------------------------
alterparam iin=100u
reset
tran 1n 600n
let vin_peak = -1
meas tran vin_peak max v(IN) from=100n to=600n
if vin_peak > 0
  let vin_enable_peak_mv = vin_peak*1000
  echo "vin_enable_peak_mv = $&vin_enable_peak_mv"
end
.endc
.end
