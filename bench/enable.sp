* enable: settling after EN rises with 10 uA at IN
.include bench/fixture.spice

* EN rises at 100 ns with a 1 ns edge. SNS has settled when it last
* leaves the band of 1 % around its value at 2.1 us.
IIN   VDD  IN   10u
VTHS  VTHS 0    {vdd-0.5}
VENS  VENS 0    pwl(0 0 100n 0 101n {vdd})

.control
tran 1n 2.1u
let half = v(VDD)[0]/2
let final = v(SNS)[length(v(SNS))-1]
let upper = final*1.01
let lower = final*0.99

let t_upper = 0
let t_lower = 0
meas tran t_upper when v(SNS) = upper cross=LAST
meas tran t_lower when v(SNS) = lower cross=LAST
let t_sense = max(t_upper, t_lower)

* COMP must end low; its last falling edge, if any, also counts.
let t_comp = 0
meas tran comp_peak max v(COMP) from=100n to=2.1u
if comp_peak > half
  meas tran t_comp when v(COMP) = half fall=LAST
end
let comp_end = v(COMP)[length(v(COMP))-1]

if t_sense > 100n
  if comp_end < half
    let settle_ns = (max(t_sense, t_comp) - 100.5n)*1e9
    echo "settle_ns = $&settle_ns"
  end
end
.endc
.end
