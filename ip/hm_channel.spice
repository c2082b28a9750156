* ----------------------------------------------------------------------------
* hm_channel.spice: current-sense channel top level
* ----------------------------------------------------------------------------

* OUT and SNS are separate pins so that a testbench can read Iout
* through a 0 V probe between the core and the resistor. RTH is the low
* end of hm_iv's replica string: tied to VTH in current mode, open in
* voltage mode (Hunmira architecture, section 12).
.subckt hm_channel VDD VSS EN IREF IN VTH COMP OUT SNS RTH

Xbias   VDD VSS EN IREF G X2 VCAS NBIAS IN hm_bias
Xcore   IN OUT G X2 VCAS VSS hm_core
Xiv     VDD SNS RTH hm_iv
Xcomp   VDD VSS EN VTH SNS NBIAS COMP hm_comp
Xroutes IN G X2 SNS VSS hm_routes

.ends hm_channel
