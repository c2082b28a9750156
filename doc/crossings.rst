Crossing corners
================

The five sign-off corners pair slow transistors with low supply and high
passives, and fast transistors with high supply and low passives. The
specification's ranges also allow the crossings listed below, which were
run once outside CI with the shortest bench of each block (vin, dc,
rout, bw, margins, bias, enable, comp, delay and range). The run was
``make crossings`` on the committed netlists, with hm_core extracted
from its layout. Its configuration is bench/crossings.toml.

1. Corners
----------

The crossing corners are defined as follows.

====================== ======= ====== ====== ===========
Corner                 Process VDD    Temp   Res and cap
====================== ======= ====== ====== ===========
ff_hot_low             ff      1.62 V 125 C  low
ss_hot_passive_low     ss      1.62 V 125 C  low
ss_cold_passive_low    ss      1.62 V -40 C  low
ff_cold_passive_high   ff      1.98 V -40 C  high
ff_hot_passive_high    ff      1.98 V 125 C  high
ss_cold_high           ss      1.98 V -40 C  high
====================== ======= ====== ====== ===========

2. Results
----------

The run below is the command of ``make crossings``, run with eight cores in
place of two, on commit 392c167, with the mirror of 6 and 8 units, the
shifters at L=0.4 and the folded-cascode comparator. Every row of the
configuration was met at every crossing except transfer_error_100u, an own
row, which reads -2.15 % with slow transistors at 1.62 V, 125 C and low
passives. The figures closest to their limits are listed below for each
corner.

==================== ====== ======= ======= ======= ====== ======= ======= ====== =======
Corner               V(IN)  Error   Error   BW      Delay  Delay   Ib2     Mc     Comp
                     100 uA 50 uA   100 uA          50 uA  10 uA   ratio   margin current
==================== ====== ======= ======= ======= ====== ======= ======= ====== =======
ff_hot_low           185 mV -0.29 % -1.94 % 105 MHz 6.0 ns 12.5 ns -0.08 % 78 mV  56 uA
ss_hot_passive_low   188 mV -0.55 % -2.15 % 100 MHz 6.5 ns 13.0 ns -0.03 % 88 mV  54 uA
ss_cold_passive_low  132 mV +0.05 % +0.05 % 134 MHz 5.8 ns 11.3 ns +0.01 % 173 mV 51 uA
ff_cold_passive_high 129 mV +0.96 % +0.88 % 133 MHz 5.4 ns 11.9 ns -0.06 % 93 mV  55 uA
ff_hot_passive_high  185 mV +0.47 % -0.96 % 101 MHz 6.2 ns 14.5 ns -0.08 % 3.3 mV 57 uA
ss_cold_high         132 mV +0.61 % +0.80 % 127 MHz 5.9 ns 12.7 ns +0.28 % 108 mV 54 uA
==================== ====== ======= ======= ======= ====== ======= ======= ====== =======

The limits are 200 mV, +/-2 %, +/-2 %, 50 MHz, 15 ns, 15 ns, +/-0.3 %,
0 mV and 60 uA at typical. The errors at 5 and 10 uA stay within -7.1 %
and -2.4 % (ss_cold_high). The miss at 100 uA and the thin Mc margin have
one cause. VCAS sits a res_high_po drop above a replica of G, so the
offset follows the resistor corner. With low passives it falls and Mb2
nears the edge of saturation at 100 uA when hot, and with high passives it
rises and leaves Mc 3.3 mV at OUT = 0.5 V with fast transistors at 125 C.
A change of the resistor's length moves VCAS the same way at both ends, so it cannot widen the window. The case is
listed in signoff/pending, and the mend is an offset that does not follow
the resistor corner. The Ib2 ratio reaches +0.28 % with slow transistors at
1.98 V and -40 C, and the delay against a 10 uA threshold reaches 14.5 ns
with fast transistors, high passives and 125 C.
