* ----------------------------------------------------------------------------
* fixture_current.spice: channel testbench fixture, threshold as a current
* ----------------------------------------------------------------------------

* The including deck supplies IIN, VENS and the parameter ith. RTH is tied
* to VTH, and the threshold current is sunk from that node. The 10 MOhm
* and 0.2 pF stand for the integrator's cascoded sink.

.include bench/fixture_channel.spice

VTIE  RTH  VTH  0
ITH   VTH  0    {ith}
RITH  VTH  0    10meg
CITH  VTH  0    0.2p
