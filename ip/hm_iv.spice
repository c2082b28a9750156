* ----------------------------------------------------------------------------
* hm_iv.spice: 10 kOhm res_high_po current-to-voltage stage and its replica
* ----------------------------------------------------------------------------

* RTH is the low end of a replica string, the same four segments as the
* sense string. In current mode the integrator ties RTH to VTH and sinks
* the threshold current from it, so the comparator trips where
* R*Iout = Rth*ITH, whatever the resistor corner. In voltage mode RTH is
* left open. Both strings are drawn interleaved in one row over the same
* n-well, each centred on the row's middle.
.subckt hm_iv VDD SNS RTH

* sense string: four 2.5 kOhm segments, 2.85 um wide (the kit's _2p85
* model) for matching. Note that the body terminal sits on VDD, because the
* resistors are drawn over an n-well tied to the supply to keep substrate
* noise off SNS.
XR1 VDD n1  VDD sky130_fd_pr__res_high_po_2p85 l=20.7
XR2 n1  n2  VDD sky130_fd_pr__res_high_po_2p85 l=20.7
XR3 n2  n3  VDD sky130_fd_pr__res_high_po_2p85 l=20.7
XR4 n3  SNS VDD sky130_fd_pr__res_high_po_2p85 l=20.7

* replica string: the same segments at the same voltages (VTH sits where
* SNS sits at the trip), so Rth/R holds to the segments' mismatch
XRT1 VDD t1  VDD sky130_fd_pr__res_high_po_2p85 l=20.7
XRT2 t1  t2  VDD sky130_fd_pr__res_high_po_2p85 l=20.7
XRT3 t2  t3  VDD sky130_fd_pr__res_high_po_2p85 l=20.7
XRT4 t3  RTH VDD sky130_fd_pr__res_high_po_2p85 l=20.7

.ends hm_iv
