* rout: output resistance at 50 uA with OUT held
.include bench/fixture.spice

.param vout=0.5
IIN   VDD  IN   50u
VTHS  VTHS 0    {vdd-1}
VENS  VENS 0    {vdd}
VHOLD SNS  0    {vout}

.option reltol=1e-9 abstol=1e-18 gmin=1e-15

* Each figure is dV/dI over +/-25 mV around the held level. The tight
* tolerances are needed because the current moves by picoamperes. Where
* the conductance sits within picoamperes per volt of zero its sign is
* noise, so the magnitude is taken.
.control
foreach level 0.5 1.0 1.6
  alterparam vout = $level - 0.025
  reset
  op
  let current = i(VPR)
  set ilow = $&current
  alterparam vout = $level + 0.025
  reset
  op
  let rout = 0.05/abs(i(VPR) - $ilow)/1000
  if $level = 0.5
    echo "rout_kohm = $&rout"
  end
  if $level = 1.0
    echo "rout_1v0_kohm = $&rout"
  end
  if $level = 1.6
    echo "rout_1v6_kohm = $&rout"
  end
end
.endc
.end
