* ----------------------------------------------------------------------------
* fixture_channel.spice: channel, supply, source and load of every fixture
* ----------------------------------------------------------------------------

* The including fixture drives VTH, and the deck supplies IIN (into IN
* from VDD) and VENS (enable before its 1 kOhm).

.include ip/hm_channel.spice

* supply and reference
VDD   VDD  0    {vdd}
IREF  VDD  IREF 10u

* sense source impedance
RS    IN   0    100k
CS    IN   0    0.5p

* enable drive
REN   VENS EN   1k

* channel, Iout probe and comparator load
XDUT  VDD 0 EN IREF IN VTH COMP OUT SNS RTH hm_channel
VPR   SNS  OUT  0
XLOAD COMP 0 0 VDD VDD COMPB sky130_fd_sc_hd__inv_2
