hm_bias loop step testbench
* ----------------------------------------------------------------------------
* bias_step.sp: hm_bias reference loop step response
* ----------------------------------------------------------------------------

* The reference amplifier of hm_bias is a feedback loop. A 5 % step of
* IREF at 200 ns shows its damping. The first overshoot of Ib2 is mostly
* feed-forward through the Miller network and decays without ringing, so
* the damping figure is the undershoot below the final value after the
* peak, which a ringing loop would show.
.option method=gear

* supplies and sources
VDD     VDD     0       {vdd}
VEN     EN      0       {vdd}
IREF    VDD     IREF    pwl(0 10u 200n 10u 201n 10.5u)
IIN     VDD     IN      50u
RIN     IN      0       100k
CIN     IN      0       0.5p
VOUT    OUTSRC  0       {vdd-0.5}
VPOUT   OUTSRC  OUT     0

* bias, core and routes
XBIAS   VDD 0 EN IREF IB1 IB2 VCAS NBIAS IN hm_bias
VPIB1   IB1     G       0
VPIB2   IB2     X2      0
XCORE   IN OUT G X2 VCAS 0                  hm_core
* no resistor here, so the SNS route sits on the held OUT
XROUTES IN G X2 OUT 0                       hm_routes

.control
tran 0.1n 1u
let ib2 = i(VPIB2)
let before = -1
let after = -1
let peak = -1
let tpeak = -1
meas tran before avg ib2 from=150n to=200n
meas tran after avg ib2 from=900n to=1u
meas tran peak max ib2 from=200n to=1u
meas tran tpeak max_at ib2 from=200n to=1u
if tpeak > 0
  set tpeak = $&tpeak
  let trough = -1
  meas tran trough min ib2 from=$tpeak to=1u
  if after > 0
    if peak > 0
      if trough > 0
        let step = after - before
        let overshoot_pct = (peak - after)/step*100
        let undershoot_pct = (after - trough)/step*100
        let step_ua = step*1e6
        echo "overshoot_pct = $&overshoot_pct"
        echo "undershoot_pct = $&undershoot_pct"
        echo "step_ua = $&step_ua"
      end
    end
  end
end
.endc
.end
