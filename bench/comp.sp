hm_comp block testbench
* ----------------------------------------------------------------------------
* comp.sp: hm_comp delay, offset and supply current testbench
* ----------------------------------------------------------------------------


* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VDD      VDD      0  {vdd}
VEN      en_src   0  DC {vdd} PWL(0 {vdd} 100n {vdd} 101n 0)

* INN steps around each threshold by delta
Vdelta   delta    0  DC 0 PWL(0 0.4  5n 0.4  6n -0.4  25n -0.4  26n 0.4
+                    45n 0.4  46n -0.05  65n -0.05  66n -0.4  75n -0.4  76n 0.05
+                    95n 0.05  96n -0.4)

VTH_lo   vth_lo   0  0.45
VTH_mid  vth_mid  0  1.0
VTH_hi   vth_hi   0  {vdd-0.1}

* ----------------------------------------------------------------------------
* Comparator at VTH = 0.45 V
* ----------------------------------------------------------------------------

VDD_lo   vdd_lo   0  {vdd}
IB_lo    VDD      nbias_lo  10u
XMB_lo   nbias_lo nbias_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
REN_lo   en_src   en_lo     1k
RP_lo    vth_lo   inp_lo    10k
ES_lo    sns_lo   vth_lo    delta 0 1
RN_lo    sns_lo   inn_lo    10k
XC_lo    vdd_lo 0 en_lo inp_lo inn_lo nbias_lo comp_lo hm_comp
XL_lo    comp_lo 0 0 VDD VDD load_lo sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Comparator at VTH = 1.0 V
* ----------------------------------------------------------------------------

VDD_mid  vdd_mid  0  {vdd}
IB_mid   VDD      nbias_mid 10u
XMB_mid  nbias_mid nbias_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
REN_mid  en_src   en_mid    1k
RP_mid   vth_mid  inp_mid   10k
ES_mid   sns_mid  vth_mid   delta 0 1
RN_mid   sns_mid  inn_mid   10k
XC_mid   vdd_mid 0 en_mid inp_mid inn_mid nbias_mid comp_mid hm_comp
XL_mid   comp_mid 0 0 VDD VDD load_mid sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Comparator at VTH = VDD - 0.1 V
* ----------------------------------------------------------------------------

VDD_hi   vdd_hi   0  {vdd}
IB_hi    VDD      nbias_hi  10u
XMB_hi   nbias_hi nbias_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
REN_hi   en_src   en_hi     1k
RP_hi    vth_hi   inp_hi    10k
ES_hi    sns_hi   vth_hi    delta 0 1
RN_hi    sns_hi   inn_hi    10k
XC_hi    vdd_hi 0 en_hi inp_hi inn_hi nbias_hi comp_hi hm_comp
XL_hi    comp_hi 0 0 VDD VDD load_hi sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control

* A failed meas keeps the old vector, so every result is preset to this
* sentinel and printed only if a measure replaced it.
set fail = 1e30

* transient run
tran 10p 120n 0 50p
let supply  = v(VDD)[0]
let half    = supply/2
let vth_top = supply - 0.1
set half    = "$&half"
set vth_top = "$&vth_top"

* delays for 0.4 V steps
let rise_lo   = $fail
let fall_lo   = $fail
let rise_mid  = $fail
let fall_mid  = $fail
let rise_hi   = $fail
let fall_hi   = $fail
meas tran rise_lo  trig v(inn_lo)  val=0.45       td=4n  fall=1 targ v(comp_lo)  val=$half td=4n  rise=1
meas tran fall_lo  trig v(inn_lo)  val=0.45       td=24n rise=1 targ v(comp_lo)  val=$half td=24n fall=1
meas tran rise_mid trig v(inn_mid) val=1.0        td=4n  fall=1 targ v(comp_mid) val=$half td=4n  rise=1
meas tran fall_mid trig v(inn_mid) val=1.0        td=24n rise=1 targ v(comp_mid) val=$half td=24n fall=1
meas tran rise_hi  trig v(inn_hi)  val=$vth_top   td=4n  fall=1 targ v(comp_hi)  val=$half td=4n  rise=1
meas tran fall_hi  trig v(inn_hi)  val=$vth_top   td=24n rise=1 targ v(comp_hi)  val=$half td=24n fall=1

if rise_lo < 1e29 and fall_lo < 1e29
  let delay_lo_ns = 1e9*rise_lo
  if fall_lo > rise_lo
    let delay_lo_ns = 1e9*fall_lo
  end
  echo "delay_lo_ns = $&delay_lo_ns"
end
if rise_mid < 1e29 and fall_mid < 1e29
  let delay_mid_ns = 1e9*rise_mid
  if fall_mid > rise_mid
    let delay_mid_ns = 1e9*fall_mid
  end
  echo "delay_mid_ns = $&delay_mid_ns"
end
if rise_hi < 1e29 and fall_hi < 1e29
  let delay_hi_ns = 1e9*rise_hi
  if fall_hi > rise_hi
    let delay_hi_ns = 1e9*fall_hi
  end
  echo "delay_hi_ns = $&delay_hi_ns"
end

* delays for 50 mV overdrive
let slow_rise_lo  = $fail
let slow_fall_lo  = $fail
let slow_rise_mid = $fail
let slow_fall_mid = $fail
let slow_rise_hi  = $fail
let slow_fall_hi  = $fail
meas tran slow_rise_lo  trig v(inn_lo)  val=0.45     td=44n fall=1 targ v(comp_lo)  val=$half td=44n rise=1
meas tran slow_fall_lo  trig v(inn_lo)  val=0.45     td=74n rise=1 targ v(comp_lo)  val=$half td=74n fall=1
meas tran slow_rise_mid trig v(inn_mid) val=1.0      td=44n fall=1 targ v(comp_mid) val=$half td=44n rise=1
meas tran slow_fall_mid trig v(inn_mid) val=1.0      td=74n rise=1 targ v(comp_mid) val=$half td=74n fall=1
meas tran slow_rise_hi  trig v(inn_hi)  val=$vth_top td=44n fall=1 targ v(comp_hi)  val=$half td=44n rise=1
meas tran slow_fall_hi  trig v(inn_hi)  val=$vth_top td=74n rise=1 targ v(comp_hi)  val=$half td=74n fall=1

