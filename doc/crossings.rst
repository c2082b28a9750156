Crossing corners
================

The five sign-off corners pair slow transistors with low supply and high
passives, and fast transistors with high supply and low passives. The
specification's ranges also allow other crossings. Six of them are listed
below and run outside CI with the shortest bench of each block (vin, dc,
rout, bw, margins, bias, enable, comp, delay and range) and the trip
benches of both threshold modes (main, main_low and main_ith). The run is
``make crossings`` on the committed netlists, with every leaf extracted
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

The run below is the command of ``make crossings``, run with five cores in
place of two, on commit 16f8466, with the VCAS offset taken from the
difference of two gate-source voltages and hm_iv drawn with its replica
string. Every own row and every row of the specification that holds at
every corner was met at each of the six crossings. The figures closest to
their limits are listed below for each corner.

==================== ====== ======= ======= ======= ====== ======= ======= ====== ====== =======
Corner               V(IN)  Error   Error   BW      Delay  Delay   Ib2     Mb2    Mc     Comp
                     100 uA 50 uA   100 uA          50 uA  10 uA   ratio   margin margin current
==================== ====== ======= ======= ======= ====== ======= ======= ====== ====== =======
ff_hot_low           185 mV -0.19 % -1.79 % 102 MHz 6.5 ns 12.9 ns -0.08 % 133 mV 70 mV  56 uA
ss_hot_passive_low   188 mV -0.17 % -1.57 % 97 MHz  7.1 ns 12.9 ns -0.03 % 144 mV 54 mV  54 uA
ss_cold_passive_low  132 mV -0.12 % -0.16 % 129 MHz 6.3 ns 11.4 ns +0.01 % 124 mV 186 mV 52 uA
ff_cold_passive_high 129 mV -0.23 % -0.49 % 127 MHz 5.6 ns 12.3 ns -0.06 % 118 mV 196 mV 56 uA
ff_hot_passive_high  185 mV -0.14 % -1.74 % 97 MHz  6.5 ns 14.9 ns -0.08 % 136 mV 67 mV  57 uA
ss_cold_high         132 mV -0.23 % -0.18 % 121 MHz 6.0 ns 12.9 ns +0.28 % 127 mV 184 mV 54 uA
==================== ====== ======= ======= ======= ====== ======= ======= ====== ====== =======

The limits are 200 mV, +/-2 %, +/-2 %, 50 MHz, 15 ns, 15 ns, +/-0.3 %,
40 mV, 40 mV and 60 uA at typical. The errors at 5 and 10 uA stay within
-7.9 % and -3.2 % (ss_cold_high). transfer_error_100u, which read -2.15 %
at ss_hot_passive_low while VCAS sat a resistor drop above the replica of
G (commit 392c167), now reads -1.57 % there, and Mc, which kept 3.3 mV at
ff_hot_passive_high, now keeps 67 mV. The offset does not depend on the
resistor corner, so each pair of crossings that differ only in their
passives gives the same margins. Of the six, the delay against a 10 uA
threshold comes closest at ff_hot_passive_high, 14.94 ns against 15 ns,
which the larger segments of hm_iv moved up by about 0.13 ns (failure
note 34).

delay_low_threshold fails its 15 ns at 1.98 V and 125 C with slow
transistors (15.36 ns with high passives, 15.26 ns with low passives) and
with typical transistors and passives (15.10 ns), two crossings that the
six leave out. These figures come from signoff sim of the range bench at
those corners, in a scratch configuration on commit d279f30. The falling
edge sets them. In the waveform with slow transistors and high passives,
SNS crosses VTH 9.5 ns after the 40 to 5 uA step, because Iout falls
slowly at low current, and the comparator takes another 5.9 ns at an
overdrive that grows towards 63 mV. The row is listed in signoff/pending.

3. Trip point in both modes
---------------------------

The trip error of the whole channel is listed below at the five sign-off
corners and the six crossings, in percent of the threshold current. The
voltage mode takes VTH = VDD - 0.5 V (50 uA) and VDD - 0.1 V (10 uA)
through 10 kOhm, on the benches main and main_low. The current mode ties
RTH to VTH and sinks ITH = 50 and 10 uA through 10 MOhm and 0.2 pF, on the
bench main_ith. The five sign-off corners come from the sign-off run of
commit bfd308e (main and main_ith) and a signoff sim of main_low on the
same commit, and the crossings from the run above.

==================== ======= ======= ======= =======
Corner               Voltage Voltage Current Current
                     50 uA   10 uA   50 uA   10 uA
==================== ======= ======= ======= =======
tt                   +1.60 % +1.44 % +1.89 % +3.14 %
ss                   -15.1 % -12.9 % +2.14 % +4.45 %
ss_cold              -7.53 % -4.31 % +2.01 % +6.34 %
ff                   +21.8 % +23.2 % +2.13 % +5.45 %
ff_hot               +12.0 % +10.8 % +1.84 % +2.86 %
ff_hot_low           +12.3 % +11.8 % +1.99 % +3.52 %
ss_hot_passive_low   +13.5 % +14.5 % +2.37 % +5.38 %
ss_cold_passive_low  +22.9 % +25.6 % +2.17 % +6.60 %
ff_cold_passive_high -8.40 % -6.50 % +1.92 % +5.21 %
ff_hot_passive_high  -16.3 % -15.5 % +1.75 % +2.69 %
ss_cold_high         -7.52 % -3.70 % +2.14 % +7.30 %
==================== ======= ======= ======= =======

In voltage mode the trip current follows the resistor corner and
temperature, from -16.3 to +25.6 %, and only the tt row is held. In current
mode it stays within +1.75 to +2.37 % at 50 uA against the +/-3 % rows and
within +2.69 to +7.30 % at 10 uA against +/-8 %. The remaining error is
positive at every corner. It comes mostly from the channel's delay on the
ramp, where the overdrive rises slowly: at tt in voltage mode SNS crosses
VTH at 50.14 uA and COMP rises 16 ns later, at 50.78 uA (the main bench's
waveform in the sign-off run). In current mode the 10 MOhm shunt of the
threshold sink adds VTH/10 MOhm, about 0.26 % at 50 uA.
