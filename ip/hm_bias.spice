* ----------------------------------------------------------------------------
* hm_bias.spice: reference, core bias currents, VCAS and enable
* ----------------------------------------------------------------------------

.subckt hm_bias VDD VSS EN IREF IB1 IB2 VCAS NBIAS IN

* sizes, written by make size
.param w_mirror   = 3.75   $ XMREPM is one unit of hm_core's MM1
.param w_shifter  = 13.25  $ XMREPB is one unit of hm_core's Mb1
* end of sizes

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* Switches that are off while EN is high use L=0.5 to keep their leakage
* off the bias nets at the hot corners.
XMINVP     EN_B   EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic only, minimum L
XMINVN     EN_B   EN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ logic only, minimum L
XMOFFREF   IREF   EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ shunts IREF at 60 mV
XMOFFNB    NBIAS  EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ gate load only
XMOFFVC    VCAS   EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ discharges VCAS decoupling
XMOFFG     IB1    EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ core node G low when off
XMOFFCP    VCP    EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cascodes start fully on
XMOFFPG    PGATE  EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit gates high when off
XMOFFLD    LOAD   EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ amplifier load gate high when off
XMCLAMP    IN     EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.8   l=0.5  ad=0.522  as=0.522  pd=4.18   ps=4.18   $ W: 229 mV at 100 uA (ss), 1.8 fF at most. L: 44 pA at ff_hot
XMOFFPR    PROBE  EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ assist idle when off

* ----------------------------------------------------------------------------
* Input limiter
* ----------------------------------------------------------------------------
* The clamp lets go of IN with EN, about 80 ns before the core takes the
* source current, and the source would charge IN towards 10 V in that
* time. The diode holds IN below 1.2 V until G is up, and at the working
* level of IN (under 0.2 V) it leaks a few nanoamperes at most.
XMLIMIT    IN     IN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1.13 V at 100 uA (ss), 3 nA at 100 uA (ff_hot)

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
XMREF      IREF   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same unit as the comparator's NBIAS mirrors
* Resistors take the kit's width-specific model names, which Magic
* extracts and netgen keeps apart from the generic res_high_po.
XRNB       IREF   NBIAS  VSS         sky130_fd_pr__res_high_po_0p35 l=5                                                   $ 5.9 kOhm, isolates the NBIAS load, carries no DC
XMCOPY     COPY   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ exact copy of MREF, vds held at NBIAS

* The amplifier holds the copy drain at NBIAS so that the copy has the
* same vds as MREF. A plain diode-connected PMOS has no room for this
* at ss_cold, 1.62 V.
XMTAIL     TAIL   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=1.2  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ about 7 uA
XMIN1      LOAD   COPY   TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ lvt keeps tail vds at 1.62 V
XMIN2      PGATE  NBIAS  TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to MIN1
XMLD1      LOAD   LOAD   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt keeps MIN1 saturated
XMLD2      PGATE  LOAD   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to MLD1
XCC        PGATE  CZ                 sky130_fd_pr__cap_mim_m3_1  w=18    l=18                                             $ Miller, splits PGATE and COPY poles
XRZ        CZ     COPY   VSS         sky130_fd_pr__res_high_po_0p35 l=40                                                  $ Miller zero into the left half plane

* ----------------------------------------------------------------------------
* Start-up assist
* ----------------------------------------------------------------------------
* A probe unit on PGATE works against a half-unit sink. Until the units
* reach half their current, PROBE stays low and MAS pulls PGATE down
* at about 20 uA. Without it the amplifier slews the unit gates at its
* 7 uA tail current only.
XMPPR      PROBE  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ one PMOS unit, in triode when settled
XMNPR      PROBE  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ about 1.25 uA, trips at half a unit
XMAIP      ASSIST PROBE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic only, minimum L
XMAIN      ASSIST PROBE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ logic only, minimum L
XMAS       PGATE  ASSIST ASRC   VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ switch, current set by MASL
XMASL      ASRC   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ about 20 uA, bounds the overshoot

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* The narrow diode puts VCP low enough that each unit keeps at least
* 180 mV above vdsat, and high enough that the cascodes hold their
* drains up to about VDD - 0.4 V (core node G reaches 0.84 V).
XMSWCB     SCB    EN_B   VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ switch, small drop at 2.5 uA
XMPCB      VCP    VCP    SCB    VDD  sky130_fd_pr__pfet_01v8     w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ low W/L sets the unit vds margin
XMNCB      VCP    NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ about 2.5 uA

* ----------------------------------------------------------------------------
* PMOS units, 2.5 uA each
* ----------------------------------------------------------------------------
* Every unit is a separate instance, so that each draws its own mismatch.
* Each unit drives its own cascode through a node of its own (SREF1 and
* so on), as drawn: a short strap joins the two, and a node shared by a
* group would need a long track with its capacitance.

* reference into COPY
XMPREF1    SREF1  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 2.5 uA unit, 9 um2 for matching
XMCREF1    COPY   VCP    SREF1  VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ low Vov, held by VCP
XMPREF2    SREF2  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCREF2    COPY   VCP    SREF2  VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPREF3    SREF3  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCREF3    COPY   VCP    SREF3  VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPREF4    SREF4  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCREF4    COPY   VCP    SREF4  VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58

