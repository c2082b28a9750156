* ----------------------------------------------------------------------------
* hm_comp.spice: rail-to-rail continuous-time current-sense comparator
* ----------------------------------------------------------------------------

.subckt hm_comp VDD VSS EN INP INN NBIAS COMP

* enable inverter
XMEN_N EN_B   EN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ logic only
XMEN_P EN_B   EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ logic only

* bias gate switch
XMSW_N NBIAS  EN     gate_n VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ carries gate charge only
XMSW_P NBIAS  EN_B   gate_n VDD  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ passes NBIAS at ss, 1.62 V
XMSW_D gate_n EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ grounds mirror gates when off

* PMOS bias
XMBN   pbias  gate_n VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 10 uA, one unit
XMBPa  pbias  pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ diode, 5 uA per unit
XMBPb  pbias  pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ diode, 5 uA per unit
XMBPU  pbias  EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ turns the PMOS tail off

* tails
XMTN   tail_n gate_n VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 10 uA, one unit
XMTPa  tail_p pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 10 uA, matches the bias diode
XMTPb  tail_p pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 10 uA, matches the bias diode

* NMOS input pair
XMIN1  sum_p  INP    tail_n VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ gm/ID about 22, wider costs delay at the top of the range
XMIN2  sum_m  INN    tail_n VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ gm/ID about 22, wider costs delay at the top of the range

* PMOS input pair
XMIP1  fold_p INP    tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ body on source, gm/ID about 15 raises Gm over the mirrors
XMIP2  fold_m INN    tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ body on source, gm/ID about 15 raises Gm over the mirrors

* PMOS pair loads
XMFP   fold_p fold_p VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode, L=1 cuts its mismatch current by 40 % for 17 mV more Vgs
XMFM   fold_m fold_m VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode, L=1 cuts its mismatch current by 40 % for 17 mV more Vgs

* current summing
XMXP   sum_m  fold_p VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ adds I(INP pfet) to the INN side, matches XMFP
XMXM   sum_p  fold_m VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ adds I(INN pfet) to the INP side, matches XMFM
* The PMOS units here, in XMOP and in XMOM give about 70 % of the offset
* variance, yet stay at 1 um2. Vsg must stay low for the NMOS pair at the top
* of the range, and larger units slow the channel's edge at the 10 uA
* threshold at ss to about 15 ns.
XMSPa  sum_p  sum_p  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode, low Vsg for NMOS pair headroom
XMSPb  sum_p  sum_p  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode, low Vsg for NMOS pair headroom
XMSMa  sum_m  sum_m  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode, low Vsg for NMOS pair headroom
XMSMb  sum_m  sum_m  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode, low Vsg for NMOS pair headroom
XMSPU  sum_p  EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ cuts mirror leakage while disabled
XMSMU  sum_m  EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ cuts mirror leakage while disabled

* single-ended conversion
XMOPa  sum_out sum_p  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ full summed current
XMOPb  sum_out sum_p  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ full summed current
XMOM   mirror  sum_m  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ half current trims the settled supply
XMMD   mirror  mirror VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, L=1 halves its mismatch current, sets the mirror drain level
XMMOa  sum_out mirror VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1:2 restores the full summed current
XMMOb  sum_out mirror VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1:2 restores the full summed current
XMOD   sum_out EN_B   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ holds stage two off while disabled

* gain stage
* The stage trips within 70 mV of the mirror diode's Vgs at every corner, so
* both single-ended mirrors see nearly the same drain voltage at the trip point
* and cancel most of their Early error. XMGN stays at L=0.5 because a longer
* gate on sum_out slows both comparator edges.
XMGNa  stage  sum_out VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 5 uA per unit, short gate for the sum_out slew
XMGNb  stage  sum_out VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 5 uA per unit, short gate for the sum_out slew
XMGPa  stage  pbias   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 10 uA with XMGPb, sets the stage rise time
XMGPb  stage  pbias   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 10 uA with XMGPa, sets the stage rise time
XMGU   stage  EN      VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ holds COMP low while disabled

* output inverter
XMINV_N COMP  stage  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ low trip point speeds the slow stage edge
XMINV_P COMP  stage  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives one inv_2

* wire loads
CW1    gate_n  VSS 3f
CW2    pbias   VSS 3f
CW3    tail_n  VSS 2f
CW4    tail_p  VSS 2f
CW5    sum_p   VSS 3f
CW6    sum_m   VSS 3f
CW7    fold_p  VSS 2f
CW8    fold_m  VSS 2f
CW9    mirror  VSS 2f
CW10   sum_out VSS 3f
CW11   stage   VSS 2f
CW12   EN_B    VSS 2f
CW13   COMP    VSS 2f

.ends hm_comp
