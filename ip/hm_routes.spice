* ----------------------------------------------------------------------------
* hm_routes.spice: estimated capacitance of the routes between leaves
* ----------------------------------------------------------------------------

* Each value is an estimate, a floorplan distance at about 0.17 fF/um of
* metal2 (area, fringe and a neighbour on each side, after the kit's Magic
* extraction rules). The cell holds wiring, not devices, and is never
* drawn, so its capacitors are ideal.
.subckt hm_routes IN G X2 SNS VSS

CG    G    VSS  10f   $ 60 um from hm_bias to both ends of the core's gate strap
CX2   X2   VSS  5f    $ 30 um from hm_bias to the core's X2 strap
CIN   IN   VSS  10f   $ 60 um from the IN pin to the core and the clamp in hm_bias
CSNS  SNS  VSS  5f    $ 30 um from the core's OUT to hm_iv

.ends hm_routes