* Ib1 into core node G
XMPIB1_1   SIB1_1 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same unit as the reference
XMCIB1_1   IB1    VCP    SIB1_1 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same cascode as the reference
XMPIB1_2   SIB1_2 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_2   IB1    VCP    SIB1_2 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB1_3   SIB1_3 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_3   IB1    VCP    SIB1_3 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB1_4   SIB1_4 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_4   IB1    VCP    SIB1_4 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB1_5   SIB1_5 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_5   IB1    VCP    SIB1_5 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB1_6   SIB1_6 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_6   IB1    VCP    SIB1_6 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB1_7   SIB1_7 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_7   IB1    VCP    SIB1_7 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB1_8   SIB1_8 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_8   IB1    VCP    SIB1_8 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB1_9   SIB1_9 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB1_9   IB1    VCP    SIB1_9 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58

* Ib2 into core node X2
XMPIB2_1   SIB2_1 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same unit as the reference
XMCIB2_1   IB2    VCP    SIB2_1 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same cascode as the reference
XMPIB2_2   SIB2_2 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_2   IB2    VCP    SIB2_2 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_3   SIB2_3 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_3   IB2    VCP    SIB2_3 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_4   SIB2_4 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_4   IB2    VCP    SIB2_4 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_5   SIB2_5 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_5   IB2    VCP    SIB2_5 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_6   SIB2_6 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_6   IB2    VCP    SIB2_6 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_7   SIB2_7 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_7   IB2    VCP    SIB2_7 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_8   SIB2_8 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_8   IB2    VCP    SIB2_8 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_9   SIB2_9 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_9   IB2    VCP    SIB2_9 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_10  SIB2_10 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_10  IB2    VCP    SIB2_10 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_11  SIB2_11 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_11  IB2    VCP    SIB2_11 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_12  SIB2_12 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_12  IB2    VCP    SIB2_12 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_13  SIB2_13 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_13  IB2    VCP    SIB2_13 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_14  SIB2_14 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_14  IB2    VCP    SIB2_14 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_15  SIB2_15 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_15  IB2    VCP    SIB2_15 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPIB2_16  SIB2_16 PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCIB2_16  IB2    VCP    SIB2_16 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58

* ----------------------------------------------------------------------------
* VCAS replica, one unit of the core input branch
* ----------------------------------------------------------------------------
* Same unit devices as the core at the same current densities, so REPG
* follows core node G at 50 uA input over corners.
XMPRG1     SRG1   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ with XMPRG2, near one Mb1 unit's Ib1/4
XMCRG1     REPG   VCP    SRG1   VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same cascode as the reference
XMPRG2     SRG2   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCRG2     REPG   VCP    SRG2   VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPRI1     SRI1   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ with RG, one MM1 unit's share at 50 uA
XMCRI1     REPIN  VCP    SRI1   VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same cascode as the reference
XMPRI2     SRI2   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCRI2     REPIN  VCP    SRI2   VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPRI3     SRI3   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCRI3     REPIN  VCP    SRI3   VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMREPM     REPIN  REPG   VSS    VSS  sky130_fd_pr__nfet_01v8     w={w_mirror}  l=0.7 ad={0.29*w_mirror}  as={0.29*w_mirror}  pd={2*w_mirror+0.58}  ps={2*w_mirror+0.58}  $ one MM1 unit at about (Iin + Ib1)/6
XMREPB     REPG   REPG   REPIN  VSS  sky130_fd_pr__nfet_01v8     w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58} $ one Mb1 unit at about Ib1/4

* ----------------------------------------------------------------------------
* VCAS offset
* ----------------------------------------------------------------------------
* VCAS sits above REPG by the difference of two Vgs at one source node:
* the follower XMFOLLOW drops from REPG at low current density and the
* diode XMDIODE rises to VCAS at high density. Both have the same body
* bias, so the threshold cancels and the offset follows the overdrive of
* Mb2 and Mc over process and temperature, whatever the resistor corner.
* The pair is lvt because a standard follower leaves OFFSET near 0.2 V,
* where the sink falls out of saturation at the hot corners.
XMPOF1     SOF1   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ with XMPOF2, 5 uA into the diode, one unit in each array row
XMCOF1     VCAS   VCP    SOF1   VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same cascode as the reference
XMPOF2     SOF2   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMCOF2     VCAS   VCP    SOF2   VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMDIODE    VCAS   VCAS   OFFSET VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=2.7  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 0.74 at 5 uA: 285 to 298 mV over the follower at 125 C, 212 to 223 mV at -40 C
XMFOLLOW   VDD    REPG   OFFSET VSS  sky130_fd_pr__nfet_01v8_lvt w=13.25 l=1    ad=3.8425 as=3.8425 pd=27.08  ps=27.08  $ W/L 13 near weak inversion; the W of one Mb1 unit keeps the row height
XMSINK     OFFSET NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=1    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ three quarters of MREF, 1.4 to 2.0 uA left for the follower
XCDEC      VCAS   VSS                sky130_fd_pr__cap_mim_m3_1  w=16    l=16                                             $ holds VCAS against Mc gate coupling

.ends hm_bias
