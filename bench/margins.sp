hm_core cascode margins with OUT held
* ----------------------------------------------------------------------------
* margins.sp: hm_core output stack biased by hm_bias
* ----------------------------------------------------------------------------

.param vout=0.5

* supplies and sources
VDD     VDD     0       {vdd}
VEN     EN      0       {vdd}
IREF    VDD     IREF    10u
IIN     VDD     IN      50u
RIN     IN      0       100k
CIN     IN      0       0.5p
VOUT    OUTSRC  0       {vout}
VPOUT   OUTSRC  OUT     0

* bias, core and routes
XBIAS   VDD 0 EN IREF G X2 VCAS NBIAS IN    hm_bias
XCORE   IN OUT G X2 VCAS 0                  hm_core
* no resistor here, so the SNS route sits on the held OUT
XROUTES IN G X2 OUT 0                       hm_routes

.end
