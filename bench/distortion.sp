* distortion: Iout for 40 uA plus a 35 uA, 1 MHz sine
.include bench/fixture.spice

* Eight cycles are written on a 1 ns grid. The first three are start-up
* and are dropped by the script that reads the record.
IIN   VDD  IN   sin(40u 35u 1meg)
VTHS  VTHS 0    {vdd-1}
VENS  VENS 0    {vdd}

.control
tran 1n 8u
linearize i(VPR)
wrdata distortion.txt i(VPR)
.endc
.end
