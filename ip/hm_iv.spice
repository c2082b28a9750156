* ----------------------------------------------------------------------------
* hm_iv.spice: 10 kOhm res_high_po current-to-voltage stage
* ----------------------------------------------------------------------------

.subckt hm_iv VDD SNS

* four 2.5 kOhm segments, 1.41 um wide (the kit's _1p41 model) for matching
* Note that the body terminal sits on VDD, because the resistor is drawn
* over an n-well tied to the supply to keep substrate noise off SNS.
XR1 VDD n1  VDD sky130_fd_pr__res_high_po_1p41 l=9.65
XR2 n1  n2  VDD sky130_fd_pr__res_high_po_1p41 l=9.65
XR3 n2  n3  VDD sky130_fd_pr__res_high_po_1p41 l=9.65
XR4 n3  SNS VDD sky130_fd_pr__res_high_po_1p41 l=9.65

.ends hm_iv
