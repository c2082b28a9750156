hm_comp offset testbench
* ----------------------------------------------------------------------------
* comp_offset.sp: hm_comp trip offset at VTH = 1.0 V
* ----------------------------------------------------------------------------

VDD      VDD      0  {vdd}
VEN      en_src   0  {vdd}
VTH      vth      0  1.0
VSNS     sns      0  1.0

* bias and drive as in the block testbench
IB       VDD      nbias  10u
XMB      nbias    nbias  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
REN      en_src   en     1k
RP       vth      inp    10k
RN       sns      inn    10k
XC       VDD 0 en inp inn nbias comp hm_comp
XL       comp 0 0 VDD VDD load sky130_fd_sc_hd__inv_2

.control

* INN is swept down over +/-100 mV, more than ten sigma of the offset. A
* trip point outside the sweep leaves the measure at its sentinel, so no
* figure is printed and the run fails.
set fail = 1e30

* trip point, INN swept down through VTH
dc VSNS 1.1 0.9 -0.1m
let half     = v(VDD)[0]/2
let vth_held = v(inp)[0]
let comp_top = v(comp)[0]
let comp_end = v(comp)[length(v(comp)) - 1]
let trip     = $fail
meas dc trip when v(comp)=half rise=1

* COMP must start low and end high, or the crossing is not the trip point
if trip < 1e29 and comp_top < 0.1 and comp_end > 2*half - 0.1
  let offset_mv = 1e3*(trip - vth_held)
  echo "vth_held_v = $&vth_held"
  echo "offset_mv = $&offset_mv"
end
.endc

.end
