* vin: input voltage at 100 uA
.include bench/fixture.spice

IIN   VDD  IN   100u
VTHS  VTHS 0    {vdd-1}
VENS  VENS 0    {vdd}

.control
op
let vin_mv = v(IN)*1000
echo "vin_100u_mv = $&vin_mv"
.endc
.end
