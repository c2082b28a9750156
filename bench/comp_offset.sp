hm_comp offset testbench
* ----------------------------------------------------------------------------
* comp_offset.sp: hm_comp trip offset at three thresholds
* ----------------------------------------------------------------------------


* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VDD      VDD      0  {vdd}
VEN      en_src   0  {vdd}

* threshold, replaced per run by alterparam
.param vth = 1.0
VTH      vth      0  {vth}
VSNS     sns      0  {vth}

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

IB       VDD      nbias  10u
XMB      nbias    nbias  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
REN      en_src   en     1k
RP       vth      inp    10k
RN       sns      inn    10k
XC       VDD 0 en inp inn nbias comp hm_comp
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
let top    = supply - 0.1
set levels = ( 0.45 1.0 $&top )
set tags   = ( lo mid hi )

foreach k 1 2 3
  set tag   = $tags[$k]
  set level = $levels[$k]
  alterparam vth = $level
  reset

  * Coarse sweep of INN down through VTH over +/-100 mV, twenty times the
  * 5 mV sigma. SNS hangs from VDD, so the sweep never starts above VDD.
  let start = min($level + 0.1, supply)
  let stop  = $level - 0.1
  dc VSNS $&start $&stop -1m
  let half     = v(VDD)[0]/2
  let comp_top = v(comp)[0]
  let comp_end = v(comp)[length(v(comp)) - 1]
  let coarse   = $fail
  meas dc coarse when v(comp)=half rise=1

  * Fine sweep in 50 uV steps over +/-2 mV of the coarse crossing. COMP must
  * start low and end high in both sweeps, or the crossing is not the trip.
  if coarse < 1e29 and comp_top < 0.1 and comp_end > 2*half - 0.1
    let start = coarse + 2m
    let stop  = coarse - 2m
    dc VSNS $&start $&stop -50u
    let half     = v(VDD)[0]/2
    let vth_held = v(inp)[0]
    let comp_top = v(comp)[0]
    let comp_end = v(comp)[length(v(comp)) - 1]
    let trip     = $fail
    meas dc trip when v(comp)=half rise=1
    if trip < 1e29 and comp_top < 0.1 and comp_end > 2*half - 0.1
      let offset = 1e3*(trip - vth_held)
      echo "vth_{$tag}_v = $&vth_held"
      echo "offset_{$tag}_mv = $&offset"
    end
  end
end
.endc

.end
