* ----------------------------------------------------------------------------
* fixture.spice: channel testbench fixture, threshold as a voltage
* ----------------------------------------------------------------------------

* The including deck supplies IIN, VENS and VTHS (threshold before its
* 10 kOhm). RTH is left open.

.include bench/fixture_channel.spice

RVTH  VTHS VTH  10k
