* delay: 10 to 90 uA input step to the comparator edge
.include bench/fixture.spice

* The threshold is V(SNS) at a steady 50 uA, found by the first
* operating point. The step rises at 20 ns and falls at 120 ns, 1 ns edges.
.param ilow=50u ihigh=50u vth=0.9
IIN   VDD  IN   pwl(0 {ilow} 20n {ilow} 21n {ihigh} 120n {ihigh} 121n {ilow})
VTHS  VTHS 0    {vth}
VENS  VENS 0    {vdd}

.control
op
let vth_50u = v(SNS)
alterparam vth = $&vth_50u
alterparam ilow = 10u
alterparam ihigh = 90u
reset
tran 20p 220n

let half = v(VDD)[0]/2
let trise = -1
let tfall = -1
meas tran trise when v(COMP) = half rise=1 from=20n to=120n
meas tran tfall when v(COMP) = half fall=1 from=120n to=220n
if trise > 0
  if tfall > 0
    let delay_rise_ns = (trise - 20.5n)*1e9
    let delay_fall_ns = (tfall - 120.5n)*1e9
    let delay_ns = max(delay_rise_ns, delay_fall_ns)
    echo "delay_ns = $&delay_ns"
    echo "delay_rise_ns = $&delay_rise_ns"
    echo "delay_fall_ns = $&delay_fall_ns"
  end
end
.endc
.end
