* main_ith: trip point, edges and power with the threshold as a current
.include bench/fixture_current.spice

* Each triangle passes its threshold at 1.1 us rising and 3.1 us falling,
* as in the main and main_low benches: 10 to 90 to 10 uA at 40 uA per us
* against 50 uA, then 5 to 15 to 5 uA at 5 uA per us against 10 uA.
.param ith=50u low=10u high=90u
IIN   VDD  IN   pwl(0 {low} 100n {low} 2.1u {high} 4.1u {low} 4.3u {low})
VENS  VENS 0    {vdd}

.control
foreach threshold 50 10

  * triangle about the threshold
  if $threshold = 50
    set low = 10u
    set high = 90u
  else
    set low = 5u
    set high = 15u
  end
  set ith = {$threshold}u
  alterparam ith = $ith
  alterparam low = $low
  alterparam high = $high
  reset
  tran 1n 4.3u
  let held = v(VTH)[0]
  echo "vth_{$threshold}u_v = $&held"

  * trip current at the rising edge
  let half = v(VDD)[0]/2
  let trip = -1
  meas tran trip when v(COMP) = half rise=1
  if trip > 0
    let trip_current = $low + (trip - 100n)*($high - $low)/2u
    let error_pct = (trip_current - $ith)/$ith*100
    echo "trip_{$threshold}u_pct = $&error_pct"
  end

  * edges, by asking for ever later crossings until one fails
  let edges = 0
  let more = 1
  while more > 0
    let crossing = -1
    let next = edges + 1
    meas tran crossing when v(COMP) = half cross=$&next
    if crossing > 0
      let edges = next
    else
      let more = 0
    end
    if edges > 2
      let more = 0
    end
  end
  echo "edges_{$threshold}u = $&edges"
end

* supply power at 50 uA, threshold current included, with COMP held high
* by a 30 uA threshold and then low by 70 uA, each averaged over the last
* 100 ns of 300 ns
alterparam low = 50u
alterparam high = 50u
alterparam ith = 30u
reset
tran 1n 300n
meas tran supply_high avg i(VDD) from=200n to=300n
meas tran comp_high avg v(COMP) from=200n to=300n
let power = -supply_high*v(VDD)[0]*1000
set power_high = $&power
set comp_high = $&comp_high

alterparam ith = 70u
reset
tran 1n 300n
meas tran supply_low avg i(VDD) from=200n to=300n
meas tran comp_low avg v(COMP) from=200n to=300n
let power_low = -supply_low*v(VDD)[0]*1000
let vhalf = v(VDD)[0]/2

if $comp_high > vhalf
  if comp_low < vhalf
    let power_mw = max($power_high, power_low)
    echo "power_mw = $&power_mw"
    echo "power_comp_high_mw = $power_high"
    echo "power_comp_low_mw = $&power_low"
  end
end
.endc
.end
