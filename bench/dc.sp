* dc: transmission error at 5, 10, 50 and 100 uA
.include bench/fixture.spice

.param iin=50u
IIN   VDD  IN   {iin}
VTHS  VTHS 0    {vdd-1}
VENS  VENS 0    {vdd}

.control
op
let err = (i(VPR) - 50u)/50u*100
echo "err_50u_pct = $&err"

alterparam iin=5u
reset
op
let err = (i(VPR) - 5u)/5u*100
echo "err_5u_pct = $&err"

alterparam iin=10u
reset
op
let err = (i(VPR) - 10u)/10u*100
echo "err_10u_pct = $&err"

alterparam iin=100u
reset
op
let err = (i(VPR) - 100u)/100u*100
echo "err_100u_pct = $&err"
.endc
.end
