* main: trip point and edges over a 10 to 90 to 10 uA triangle
.include bench/fixture.spice

* The triangle peaks at 2.1 us, so the source passes 50 uA at 1.1 us
* rising and 3.1 us falling, at 40 uA per us.
IIN   VDD  IN   pwl(0 10u 100n 10u 2.1u 90u 4.1u 10u 4.3u 10u)
VTHS  VTHS 0    {vdd-0.5}
VENS  VENS 0    {vdd}

.control
tran 1n 4.3u
wrdata main_wave.txt v(SNS) v(VTH) v(COMP) i(VPR)
let half = v(VDD)[0]/2
let trip = -1
meas tran trip when v(COMP) = half rise=1
if trip > 0
  let trip_current = 10u + (trip - 100n)*40
  let trip_error_pct = (trip_current - 50u)/50u*100
  echo "trip_error_pct = $&trip_error_pct"
end

* Edges are counted by asking for ever later crossings until one fails.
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
