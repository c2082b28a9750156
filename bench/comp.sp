hm_comp block testbench
* ----------------------------------------------------------------------------
* comp.sp: hm_comp delay, offset and supply current testbench
* ----------------------------------------------------------------------------


* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VDD      VDD      0  {vdd}
VEN      en_src   0  DC {vdd} PWL(0 {vdd} 100n {vdd} 101n 0)

* threshold, replaced per run by alterparam
.param vth = 1.0
VTH      vth      0  {vth}

* INN steps around the threshold by delta
Vdelta   delta    0  DC 0 PWL(0 0.4  5n 0.4  6n -0.4  25n -0.4  26n 0.4
+                    45n 0.4  46n -0.05  65n -0.05  66n -0.4  75n -0.4  76n 0.05
+                    95n 0.05  96n -0.4)

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* The comparator is supplied through a 0 V probe, so that its current leaves
* out IB and the load.
VIDD     VDD      vddc   0
IB       VDD      nbias  10u
XMB      nbias    nbias  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
REN      en_src   en     1k
RP       vth      inp    10k
* SNS hangs from VDD through the resistor, so INN never rises above VDD.
* At the top threshold the upward steps stop there.
BS       sns      0      V = min(v(vth) + v(delta), {vdd})
RN       sns      inn    10k
XC       vddc 0 en inp inn nbias comp hm_comp
XL       comp 0 0 VDD VDD load sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control

* A failed meas keeps the old vector, so every result is preset to this
* sentinel and printed only if a measure replaced it.
set fail = 1e30

* thresholds
let supply = @VDD[dc]
let half   = supply/2
let top    = supply - 0.1
set half   = "$&half"
set levels = ( 0.45 1.0 $&top )
set tags   = ( lo mid hi )

* Each analysis opens a new plot, so the worst cases over the thresholds are
* carried as variables. A failed measure carries its sentinel through max.
set idd_max  = -$fail
set off_max  = -$fail
set comp_max = -$fail

* Averaging windows for COMP high, COMP low and disabled. meas avg over a
* window outside the run returns 0 and does not fail, so every window is
* checked against the run and the current figures are dropped if one is out.
set avg_from = ( 15n 35n 110n )
set avg_to   = ( 25n 45n 120n )
set inside   = 1

foreach k 1 2 3
  set tag   = $tags[$k]
  set level = $levels[$k]
  alterparam vth = $level
  reset

  * transient run
  tran 10p 120n 0 50p

  * delays for 0.4 V steps
  let rise_$tag = $fail
  let fall_$tag = $fail
  meas tran rise_$tag trig v(inn) val=$level td=4n  fall=1 targ v(comp) val=$half td=4n  rise=1
  meas tran fall_$tag trig v(inn) val=$level td=24n rise=1 targ v(comp) val=$half td=24n fall=1
  if rise_$tag < 1e29 and fall_$tag < 1e29
    let delay = 1e9*max(rise_$tag, fall_$tag)
    echo "delay_{$tag}_ns = $&delay"
  end

  * delays for 50 mV overdrive
  let slow_rise_$tag = $fail
  let slow_fall_$tag = $fail
  meas tran slow_rise_$tag trig v(inn) val=$level td=44n fall=1 targ v(comp) val=$half td=44n rise=1
  meas tran slow_fall_$tag trig v(inn) val=$level td=74n rise=1 targ v(comp) val=$half td=74n fall=1
  if slow_rise_$tag < 1e29 and slow_fall_$tag < 1e29
    let delay = 1e9*max(slow_rise_$tag, slow_fall_$tag)
    echo "delay_50mv_{$tag}_ns = $&delay"
  end

  * supply current, COMP high, low and disabled
  let high_$tag     = $fail
  let low_$tag      = $fail
  let off_$tag      = $fail
  let comp_off_$tag = $fail
  meas tran high_$tag     avg i(VIDD) from=$avg_from[1] to=$avg_to[1]
  meas tran low_$tag      avg i(VIDD) from=$avg_from[2] to=$avg_to[2]
  meas tran off_$tag      avg i(VIDD) from=$avg_from[3] to=$avg_to[3]
  meas tran comp_off_$tag max v(comp) from=$avg_from[3] to=$avg_to[3]

  let t_first = time[0]
  let t_last  = time[length(time) - 1]
  foreach n 1 2 3
    if $avg_from[$n] < t_first or $avg_to[$n] > t_last
      set inside = 0
    end
  end

  let worst    = max($idd_max, max(high_$tag, low_$tag))
  set idd_max  = "$&worst"
  let worst    = max($off_max, off_$tag)
  set off_max  = "$&worst"
  let worst    = max($comp_max, comp_off_$tag)
  set comp_max = "$&worst"

  * trip point, INN swept down through VTH
  dc Vdelta 0.05 -0.05 -0.1m
  let trip_down_$tag = $fail
  meas dc trip_down_$tag when v(comp)=$half rise=1
  if trip_down_$tag < 1e29
    let offset = 1e3*trip_down_$tag
    echo "offset_{$tag}_mv = $&offset"
  end
end

* largest supply current over every threshold and output state
if $inside = 1
  if $idd_max < 1e29
    let idd_ua = 1e6*$idd_max
    echo "idd_ua = $&idd_ua"
  end

  * EN low leaves INN below VTH, so COMP must be held low
  if $off_max < 1e29
    let idd_off_ua = 1e6*$off_max
    echo "idd_off_ua = $&idd_off_ua"
  end
  if $comp_max < 1e29
    echo "comp_off_v = $comp_max"
  end
end
.endc

.end
