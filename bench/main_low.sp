* main_low: trip point and edges against a 10 uA threshold
.include bench/fixture.spice

* VTH sits 0.1 V below VDD, 10 uA into the nominal 10 kOhm. The triangle
* runs 5 to 15 to 5 uA and passes 10 uA at 1.1 us rising, at 5 uA per us,
* so that the channel's delay against this threshold (about 14 ns at ss)
* moves the trip current by under 0.1 uA.
IIN   VDD  IN   pwl(0 5u 100n 5u 2.1u 15u 4.1u 5u 4.3u 5u)
VTHS  VTHS 0    {vdd-0.1}
VENS  VENS 0    {vdd}

.control
tran 1n 4.3u
let half = v(VDD)[0]/2
let trip = -1
meas tran trip when v(COMP) = half rise=1
if trip > 0
  let trip_current = 5u + (trip - 100n)*5
  let trip_error_pct = (trip_current - 10u)/10u*100
  echo "trip_error_pct = $&trip_error_pct"
end

* edges counted as in the main bench
let edges = 0
let crossing = -1
meas tran crossing when v(COMP) = half cross=1
if crossing > 0
  let edges = 1
  let crossing = -1
  meas tran crossing when v(COMP) = half cross=2
  if crossing > 0
    let edges = 2
    let crossing = -1
    meas tran crossing when v(COMP) = half cross=3
    if crossing > 0
      let edges = 3
    end
  end
end
echo "edges = $&edges"
.endc
.end
