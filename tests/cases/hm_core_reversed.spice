* ----------------------------------------------------------------------------
* hm_core_reversed.spice: hm_core with two units written reversed
* ----------------------------------------------------------------------------

.subckt hm_core IN OUT G X2 VCAS VSS

* sizes, written by make size
.param w_mirror   = 3.75   $ MM1 of 6 units holds 15.7 um2 for the mismatch row
.param w_shifter  = 13.25  $ Mb1 unit at Ib1/4, low density keeps the slope flat over temperature
.param w_cascode  = 14.80  $ Mc finger at 50 uA/4, low Vov keeps Y2 up at OUT = 0.5 V
* end of sizes

* input mirror MM1, 6 units of L=0.7, triode
XMM1a IN  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM1b IN  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM1c IN  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM1d IN  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM1e IN  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM1f IN  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}

* output mirror MM2, 8 units, m = 8/6 sets the slope
XMM2a X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM2b X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM2c X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM2d X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM2e X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM2f X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM2g X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}
XMM2h X2  G    VSS VSS sky130_fd_pr__nfet_01v8 w={w_mirror} l=0.7 ad={0.29*w_mirror} as={0.29*w_mirror} pd={2*w_mirror+0.58} ps={2*w_mirror+0.58}

* input shifter Mb1, 4 units of L=0.4 at Ib1
XMb1a G   G    IN  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb1b G   G    IN  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb1c IN  G    G   VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb1d G   G    IN  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}

* output shifter Mb2, 7 units, at Mb1's current density when Iout = 7/4 Ib1
XMb2a Y2  G    X2  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb2b Y2  G    X2  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb2c Y2  G    X2  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb2d Y2  G    X2  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb2e Y2  G    X2  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb2f Y2  G    X2  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}
XMb2g y2  G    X2  VSS sky130_fd_pr__nfet_01v8 w={w_shifter} l=0.4 ad={0.29*w_shifter} as={0.29*w_shifter} pd={2*w_shifter+0.58} ps={2*w_shifter+0.58}

* output cascode Mc, 4 fingers of L=0.5
XMca  OUT VCAS Y2  VSS sky130_fd_pr__nfet_01v8 w={w_cascode} l=0.5 ad={0.29*w_cascode} as={0.29*w_cascode} pd={2*w_cascode+0.58} ps={2*w_cascode+0.58}
XMcb  Y2  VCAS OUT VSS sky130_fd_pr__nfet_01v8 w={w_cascode} l=0.5 ad={0.29*w_cascode} as={0.29*w_cascode} pd={2*w_cascode+0.58} ps={2*w_cascode+0.58}
XMcc  OUT VCAS Y2  VSS sky130_fd_pr__nfet_01v8 w={w_cascode} l=0.5 ad={0.29*w_cascode} as={0.29*w_cascode} pd={2*w_cascode+0.58} ps={2*w_cascode+0.58}
XMcd  OUT VCAS Y2  VSS sky130_fd_pr__nfet_01v8 w={w_cascode} l=0.5 ad={0.29*w_cascode} as={0.29*w_cascode} pd={2*w_cascode+0.58} ps={2*w_cascode+0.58}

.ends hm_core
