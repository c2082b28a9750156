* rout: output resistance at 50 uA with OUT held
.include bench/fixture.spice

.param vout=0.5
IIN   VDD  IN   50u
VTHS  VTHS 0    {vdd-1}
VENS  VENS 0    {vdd}
VHOLD SNS  0    dc {vout} ac 1

* Each figure is 1/Re(Iout) for 1 V of AC on the held node at 1 kHz. The
* held level is set through a vector, because alterparam takes only the
* first token of an expression, and a level that the run did not hold
* prints no figure.
.control
foreach level 0.5 1.0 1.6
  let setting = $level
  alterparam vout = $&setting
  reset
  op
  let held = v(OUT)
  let slip = abs(held - setting)
  set held = $&held
  set slip = $&slip
  ac lin 1 1k 1k
  let conductance = real(i(VPR))
  if $slip < 1e-3
    if conductance > 0
      let rout = 1/conductance/1000
      set suffix = ""
      if $level = 1.0
        set suffix = "_1v0"
      end
      if $level = 1.6
        set suffix = "_1v6"
      end
      echo "rout{$suffix}_kohm = $&rout"
      echo "held{$suffix}_v = $held"
    end
  end
end
.endc
.end