if slow_rise_lo < 1e29 and slow_fall_lo < 1e29
  let delay_50mv_lo_ns = 1e9*slow_rise_lo
  if slow_fall_lo > slow_rise_lo
    let delay_50mv_lo_ns = 1e9*slow_fall_lo
  end
  echo "delay_50mv_lo_ns = $&delay_50mv_lo_ns"
end
if slow_rise_mid < 1e29 and slow_fall_mid < 1e29
  let delay_50mv_mid_ns = 1e9*slow_rise_mid
  if slow_fall_mid > slow_rise_mid
    let delay_50mv_mid_ns = 1e9*slow_fall_mid
  end
  echo "delay_50mv_mid_ns = $&delay_50mv_mid_ns"
end
if slow_rise_hi < 1e29 and slow_fall_hi < 1e29
  let delay_50mv_hi_ns = 1e9*slow_rise_hi
  if slow_fall_hi > slow_rise_hi
    let delay_50mv_hi_ns = 1e9*slow_fall_hi
  end
  echo "delay_50mv_hi_ns = $&delay_50mv_hi_ns"
end

* supply current, COMP high then low
let high_lo  = $fail
let low_lo   = $fail
let high_mid = $fail
let low_mid  = $fail
let high_hi  = $fail
let low_hi   = $fail
let off_lo   = $fail
let off_mid  = $fail
let off_hi   = $fail
let comp_off = $fail
meas tran high_lo  avg i(VDD_lo)  from=15n to=25n
meas tran low_lo   avg i(VDD_lo)  from=35n to=45n
meas tran high_mid avg i(VDD_mid) from=15n to=25n
meas tran low_mid  avg i(VDD_mid) from=35n to=45n
meas tran high_hi  avg i(VDD_hi)  from=15n to=25n
meas tran low_hi   avg i(VDD_hi)  from=35n to=45n
meas tran off_lo   avg i(VDD_lo)  from=110n to=120n
meas tran off_mid  avg i(VDD_mid) from=110n to=120n
meas tran off_hi   avg i(VDD_hi)  from=110n to=120n
meas tran comp_off max v(comp_mid) from=110n to=120n

let idd_all = vector(6)
let idd_all[0] = -high_lo
let idd_all[1] = -low_lo
let idd_all[2] = -high_mid
let idd_all[3] = -low_mid
let idd_all[4] = -high_hi
let idd_all[5] = -low_hi
if vecmax(abs(idd_all)) < 1e29
  let idd_ua = 1e6*vecmax(idd_all)
  echo "idd_ua = $&idd_ua"
end

* EN low leaves INN below VTH, so COMP must be held low
let off_all = vector(3)
let off_all[0] = -off_lo
let off_all[1] = -off_mid
let off_all[2] = -off_hi
if vecmax(abs(off_all)) < 1e29
  let idd_off_ua = 1e6*vecmax(off_all)
  echo "idd_off_ua = $&idd_off_ua"
end
if comp_off < 1e29
  echo "comp_off_v = $&comp_off"
end

* trip point, INN swept down through VTH
dc Vdelta 0.05 -0.05 -0.1m
let trip_down_lo  = $fail
let trip_down_mid = $fail
let trip_down_hi  = $fail
meas dc trip_down_lo  when v(comp_lo)=$half  rise=1
meas dc trip_down_mid when v(comp_mid)=$half rise=1
meas dc trip_down_hi  when v(comp_hi)=$half  rise=1

set down_lo  = "$&trip_down_lo"
set down_mid = "$&trip_down_mid"
set down_hi  = "$&trip_down_hi"
if trip_down_lo < 1e29
  let offset_lo_mv = 1e3*trip_down_lo
  echo "offset_lo_mv = $&offset_lo_mv"
end
if trip_down_mid < 1e29
  let offset_mid_mv = 1e3*trip_down_mid
  echo "offset_mid_mv = $&offset_mid_mv"
end
if trip_down_hi < 1e29
  let offset_hi_mv = 1e3*trip_down_hi
  echo "offset_hi_mv = $&offset_hi_mv"
end

* trip point, INN swept up through VTH
* A new plot is opened here, so the falling trip points are carried as variables.
dc Vdelta -0.05 0.05 0.1m
let trip_up_lo  = $fail
let trip_up_mid = $fail
let trip_up_hi  = $fail
meas dc trip_up_lo  when v(comp_lo)=$half  fall=1
meas dc trip_up_mid when v(comp_mid)=$half fall=1
meas dc trip_up_hi  when v(comp_hi)=$half  fall=1

if trip_up_lo < 1e29 and ($down_lo) < 1e29
  let hyst_lo_mv = 1e3*(trip_up_lo - ($down_lo))
  echo "hyst_lo_mv = $&hyst_lo_mv"
end
if trip_up_mid < 1e29 and ($down_mid) < 1e29
  let hyst_mid_mv = 1e3*(trip_up_mid - ($down_mid))
  echo "hyst_mid_mv = $&hyst_mid_mv"
end
if trip_up_hi < 1e29 and ($down_hi) < 1e29
  let hyst_hi_mv = 1e3*(trip_up_hi - ($down_hi))
  echo "hyst_hi_mv = $&hyst_hi_mv"
end
.endc

.end
