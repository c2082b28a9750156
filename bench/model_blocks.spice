* ----------------------------------------------------------------------------
* model_blocks.spice: channel blocks around the model's block runs
* ----------------------------------------------------------------------------

* The including deck adds the core instance, the drive of IN and whatever
* holds or probes OUT and SNS.

* supplies and reference
VDD   VDD  0    {vdd}
IREF  VDD  IREF 10u

* enable and threshold
VENS  VENS 0    {vdd}
REN   VENS EN   1k
VTHS  VTHS 0    {vdd-1}
RVTH  VTHS VTH  10k

* bias, resistor, routes, comparator and its load
XBIAS   VDD 0 EN IREF G X2 VCAS NBIAS IN hm_bias
XIV     VDD SNS RTH hm_iv
XROUTES IN G X2 SNS 0 hm_routes
XCOMP   VDD 0 EN VTH SNS NBIAS COMP hm_comp
XLOAD   COMP 0 0 VDD VDD COMPB sky130_fd_sc_hd__inv_2
