* ----------------------------------------------------------------------------
* hm_channel.spice: current-sense channel top level
* ----------------------------------------------------------------------------

* OUT and SNS are separate pins so that a testbench can read Iout
* through a 0 V probe between the core and the resistor.
.subckt hm_channel VDD VSS EN IREF IN VTH COMP OUT SNS

Xbias   VDD VSS EN IREF G X2 VCAS NBIAS IN hm_bias
Xcore   IN OUT G X2 VCAS VSS hm_core
Xiv     VDD SNS hm_iv
Xcomp   VDD VSS EN VTH SNS NBIAS COMP hm_comp
Xroutes IN G X2 SNS VSS hm_routes

.ends hm_channel
