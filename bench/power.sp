* power: supply power at 50 uA with COMP held high, then low
.include bench/fixture.spice

* The threshold sits 0.2 V above V(SNS) for COMP high, then 0.2 V
* below it for COMP low. Power is averaged over the last 100 ns of a
* 300 ns transient, so no operating point is trusted for idle current.
.param vth=0.9
IIN   VDD  IN   50u
VTHS  VTHS 0    {vth}
VENS  VENS 0    {vdd}

.control
op
let sense = v(SNS)
let vth_high = sense + 0.2
let vth_low = sense - 0.2
set vth_high = $&vth_high
set vth_low = $&vth_low
let vhalf = v(VDD)/2
set vhalf = $&vhalf

alterparam vth = $vth_high
reset
tran 1n 300n
meas tran ihigh avg i(VDD) from=200n to=300n
meas tran comp_high avg v(COMP) from=200n to=300n
let power = -ihigh*v(VDD)[0]*1000
set power_high = $&power
set comp_high = $&comp_high

alterparam vth = $vth_low
reset
tran 1n 300n
meas tran ilow avg i(VDD) from=200n to=300n
meas tran comp_low avg v(COMP) from=200n to=300n
let power_low = -ilow*v(VDD)[0]*1000

if $comp_high > $vhalf
  if comp_low < $vhalf
    let power_mw = max($power_high, power_low)
    echo "power_mw = $&power_mw"
    echo "power_comp_high_mw = $power_high"
    echo "power_comp_low_mw = $&power_low"
  end
end
.endc
.end
