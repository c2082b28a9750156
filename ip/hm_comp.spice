* ----------------------------------------------------------------------------
* hm_comp.spice: rail-to-rail continuous-time current-sense comparator
* ----------------------------------------------------------------------------

.subckt hm_comp VDD VSS EN INP INN NBIAS COMP

* enable inverter
XMEN_N   EN_B     EN       VSS      VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ logic only
XMEN_P   EN_B     EN       VDD      VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ logic only

* bias gate switch
XMSW_N   NBIAS    EN       gate_n   VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ carries gate charge only
XMSW_P   NBIAS    EN_B     gate_n   VDD    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ passes NBIAS at ss, 1.62 V
XMSW_D   gate_n   EN_B     VSS      VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ grounds mirror gates when off

* PMOS source bias
XMBN     pbias    gate_n   VSS      VSS    sky130_fd_pr__nfet_01v8      w=2    l=2.4  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 5 uA, half the reference
XMBPa    pbias    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ diode, one fold source unit
XMBPb    pbias    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ diode, one fold source unit
XMBPU    pbias    EN       VDD      VDD    sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ lifts about 1 pF of gates within 10 ns

* cascode bias
* pcas sits one low-density lvt Vsg below VDD, which leaves the fold sources
* 0.25 to 0.45 V over the corners. The PMOS tail shares the diode.
XMPCD    pcas     pcas     VDD      VDD    sky130_fd_pr__pfet_01v8_lvt  w=0.7  l=4    ad=0.203 as=0.203 pd=1.98  ps=1.98  $ density sets the fold source vds, 0.05 V spare at ss_cold
XMPCN    pcas     gate_n   VSS      VSS    sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1.5 uA
XMPCU    pcas     EN       VDD      VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cuts the tail and cascodes while disabled
XMNCP    ncas     pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one fold source unit, 2.5 uA
XMNCD    ncas     ncas     VSS      VSS    sky130_fd_pr__nfet_01v8      w=1    l=12   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long diode keeps XMDP saturated at 0.45 V
XMNCO    ncas     EN_B     VSS      VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ stops the clamp leaking while disabled

* tails
* The PMOS tail is a high-overdrive lvt device, so its current falls away as
* tail_p nears VDD at the top of the range. A stiff source there would feed
* the INN device when INN steps 0.4 V down and charge bottom_m toward VDD.
XMTN     tail_n   gate_n   VSS      VSS    sky130_fd_pr__nfet_01v8      w=2.6  l=1    ad=0.754 as=0.754 pd=5.78  ps=5.78  $ 13 uA for pair gm near VDD, 2 uA under the fold sources
XMTP     tail_p   pcas     VDD      VDD    sky130_fd_pr__pfet_01v8_lvt  w=1.85 l=2    ad=0.537 as=0.537 pd=4.28  ps=4.28  $ 8 uA at 0.45 V, mirrors XMPCD

* NMOS input pair, two units each for a common-centroid quad
XMIN1a   top_p    INP      tail_n   VSS    sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 8 um2 a side for 2.7 mV alone at the top
XMIN1b   top_p    INP      tail_n   VSS    sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 8 um2 a side for 2.7 mV alone at the top
XMIN2a   top_m    INN      tail_n   VSS    sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 8 um2 a side for 2.7 mV alone at the top
XMIN2b   top_m    INN      tail_n   VSS    sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 8 um2 a side for 2.7 mV alone at the top

* PMOS input pair, body on source
XMIP1a   bottom_p INP      tail_p   tail_p sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 20 um2 a side, larger loads SNS at ff_hot
XMIP1b   bottom_p INP      tail_p   tail_p sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 20 um2 a side, larger loads SNS at ff_hot
XMIP2a   bottom_m INN      tail_p   tail_p sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 20 um2 a side, larger loads SNS at ff_hot
XMIP2b   bottom_m INN      tail_p   tail_p sky130_fd_pr__pfet_01v8_lvt  w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 20 um2 a side, larger loads SNS at ff_hot

* fold sources, six units a side
XMUPa    top_p    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUPb    top_p    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUPc    top_p    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUPd    top_p    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUPe    top_p    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUPf    top_p    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUMa    top_m    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUMb    top_m    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUMc    top_m    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUMd    top_m    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUMe    top_m    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom
XMUMf    top_m    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=4    l=2.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 60 um2 of pfet_01v8, 0.2 V vdsat for NMOS pair headroom

* cascodes
XMCP     mirror   pcas     top_p    VDD    sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ matches XMCM
XMCM     sum_out  pcas     top_m    VDD    sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ narrow, its gate area sits on the fold pole
XMKP     mirror   ncas     bottom_p VSS    sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ low-voltage cascode mirror input
XMKM     sum_out  ncas     bottom_m VSS    sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ matches XMKP

* bottom mirror
XMDP     bottom_p mirror   VSS      VSS    sky130_fd_pr__nfet_01v8      w=2.5  l=2.5  ad=0.725 as=0.725 pd=5.58  ps=5.58  $ 0.35 V vdsat lowers its gm, small gate keeps the mirror pole near 1 ns
XMDM     bottom_m mirror   VSS      VSS    sky130_fd_pr__nfet_01v8      w=2.5  l=2.5  ad=0.725 as=0.725 pd=5.58  ps=5.58  $ matches XMDP

* output clamps
* Each clamp turns on as sum_out nears the edge of its cascode, so the fold
* nodes never follow sum_out to a rail. Their drains cross to the mirror side,
* which takes the excess current back through the mirror and costs no supply
* current. Both are off at the trip point at every corner.
XMLP     bottom_p pcas     sum_out  VDD    sky130_fd_pr__pfet_01v8_lvt  w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ wider leaks into the trip at ss
XMLN     top_p    ncas     sum_out  VSS    sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ holds XMKM saturated, narrow for sum_out
XMOD     sum_out  EN_B     VSS      VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ holds stage two off while disabled

* gain stage
XMGN     stage    sum_out  VSS      VSS    sky130_fd_pr__nfet_01v8      w=0.47 l=0.5  ad=0.136 as=0.136 pd=1.52  ps=1.52  $ small gate on sum_out, a weaker one trips near the clamp at ss
XMGP     stage    pbias    VDD      VDD    sky130_fd_pr__pfet_01v8      w=2    l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 8.5 uA, short drain keeps the stage rise fast
XMGU     stage    EN       VDD      VDD    sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ holds COMP low while disabled

* output inverter
XMINV_N  COMP     stage    VSS      VSS    sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ low trip point speeds the slow stage edge
XMINV_P  COMP     stage    VDD      VDD    sky130_fd_pr__pfet_01v8      w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08  $ drives one inv_2, small gate on stage

.ends hm_comp
