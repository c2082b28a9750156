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

Every row of the configuration was met at every crossing, except the
comparator current, which the specification states at typical only. The
figures closest to their limits are listed below for each corner.

==================== ====== ======= ======= ====== ======= ======= ====== =======
Corner               V(IN)  Error   BW      Delay  Delay   Ib2     Mc     Comp
                     100 uA 50 uA           50 uA  10 uA   ratio   margin current
==================== ====== ======= ======= ====== ======= ======= ====== =======
ff_hot_low           146 mV +0.26 % 89 MHz  6.3 ns 12.9 ns -0.07 % 105 mV 57 uA
ss_hot_passive_low   149 mV -0.15 % 86 MHz  6.9 ns 14.5 ns -0.03 % 113 mV 53 uA
ss_cold_passive_low  107 mV -1.40 % 115 MHz 6.4 ns 13.4 ns +0.01 % 204 mV 49 uA
ff_cold_passive_high 105 mV -0.22 % 115 MHz 5.7 ns 12.2 ns -0.06 % 141 mV 55 uA
ff_hot_passive_high  146 mV +1.16 % 88 MHz  6.5 ns 13.1 ns -0.08 % 45 mV  62 uA
ss_cold_high         107 mV -0.89 % 111 MHz 6.6 ns 13.1 ns +0.29 % 152 mV 53 uA
==================== ====== ======= ======= ====== ======= ======= ====== =======

The limits are 200 mV, +/-2 %, 50 MHz, 15 ns, 15 ns, +/-0.3 %, 0 mV and
60 uA at typical. Three figures have little margin. The delay against a
10 uA threshold reaches 14.5 ns with slow transistors and low passives,
because the mirror settles slowly near 5 uA and the comparator then sees
a slow ramp near VDD, where only its NMOS pair conducts. The Ib2 ratio
reaches +0.29 % with slow transistors at 1.98 V and -40 C. The cascode
margin of Mc falls to 45 mV with fast transistors, high passives and
125 C. No block stopped working at any crossing, so no case was added
as a row.
