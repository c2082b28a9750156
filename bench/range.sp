* range: delay and edges at both ends of the threshold range
.include bench/fixture.spice

* Thresholds are V(SNS) at steady 10 uA and 80 uA, found by operating
* points in this run. Each threshold sees a step pair (low end: 5 to
* 40 uA, high end: 10 to 90 uA) and then a slow triangle over the same
* span, whose COMP edges are counted.
.param ilow=10u ihigh=10u vth=0.9
IIN   VDD  IN   pwl(0 {ilow} 20n {ilow} 21n {ihigh} 120n {ihigh} 121n {ilow}
+                   300n {ilow} 1.3u {ihigh} 2.3u {ilow} 2.5u {ilow})
VTHS  VTHS 0    {vth}
VENS  VENS 0    {vdd}

.control
let half = 0
foreach threshold 10e-6 80e-6
  if $threshold < 50e-6
    set end = lo
    set start = 5e-6
    set peak = 40e-6
  else
    set end = hi
    set start = 10e-6
    set peak = 90e-6
  end

  alterparam ilow = $threshold
  alterparam ihigh = $threshold
  reset
  op
  let sense = v(SNS)
  set vth = $&sense

  alterparam vth = $vth
  alterparam ilow = $start
  alterparam ihigh = $peak
  reset
  tran 50p 2.5u
  let half = v(VDD)[0]/2

  let trise = -1
  let tfall = -1
  meas tran trise when v(COMP) = half rise=1 from=20n to=120n
  meas tran tfall when v(COMP) = half fall=1 from=120n to=300n
  if trise > 0
    if tfall > 0
      let delay = max(trise - 20.5n, tfall - 120.5n)*1e9
      echo "delay_{$end}_ns = $&delay"
    end
  end

  let edges = 0
  let crossing = -1
  meas tran crossing when v(COMP) = half cross=1 from=300n
  if crossing > 0
    let edges = 1
    let crossing = -1
    meas tran crossing when v(COMP) = half cross=2 from=300n
    if crossing > 0
      let edges = 2
      let crossing = -1
      meas tran crossing when v(COMP) = half cross=3 from=300n
      if crossing > 0
        let edges = 3
      end
    end
  end
  echo "edges_{$end} = $&edges"
end
.endc
.end
