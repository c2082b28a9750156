* bw_held: bandwidth with OUT held at AC ground, for comparison with bw
.include bench/fixture.spice

* SNS is held at the level it takes in bw: a first operating point gives
* the resistor's value, from which the held level is set.
.param vhold=1.3
IIN   VDD  IN   dc 50u ac 1
VTHS  VTHS 0    {vdd-1}
VENS  VENS 0    {vdd}
VHOLD SNS  0    {vhold}

.control
op
let supply = v(VDD)
let resistor = (supply - v(SNS))/(i(VPR) + i(VHOLD))
let level = supply - resistor*i(VPR)
set level = $&level
alterparam vhold = $level
reset

ac dec 50 100k 3g
let gain = mag(i(VPR))
let gain_dc = gain[0]
let gain_max = vecmax(gain)
let f3db = -1
meas ac f3db when gain = gain_dc*0.70710678 fall=1
if f3db > 0
  let bw_held_mhz = f3db/1e6
  echo "bw_held_mhz = $&bw_held_mhz"
  echo "sns_held_v = $level"
end
let peaking_held_db = 20*log10(gain_max/gain_dc)
echo "peaking_held_db = $&peaking_held_db"
.endc
.end
