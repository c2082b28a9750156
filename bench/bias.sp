hm_bias testbench with the core at 50 uA
* ----------------------------------------------------------------------------
* bias.sp: hm_bias driving hm_core at 50 uA
* ----------------------------------------------------------------------------

.include ip/hm_core.spice
.include ip/hm_routes.spice

.param rforce=1T

* Gear integration, because trapezoidal ringing after the EN edge leaves
* tens of microamperes of alternating error in the probe currents.
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
VDD     VDD     0       {vdd}
VEN     ENSRC   0       dc {vdd} pwl(0 0 300n 0 301n {vdd})
REN     ENSRC   EN      1k
IREF    VDD     IREF    10u
IIN     VDD     IN      50u
RIN     IN      0       100k
CIN     IN      0       0.5p
VOUT    OUTSRC  0       {vdd-0.5}
VPOUT   OUTSRC  OUT     0

* RGF is 1 TOhm except in the compliance run, where 1 mOhm holds G at
* 0.9 V
VGF     GF      0       0.9
RGF     GF      G       {rforce}

* ----------------------------------------------------------------------------
* Bias, core and routes
* ----------------------------------------------------------------------------
XBIAS   VDD 0 EN IREF IB1 IB2 VCAS NBIAS IN hm_bias
VPIB1   IB1     G       0
VPIB2   IB2     X2      0
XCORE   IN OUT G X2 VCAS 0                  hm_core
* no resistor here, so the SNS route sits on the held OUT
XROUTES IN G X2 OUT 0                       hm_routes

.control
* transmission at the resistor's operating point
op
if length(i(vpout)) > 0
  let ib1_ua = i(vpib1)*1e6
  let ib2_ua = i(vpib2)*1e6
  let ib2_ratio_err_pct = (i(vpib2)/10e-6/4 - 1)*100
  let ib1_ratio_err_pct = (i(vpib1)/10e-6/2.25 - 1)*100
  let vcas_v = v(vcas)
  let err_50u_pct = (i(vpout)/50e-6 - 1)*100
  let ibias_other_ua = (-i(vdd) - 60e-6 - i(vpib1) - i(vpib2))*1e6
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "ib2_ratio_err_pct = $&ib2_ratio_err_pct"
  echo "ib1_ratio_err_pct = $&ib1_ratio_err_pct"
  echo "vcas_v = $&vcas_v"
  echo "err_50u_pct = $&err_50u_pct"
  echo "ibias_other_ua = $&ibias_other_ua"
  echo "vout_v = $&v(outsrc)"
end

* Ib1 with core node G forced to 0.9 V
alterparam rforce = 1m
reset
op
if length(i(vpib1)) > 0
  let ib1_g0v9_ua = i(vpib1)*1e6
  echo "ib1_g0v9_ua = $&ib1_g0v9_ua"
end
alterparam rforce = 1T

* EN low, then rising at 300 ns
reset
op
if length(i(vpib2)) > 0
  let ib2_final = i(vpib2)
  set ib2_final = $&ib2_final
  let ib1_final = i(vpib1)
  set ib1_final = $&ib1_final
  tran 1n 2u
  if length(time) > 10
    meas tran idd_avg avg i(vdd) from=200n to=290n
    if length(idd_avg) > 0
      let idd_off_ua = (-idd_avg - 60e-6)*1e6
      echo "idd_off_ua = $&idd_off_ua"
    end
    let ib2_dev = abs(i(vpib2)/$ib2_final - 1)
    meas tran ib2_late when ib2_dev=0.01 cross=last
    if length(ib2_late) > 0
      let ib2_settle_ns = (ib2_late - 300.5e-9)*1e9
      echo "ib2_settle_1pct_ns = $&ib2_settle_ns"
    end
    let ib1_dev = abs(i(vpib1)/$ib1_final - 1)
    meas tran ib1_late when ib1_dev=0.01 cross=last
    if length(ib1_late) > 0
      let ib1_settle_ns = (ib1_late - 300.5e-9)*1e9
      echo "ib1_settle_1pct_ns = $&ib1_settle_ns"
    end
  end
end
.endc

.end
