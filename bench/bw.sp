* bw: small-signal bandwidth and peaking of Iout/Iin at 50 uA
.include bench/fixture.spice

IIN   VDD  IN   dc 50u ac 1
VTHS  VTHS 0    {vdd-1}
VENS  VENS 0    {vdd}

.control
ac dec 50 100k 3g
let gain = mag(i(VPR))
let gain_dc = gain[0]
let gain_max = vecmax(gain)
let f3db = -1
meas ac f3db when gain = gain_dc*0.70710678 fall=1
if f3db > 0
  let bw_mhz = f3db/1e6
  echo "bw_mhz = $&bw_mhz"
end
let peaking_db = 20*log10(gain_max/gain_dc)
echo "peaking_db = $&peaking_db"
.endc
.end
