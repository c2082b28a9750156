Design failures
===============

Each failure met while designing Hunmira is kept here with its cause and
its fix. Figures name the scratch run that gave them. Scratch runs used
ideal bias sources unless the note says otherwise.

1. Slope of the first core too low
----------------------------------

The first core (MM1 of 4 and MM2 of 5 units of W=6 L=1, Mb1 W=60 L=1,
Mb2 W=100 L=1, Ib1 30 uA, Ib2 nulled at 47.4 uA) gave an error of +72 %
at 5 uA and -4.6 % at 100 uA at tt, with V(IN) at 100 uA of 188 mV at ss.
The ratio m = 5/4 was too small for Mb2's beta, so the transfer had a
slope of about 0.91 and a large offset. The fix was a larger ratio and a
larger Mb2 together (see note 3).

2. Bandwidth lost to the shifters' gate area
--------------------------------------------

Enlarging the first core to MM1 of 8 and MM2 of 11 units with Mb2 W=200
L=1 made the error flat (-22 % at 5 uA, -0.3 % at 100 uA) but cut the
bandwidth to 46 MHz at tt and 39 MHz at ss. Mb2's gate-source
capacitance sits on G, and at L=1 it was over 1 pF. Shifters and mirror
units were moved to L=0.7, which keeps most of their output resistance
at a half of the gate area per unit of W/L.

3. Final ratio search
---------------------

With L=0.7 a random search of 60 sizings at tt (scratch run s4) found no
point with both a flat error and 95 MHz. A directed search around the
best (scratch run s5) gave MM1 of 4 and MM2 of 7 units of W=5.6 L=0.7,
Mb1 of 4 and Mb2 of 8 units of W=6.95 L=0.7, Ib2 of 92.5 uA: +6 % at
5 uA, 0.0 % at 100 uA, 124 mV at 100 uA and 107 MHz at tt, 91 MHz at ss.
The cost is Ib2, which is above the planned 70 to 120 uA only at its
upper end, and a power of 0.58 mW at tt.

4. Core error set by VCAS
-------------------------

With a fixed VCAS the error at 50 uA moved by 11 to 20 % per volt of
VCAS (scratch run s7), because Mb2 sat close to the edge of saturation
at VCAS = 0.9 V. VCAS now follows a replica of G with an offset of about
0.23 V from a res_high_po drop, which keeps Mb2 and Mc saturated at
OUT = 0.5 V at every corner and spreads the error over -1.0 to +0.75 %.

5. Enable settling of the first bias cut
----------------------------------------

The first bias cell settled in 1004 ns at ss_cold, over the 1000 ns row.
Part of it was trapezoidal ringing in the probe currents of its own
bench, and the rest was the gate load of 35 PMOS units of 18 um2 on one
node. The units were cut to 9 um2, a start-up assist now pulls the unit
gate node down until the units reach half their current, and the bias
bench integrates with Gear. The channel's enable bench now gives 124 to
149 ns.

6. Comparator offset at the fast, hot corner
--------------------------------------------

The first complementary-pair comparator had up to 18 mV of systematic
offset at ff_hot, because its two output mirrors saw different drain
voltages at the trip point. The gain stage now switches at the gate
voltage of the mirror diode, so both mirrors see matched drains. The
offset is under 2.1 mV over the whole threshold range at every corner.

7. Benches
----------

The first output resistance bench stepped the held level with
``alterparam vout = $level - 0.025``. ngspice takes only the first token
of that expression, so both operating points held OUT at the same level,
and the printed 1.0e6 to 1.8e7 kOhm was solver noise whose random sign
was hidden by taking the magnitude. Tightening the tolerances, as first
tried, did not help. The bench now applies 1 V of AC at 1 kHz on the
held node and prints 1/Re(Iout), with each level set through a vector,
printed as held, and checked against its setting. It gives 7.34, 19.0
and 22.9 MOhm at OUT = 0.5, 1.0 and 1.6 V at tt (signoff sim of the rout
bench), and a DC step of +/-25 mV around 0.5 V at ff_hot gives 3.96
MOhm against the AC figure of 4.05 MOhm (scratch run of the same deck).

A first delay bench read the supply as a parameter inside the control
block, which is not a vector there, and a first range bench compared
strings as vectors. Both now use the simulated supply and a numeric
loop.

8. Input overstress while disabled
----------------------------------

With EN low the core is unbiased, so the source current could flow only
into the source's own 100 kOhm, and IN rose to Iin x 100 kOhm, 5 V at
50 uA, far over the 1.8 V rating of MM1's drain. hm_bias now has an IN
port and a clamp MCLAMP (nfet_01v8, W=1.8 L=0.5) from IN to VSS with its
gate on EN_B. In signoff sim runs of the enable bench at every corner,
IN stays at 77 mV (ff) to 229 mV (ss) with EN low and 100 uA from the
source, and with EN high at 5 uA the clamp leaks at most 44 pA (ff_hot),
0.0009 % of the signal. The device alone
adds 1.4 to 1.8 fF to IN (scratch run c1, drain at 0.1 V). W=1.5 gave
290 mV at ss and W=2 gave 2.0 fF at ss in the same run.

The clamp is released together with EN, about 80 ns before the core
takes the source current. IN then rises on the source's 0.5 pF and the
core's input capacitance, to 0.74 V (ss) and 0.77 V (tt) with the
bench's 10 uA (scratch run c2) and to 7.3 to 7.8 V over the corners with
100 uA (scratch run c3). This is not fixed. A clamp gate from a NAND of
EN and PROBE, which holds the clamp until the bias units reach half their
current, cut the peak at 100 uA to 2.7 to 2.9 V in scratch run c4, which
is still over the rating.

9. Enable settling read on the sense node
-----------------------------------------

The enable bench took settling from V(SNS) to within 1 % of its final
value. At 10 uA that band is about 15 mV, or about 17 % of Iout, so the
figure (123 to 150 ns over the corners in signoff sim runs of commit
ab1e1d4) said little about Iout. The bench now takes the last time that
Iout, the probe current i(VPR), leaves a band of 1 % around its
operating point with EN high, and requires the end of the run to agree
with that point within 0.5 %. With the clamp and the route loads it
gives 158 ns (ff_hot) to 218 ns (ss).

10. Contacts off the grid in the drawn core
-------------------------------------------

The first layout script was clean at the committed sizes, but a scratch
run with w_mirror = 6.00 and w_cascode = 12.40 in a copy of the project
gave 255 DRC errors in the ring and the contact columns (licon.2, licon.3,
ct.1, mcon.2). A column of contacts centred on a half-grid point had each
edge rounded to the 5 nm grid on its own, so some contacts came out
0.165 um wide and some spacings short. The script now rounds the first
centre of each row of contacts once and steps from it by whole grid
units. A second scratch run over four sets of widths and two sets of
lengths was clean in both decks and matched in LVS.

11. Mismatch above the design target
------------------------------------

With the mirror and shifter units at L=0.7 (MM1 of 15.7 um2), the
200-sample run of the dc bench at tt (make mismatch, on the extracted
core) gave a sigma of 2.11 % for the transmission error at 50 uA, over
the design target of 2.0 % and within the limit of 2.5 %. The 30-sample
run of the sign-off gave 1.86 % on its fixed seeds. A 30-sample scratch
run of the bias bench spread Ib1 and Ib2 against IREF by 4.5 % and
4.2 %, but the two move together from PGATE, and the offset
cancellation of the core removes the common part. Their difference,
from 12 and 37 PMOS units of 9 um2, was estimated by hand at 0.4 %,
which reaches Iout multiplied by Ib2/Iout (1.85), about 0.8 % of the
total. The rest comes from the core.

One resize was tried and rejected. Both rows of the core were moved to
L=0.8 at the same W/L (MM1 of 20.5 um2, the shifter width set again by
make size for the same gm/ID). The 200-sample run then gave 1.97 %
(scratch run of the dc bench, 200 samples, tt), but the error at 5 uA
rose from +14 % to +37 % at tt and +69 % at ff_hot, the bandwidth at ss
fell from 86.4 to 74.0 MHz, and the delay against a 10 uA threshold
reached 14.4 ns at ss against the 15 ns row (signoff sim of the dc, bw
and range benches at the five corners). The core stays at L=0.7, and
the sigma of 2.11 % is stated as measured. The VCAS replica in hm_bias
now takes its unit sizes from the core's netlist, which the trial
showed it must. Note that 30-sample runs could not compare the two
sizings, because the seeded draws of the two netlists correlate by
only 0.34, so 30 samples of each gave 1.86 % and 2.20 %.

12. Comparator offset sigma
---------------------------

The first complementary-pair comparator gave an offset sigma of 13.1 mV
at VTH = 1.0 V over 30 mismatch samples at tt (scratch run mc0), about
2.6 % of a 50 uA trip current on its own. A linearised breakdown at tt
(scratch run sens0) shifted each device's threshold by 2 mV in turn and
weighted the shift by the kit's mismatch constants, 5.46 mV·um for
nfet_01v8_lvt, 10.89 mV·um for pfet_01v8_lvt and 3.36 mV·um for nfet_01v8
(the last times its small-device factor, 1.5 at W=1 L=0.5). It gave 14.1 mV.
The input pairs were not the cause. Every mirror error current is gm times
a threshold difference, referred to the input through the summed Gm of
both pairs (149 uS), and the mirrors ran at L=0.5 with 1 um² or less per
device.

The breakdown by group is listed below for the first and the final sizes
(scratch runs sens0 and sens4).

========================================== ========= =========
Group                                      First     Final
========================================== ========= =========
NMOS pair XMIN1, XMIN2                     3.3 mV    2.3 mV
PMOS pair XMIP1, XMIP2                     3.4 mV    1.9 mV
Fold loads XMFP, XMFM and XMXP, XMXM       5.9 mV    2.7 mV
PMOS summing units, XMOP, XMOM             9.4 mV    8.1 mV
Conversion mirror XMMD, XMMOa, XMMOb       7.3 mV    3.0 mV
Whole comparator                           14.1 mV   9.5 mV
========================================== ========= =========

The fix widens both pairs (NMOS W=8, PMOS W=24, Gm 179 uS) and moves the
fold loads, XMXP, XMXM, XMMD and the XMMO units to L=1, which cuts their
error current by 40 to 55 % for 17 to 31 mV more Vgs. The 30-sample run
gives 8.55 mV (scratch run mc4). The PMOS summing units now carry 72 % of
the variance, and note 13 explains why they stay at their first size. The
comparator_offset_sigma row (at most 5 mV) is not met.

13. Offset attempts at 5 mV
---------------------------

Three sizings were tried for 5 mV and each missed a row. Each was run with
the comp_offset bench over 30 samples at tt (scratch runs mc1 to mc3), and
with the comp bench at tt, ss and ss_cold (scratch runs d1 to d3). The
third was also run with the range bench at ss. The final sizing comes from
scratch runs mc4 and d4, with every bench at every corner. Sizes are W/L
in um, and XMGN stays at W=1 L=0.5 except in the first attempt, where it
followed XMMD.

======= ======== ======== ======== ========= ========= ========= ==============================
Sizing  NMOS     PMOS     Fold,    PMOS      XMMD,     Sigma     Missed row
        pair     pair     XMX      summing   XMMO
======= ======== ======== ======== ========= ========= ========= ==============================
1 (c1)  16/0.5   32/0.5   3/1.5    8/1       3/1.5     4.63 mV   comparator delays, 11 to 23 ns
2 (A)   8/0.5    24/0.5   2/1      4/0.75    1/1       6.78 mV   comparator_delay_low 6.08 ns
                                                                 (ss), high 6.31 ns (ss_cold)
3 (I)   6/0.5    24/0.5   2/1      3/0.6     1/1       7.95 mV   delay_low_threshold 15.02 ns
                                                                 (ss)
Final   8/0.5    24/0.5   2/1      2/0.5     1/1       8.55 mV   comparator_offset_sigma
======= ======== ======== ======== ========= ========= ========= ==============================

The first sizing meets 5 mV on offset alone, but its comparator delays at tt
are 11.4, 11.0 and 17.7 ns and its supply current is 59.6 uA. The cause is
capacitance on the nodes that swing in large signal. sum_out slews from
rail to rail on at most 20 uA, so every device drain and gate on it
counts, and each mirror diode must recover from cut-off after an edge. At
the top of the threshold range only the NMOS pair conducts, so those nodes
move on half the current. The PMOS summing units are bound twice. Their Vsg
must stay near 0.6 V at tt (0.74 V at ss_cold) for the NMOS pair to stay
out of triode at VDD - 0.1 V, which rules out the long, narrow units that
lower the error of the other mirrors, and their drains load sum_out. A
bounded search of 30 random sizings and about 20 chosen ones at tt (scratch
runs s30 and s20) found none with a linearised estimate under 8.2 mV and
comparator delays under 4.7 ns (low) and 5.2 ns (high) at tt, the limits
that leave about 0.5 ns at ss and ss_cold. The estimate reads 4 to 10 %
above the 30-sample figure.

The final sizing keeps the summing units at their first size and meets
every row except comparator_offset_sigma. Its worst comparator delay is
5.25 ns (high, ss_cold), and its 10 uA threshold delay in the range bench
is 14.44 ns at ss, against 13.31 ns for the first comparator. Reaching 5 mV
needs a change to the circuit rather than to its sizes, for example a
summing and conversion stage that keeps pfet_01v8_lvt mirrors out of the
signal path or a trimmed offset.

A later trial halved the PMOS pair (W=12) and set the summing and
conversion units to W=3 L=0.6, for 8.53 mV (scratch runs f3). It kept the
stretch bandwidth on the schematic core, but raised the delay against a
10 uA threshold at ss to 14.65 ns. On the extracted core the stretch row
is met without it (102.2 MHz at tt in the sign-off run of commit
dd53dcb), so it was not adopted.

14. Offset bench
----------------

The first cut of the comp_offset bench read COMP at both ends of its DC
sweep with find at=, which ngspice rejected at 0.9 V as outside the sweep's
interval. The bench now takes the first and last points of the COMP
vector. A scratch copy with a window of +/-5 mV failed 21 of 30 samples and
left the row not measured, as intended for a trip point outside the sweep.

15. Comparator hysteresis read as noise
---------------------------------------

The comp bench printed a hysteresis at every threshold from a second DC
sweep of INN upward. The figures were 1e-7 to 5e-7 mV with either sign at
tt and ss, because the comparator has no positive feedback and trips at
the same level in both directions. They were solver noise, so the upward
sweep and its figures were removed when the bench was reduced to one
fixture looped over its three thresholds.

16. Model bandwidth with free inner nodes
-----------------------------------------

The first cut of the model held IN, G, X2, OUT and SNS for the admittance
run and left the cascode node Y2 and VCAS free. Its bandwidth at tt read
110.6 MHz against 102.2 MHz from the transistors (+8.3 %), and the held
capacitances moved by up to 76 fF between 1 MHz and 100 MHz. VCAS is held
by the replica through its offset resistor, 37 kOhm in all, against 703 fF
of decoupling and cascode gates, which puts a pole near 6 MHz. Y2 carries
the cascode's own capacitance. Both folded frequency-dependent currents
into the five-node matrix. A check that solved the same network with the
admittances taken at each frequency gave the transistor response exactly.
Y2 (brought out of the netlist as a port) and VCAS are now held and kept
as nodes of the model, with the replica's output conductance from the VCAS
admittance. The error at tt fell to 0.42 % (scratch runs at tt).

17. Model distortion from the transfer curve alone
--------------------------------------------------

The sampled transfer curve passed through the poles at 50 uA gave a THD of
0.096 % at tt for 40 uA plus a 35 uA, 1 MHz sine, against 0.462 % from a
transient of the transistors (make distortion C=tt). The same transient
with a 100 kHz sine gave 0.106 %, so the curve sets only the low-frequency
part. At 1 MHz the output lags the input by 5.6 ns near 7 uA and by 2.0 ns
near 73 uA, because Mb2 leaves strong inversion at low current and every
pole of the network moves down with it. A first repair interpolated the
network between bias levels and scheduled it on the input current. It gave
0.132 %, because a step of the input moves the network to its fast state
before the circuit has moved. The model now builds the network at eleven
bias levels, takes each level's group delay at 1 MHz, and applies a lag
that follows the output current to the sampled curve. It gives 0.467 % at
tt against the transistors' 0.462 %, and 0.464 % at ff_hot against
0.464 %.

18. Comparator steps above the supply
-------------------------------------

At the top threshold (VTH = VDD - 0.1 V) the comp bench stepped INN to
VDD + 0.3 V, a level that SNS cannot reach because it hangs from VDD
through the resistor. The falling COMP edge there was measured with four
times the overdrive the channel can give. The upward steps now stop at
VDD. The high-threshold delay rose from 4.92 to 5.45 ns at ss and reads
5.21 ns at ss_cold and 5.09 ns at ff_hot (scratch runs of the comp bench),
within the 6 ns row.

19. Width-specific resistor models
----------------------------------

The kit's Magic extracts res_high_po of width 0.35 um as
sky130_fd_pr__res_high_po_0p35 and of width 1.41 um as _1p41, and netgen
keeps these names apart from the generic one. The schematics now use them
(RNB, RZ and ROFS in hm_bias, the four segments of hm_iv), so that LVS can
match the drawn resistors.

The kit's two model libraries treat these names differently. Under
libs.tech/combined, which every signoff run uses, each is the generic model
with its width fixed. A scratch check at tt read 30.81 kOhm for l=30 and
2.500 kOhm for l=9.65 under both names, and a plain ngspice run with
0.1 V across each resistor read the same. Under
libs.tech/ngspice/sky130.lib.spice they are separate models, and the
scratch check read 33.76 kOhm under _0p35 against 30.11 kOhm generic for
l=30, and 2.476 against 2.447 kOhm for l=9.65. The plain ngspice run read
34.00 and 2.487 kOhm for the width-specific names there, with the body at
the resistor's low end.

The swap moved no figure. signoff sim of the margins and bias benches at
the five corners printed the same value on every line before and after it,
and the rows read as follows.

=========== ================== ================= ============
Corner      cascode_margin_mb2 cascode_margin_mc bias_ratio
=========== ================== ================= ============
tt          116.22 mV          135.67 mV         -0.047 %
ss          124.44 mV          56.88 mV          -0.030 %
ss_cold     143.82 mV          152.43 mV         +0.010 %
ff          104.38 mV          196.01 mV         -0.062 %
ff_hot      82.60 mV           105.12 mV         -0.075 %
=========== ================== ================= ============

The VCAS offset across ROFS, read from the operating point of the bias
bench's deck rerun in plain ngspice from both run folders, stays at
230.9 mV at tt and 269.6 mV at ss, so ROFS keeps l=30. signoff sim
of the model bench at tt gave the same parameters before and after the
swap (r_sns_kohm of 10.0014). ROFS would read about 12 % higher only under
the separate models of the other library, which no signoff run uses.

20. Transfer error over the sense range
---------------------------------------

The core of note 3 held the error at 50 uA but not below it. Its transfer
was a straight line whose slope followed temperature, and the line pivoted
near 60 uA, where Mb2 (8 units) reaches the current density of Mb1 (4
units at Ib1 = 30 uA). At that current the output side is an exact scaled
copy of the input side at every corner, so a slope error grows in
proportion to the distance from it and reached -26 to +53 % at 5 uA.

Three changes bring the error inside the own rows at 5, 10 and 100 uA.
The shifters move to L=0.4 at a low current density (gm/ID of 21.6 at tt),
which flattens the slope over temperature. Mb2 drops to 7 units and Ib1 to
9 units (22.5 uA), so the pivot moves down to 39 uA, where a slope error
costs less at the bottom of the range. MM1 is split into 6 units of the
same 15.7 um2 and MM2 into 8, so that m = 8/6 matches the lower output
conductance of the new shifters, and Ib2 falls to 16 units (40 uA). The
VCAS offset rises from 226 mV to about 290 mV (two replica units of
2.5 uA through a 58 um resistor), because Mb2 otherwise leaves saturation at 100 uA at the
hot corners. No standing current into Y2 was needed.

The straight-line slope of the model's DC sweep and the dc bench's errors
at the two corners that bound the slope are listed below. The old figures
are from a scratch run of the dc bench at the five corners (run dc0) and
the slopes from the model of the sign-off run of commit f35df0c. The new
figures are from signoff sim runs of the dc and model benches on the
extracted core (runs t8 and model_t8).

======= ======= ====== ======= ======== ======= ========
Core    Corner  Slope  5 uA    10 uA    50 uA   100 uA
======= ======= ====== ======= ======== ======= ========
Old     ss_cold 1.020  -25.9 % -12.1 %  -0.63 % +0.60 %
Old     ff_hot  0.941  +53.2 % +24.8 %  +0.31 % -2.97 %
New     ss_cold 1.010  -5.7 %  -1.7 %   +0.75 % +0.84 %
New     ff_hot  0.977  -4.0 %  +0.8 %   -0.26 % -1.88 %
======= ======= ====== ======= ======== ======= ========

Before the trials an idealised core (ideal Ib1 and Ib2, Mc driven from G
plus a fixed offset) was swept over unit counts, widths and lengths to find
the direction. It read the slope spread of the real cells about a third
low, so it was used only to rank sizings. Eight sizings were then tried on
the cells, as listed below. Each trial was a scratch ngspice DC sweep from
5 to 100 uA of the schematic core with hm_bias from its generator at the
five corners, and the delay column is a scratch run of the range bench's
10 uA threshold at ss on the same netlist, which reads 0.15 to 0.3 ns below
the extracted core. Trials 5 and 8 were also run with signoff sim on the
extracted core (runs t5 and t8). Sizes are units of W/L in um, and Ib1 and
Ib2 are counts of 2.5 uA units. The errors are the extremes over the five
corners.

===== ============ ============= ======= ================ =============== ============== =============== ======== ====================================
Trial MM1:MM2      Mb1:Mb2       Ib1:Ib2 Slope            5 uA            10 uA          100 uA          Delay    Outcome
===== ============ ============= ======= ================ =============== ============== =============== ======== ====================================
1     4:5 5.6/0.7  4:4 13.9/0.7  12:18   0.755 to 0.824   +49 to +84 %    +17 to +31 %   -19 to -14 %    not run  m too small, slope spread unchanged
2     4:6 5.6/0.7  4:6 13.3/0.5  8:18    0.929 to 1.014   -63 to -51 %    -30 to -22 %   -9.4 to -1.7 %  not run  Mb2 in triode at 100 uA (VCAS 150 mV)
3     5:7 4.48/0.7 4:8 12.0/0.5  6:12    0.993 to 1.047   -21 to -11 %    -6.6 to -0.7 % -0.6 to +3.7 %  not run  +3.2 % at 50 uA, no pattern for 5:7
4     6:8 3.73/0.7 4:8 12.0/0.5  8:15    0.961 to 1.012   -17 to +1.3 %   -6.7 to +2.7 % -3.1 to +0.5 %  not run  errors at 5, 10 and 100 uA
5     6:8 3.75/0.7 4:8 11.95/0.5 8:15    0.959 to 1.010   -17 to +5.1 %   -6.9 to +4.4 % -3.4 to +0.5 %  15.36 ns delay_low_threshold 15.66 ns (run t5)
6     6:8 3.75/0.7 4:8 9.55/0.4  8:15    0.939 to 0.969   +15 to +20 %    +6.3 to +10 %  -4.4 to -2.1 %  14.06 ns slope low for m = 8/6, L=0.4 kept
7     6:8 3.75/0.7 4:7 13.5/0.4  8:14    0.980 to 1.013   -1.9 to +2.7 %  +1.1 to +3.2 % -1.5 to +1.4 %  14.73 ns +1.67 % at 50 uA, less delay margin
8     6:8 3.75/0.7 4:7 13.25/0.4 9:16    0.977 to 1.010   -5.5 to -0.5 %  -1.6 to +1.2 % -1.9 to +0.9 %  14.61 ns chosen
===== ============ ============= ======= ================ =============== ============== =============== ======== ====================================

Trial 5 shows why the low-current mirror slowed. With the lower output
conductance of MM2, X2 settles on the transconductance of Mb2 alone, and at
10 uA the node's conductance fell from 0.51 to 0.30 mS at ss (scratch AC
run with X2 held). The shorter shifters of trials 6 to 8 take gate area off
X2 and G and restore most of the speed.

The chosen core meets every row on the extracted core (run t8). Its
tightest figures at ss are delay_low_threshold at 14.85 ns against 15 ns,
V(IN) at 100 uA of 188 mV against 200 mV and a margin of 17 mV on Mc at
OUT = 0.5 V, and the error at 100 uA reads -1.88 % at ff_hot against 2 %.
Bandwidth rose to 96.4 MHz at ss and 118.8 MHz at tt, and power at tt fell
from 0.585 to 0.464 mW. The 200-sample run of the dc bench at tt (run
mm_t8) gives a sigma of 1.94 % at 50 uA, against 2.11 % before, and 12.4 %
at 5 uA and 6.7 % at 10 uA. The transfer now bends at the hot corners (up
to 0.87 uA about a straight line at ff_hot), so the model's distortion for
the 40 uA plus 35 uA sine rose to 0.51 to 1.21 % against the 0.5 % stretch
row. make distortion on the same netlists gives 0.661 % (tt), 1.157 % (ss),
0.514 % (ss_cold), 0.509 % (ff) and 1.237 % (ff_hot) on the transistors, so
the model follows them within 2.1 % and the miss is the circuit's.

21. Folded-cascode comparator
-----------------------------

The comparator of note 13 was rebuilt around a folded-cascode summing stage.
The NMOS pair folds into two pfet_01v8 sources of six units (W=4 L=2.5,
15 uA a side), the PMOS pair into a long nfet_01v8 mirror (W=2.5 L=2.5), and
lvt cascodes carry both into the output node sum_out, which drives the old
gain stage and inverter. The loads now sit at low-impedance fold nodes, so
they can be long and large, and pfet_01v8 has about half the mismatch of
pfet_01v8_lvt (5.86 against 10.89 mV um). The pairs could not give area to
the loads. At the ends of the range one pair works alone, and its own
mismatch was already 3.86 mV (NMOS, 4 um2 a side) and 4.45 mV (PMOS, 12 um2
a side), so both pairs grew instead (8 and 20 um2 a side).

Four sizings were tried, the scratch circuits c1, c7 and c16 and the
committed one. Sigma is from scratch Monte Carlo runs of 60 samples
(seeds 1000 to 1059, scratch runs mc_c1 and mc_c16), from the linearised
breakdown of note 12 (lin), or from the signoff sim run of the comp_offset
bench over its 30 fixed samples (fc4). Delays are the comp bench's
comparator_delay rows, current is comp.idd_ua at tt, and the last column is
delay_low_threshold of the range bench.

===== ============================ ====================== ====================== ======= ===========
Trial Change                       Sigma at 0.45/1.0/top  Comparator delay,      Current Range, low
                                   (mV)                   worst
===== ============================ ====================== ====================== ======= ===========
fc1   folded cascode, no clamps    2.75/2.20, 3.32 (lin)  17.0 ns (ss, top)      45.4 uA not run
fc2   clamps to the rails, soft    2.92/2.37/3.31 (lin)   5.77 ns (ss_cold, mid) 55.9 uA 15.56 ns
      PMOS tail                                                                          (ss)
fc3   clamps crossed to the mirror 3.04/2.23/2.94         4.88 ns (ff_hot, top)  56.5 uA 15.41 ns
      side                                                                               (ff_hot)
fc4   smaller PMOS pair, narrower  3.04/2.02/2.41         4.23 ns (ff_hot, top)  55.0 uA 14.37 ns
      cascodes, short XMGP                                                               (ff_hot)
===== ============================ ====================== ====================== ======= ===========

fc4 is the committed circuit. Its three sigma rows are met with 3.04, 2.02 and
2.41 mV, against linearised estimates of 3.37, 2.51 and 3.11 mV.

22. Fold nodes that follow the output
-------------------------------------

In fc1 sum_out swung from rail to rail. With sum_out at VDD the top cascode
and fold source were in triode and top_m rose to VDD, and with sum_out low
bottom_m fell to 40 mV. Each edge waited for the fold node to recover on
the few microamperes of the pair, which gave 13 ns at the top threshold at
tt (scratch run d_c1). Clamps on sum_out now turn on as it nears the edge of
either cascode. XMLP has its gate on pcas and XMLN on ncas, so each follows
the threshold of the cascode it protects.

The first clamps (fc2) went from sum_out to VSS and from VDD to sum_out. The
second draws its current from the supply in the COMP low state, which put
the comparator current at 61.4 uA against 55.8 uA with the crossed clamp
(scratch runs c12 and c13). Its gate also stayed biased with EN low, so the
disabled current read 9.6 uA. The clamps now cross to the mirror side, XMLP into bottom_p and XMLN from
top_p. The excess then returns through the mirror, which limits it, and no
supply current is spent. XMPCU and XMNCO pull pcas and ncas off with EN low,
and the disabled current is 0.15 to 0.48 uA over the corners (signoff sim of
the comp bench, run comp_final1).

23. PMOS pair at the top of the range
-------------------------------------

At VTH = VDD - 0.1 V the comp bench steps INN 0.4 V below VTH, which turns on
the INN device of the PMOS pair while the INP device stays off. With a stiff
PMOS tail its current exceeded what XMDM could sink, bottom_m charged to
1.5 V (ss, scratch run w_c4_hi_ss) and took 4 ns to come back. The PMOS tail
is now an lvt device mirrored from the pcas diode, whose high overdrive
lets its current fade as tail_p nears VDD. At ff_hot the lvt threshold is
0.2 V and the tail still passes a few microamperes there. The crossed XMLP
adds its current to the diode side in that state, so XMDM follows it.

24. Clamp leakage at ss and input capacitance
---------------------------------------------

A clamp of W=4 L=0.5 leaked 0.4 uA at the trip point at ss and moved the
offset to -3.4 mV at the top threshold (scratch run c10), because pcas is
referred to VDD and sum_out to VSS, and at 1.62 V and 125 C the window
between them was 0.3 V. The pcas diode was made denser (W=0.7 L=4), which
lifts pcas by the fold source's spare vds, and the worst systematic offset
is now -0.76 mV (ss).

fc3 missed delay_low_threshold at ff_hot with 15.41 ns against 13.28 ns for
the comparator of note 13. The comparator loaded SNS with 93 to 124 fF at the
top threshold against 38 to 42 fF before (scratch runs cin, AC at 10 MHz), mostly the
PMOS pair of 32 um2 a side, which is off there but keeps its overlap and
depletion charge. The PMOS pair went to 20 um2 a side, the cascodes to W=3,
and XMGP to W=2 L=0.6, whose smaller drain speeds the rise of the stage.
The delay is now 14.37 ns at ff_hot, the tightest figure of the range bench.

The larger pairs cost margin in two rows that still hold. trip_point at tt
moved from 0.80 to 1.52 %, because on the slow ramp of the main bench
sum_out must slew from its clamp to the trip level of XMGN on a small
overdrive. bandwidth_stretch at tt moved from 102.2 to 100.87 MHz, and
bandwidth at ss from 83.25 to 81.92 MHz (signoff sim runs main_final1 and
bw_final1).

25. Offset bench run time
-------------------------

A DC point of the offset sweep takes about 20 ms, so one sweep of +/-100 mV
in 0.1 mV steps takes about 40 s, and three thresholds over 30 samples would
take about an hour of CPU. The bench now sweeps +/-100 mV in 1 mV steps and then
+/-2 mV around that crossing in 50 uV steps. The 30-sample run takes 2 min
on two cores (signoff sim run off_final1).

26. VCAS window at the crossing corners
---------------------------------------

The core of note 20 meets every own row at the five sign-off corners, but
the crossing corners (``make crossings`` on commit 392c167, doc/crossings.rst)
show that the VCAS offset has little room. The offset is a res_high_po drop
above a replica of G, so it follows the resistor corner by about +/-10 %.
With slow transistors at 1.62 V, 125 C and low passives the offset falls
and Mb2 nears the edge of saturation at 100 uA, which takes the error there
to -2.15 % against the own row's 2 %. With fast transistors at 1.98 V,
125 C and high passives it rises and leaves Mc 3.3 mV above vdsat at
OUT = 0.5 V. The 58 um resistor of note 20 moves both ends the same way,
so its length cannot widen the window. The fix is an offset that does not
follow the resistor corner, for example a drop set by a resistor current
that is itself referred to a res_high_po. It has not been made, and the
case is listed in signoff/pending. Note 35 later made the fix with a
gate-source voltage difference instead.

27. Latch-up spacing in the bias cell's replica row
---------------------------------------------------

The first drawing of hm_bias had its only p-tap below the NMOS row, and
the routing channel above it is about 11 um tall. Magic's LU.2 rule (N-diff
more than 15 um from a P-tap) then flagged the top of the 13.25 um wide
XMREPB. A p-tap stripe now runs directly above the NMOS row.

28. Shared unit nodes in the bias cell
--------------------------------------

The schematic joined the sources of every cascode of one group on one node
(SREF, SIB1, SIB2, SRG, SRI). The drawing straps each PMOS unit straight to
its own cascode, and LVS then found 76 pfet_01v8 in the layout against 18
merged devices in the schematic. Shared nodes would also need long tracks
across the array, and the first cut gave SREF 72 fF of wiring. Each unit
now drives its own cascode through its own node in the schematic too
(SREF1 to SREF4, SIB1_1 to SIB1_9 and so on). No nominal figure moved in
any printed digit, and the netlist order of the devices is unchanged.

29. Bias loop damping lost to wiring
------------------------------------

On the first drawing of hm_bias the overshoot of Ib2 after a 5 % IREF step
rose from 66 to 97 % and an undershoot of 3.2 % appeared at tt, with
ringing near 25 MHz. COPY carried 66 fF of wiring against the 5 fF
estimate, SREF 72 fF, and 15 fF coupled COPY to SREF. The units are now
strapped straight to their cascodes (note 28), COPY and LOAD have a free
track beside them, and the reference amplifier sits beside the buses. The
overshoot is 80 to 87 % with no undershoot at any corner (make signoff on
commit b78ad53), against the bias_loop_stability row of 10 % undershoot.
The overshoot is the feed-forward through the Miller network that the
bench's own comment describes, and it decays without ringing.

30. G and X2 routes of the drawn bias cell
------------------------------------------

On the first drawing of hm_bias, delay_low_threshold read 15.08 ns at
ff_hot with the other leaves as schematics, with 63 fF of wiring on IB1 (G)
and 53 fF on IB2 (X2). Deleting extracted capacitors one group at a time in
a scratch copy of the range deck showed that coupling from G to X2 costs
about 16 ps/fF, against 7 ps/fF for G to ground and 4 ps/fF for X2 to
ground. G and X2 now run on metal4 at opposite ends of each channel, the
vertical bus of X2 sits on the far side of the array and the unit columns
are li only. IB1 carries 26.7 fF and IB2 29.0 fF, with 3.8 fF between
them, and the range deck read 14.96 ns at ff_hot (signoff sim with hm_core
and hm_bias drawn, the other leaves as schematics).

31. Comparator wiring far above its estimates
---------------------------------------------

The first drawing of hm_comp stacked ten full-width rows, 110 um tall.
Trunks crossed the tall input quads, INP and INN ran side by side for
90 um (11 fF between them), metal1 covered every contact column and the
gain stage was spread over a whole row. sum_out and stage carried 13 fF
each, and comparator_delay_high read 6.12 ns at tt against 3.72 ns on the
schematic. The cell now uses facing tiers with the two quads side by side,
the fast trunks placed first with 1.4 um to any other, metal1 only at the
end of each contact column, and columns of one net joined straight across
facing tiers. comparator_delay_high read 4.56 ns at tt (signoff sim of the
comp bench on commit 876eff6), before the changes of note 33.

32. Implant and via2 rules in the comparator
--------------------------------------------

KLayout's psdm.1 and nsdm.1 fired where the tap implants of two
neighbouring segments on one well ended 0.05 um apart, so the implant and
the n-well are now bridged across such gaps. A metal2 track of 0.26 um gave
via2.4 errors in both decks, so tracks are 0.28 um wide.

33. Drawn comparator against delay_low_threshold
------------------------------------------------

With every leaf drawn, delay_low_threshold read 16.54 ns at ff_hot against
15 ns, where the schematic comparator with its wire-load estimates gave
14.71 ns (signoff run on commit 54c5d9c). At VTH = VDD - 0.09 V the
overdrive rises slowly to about 40 mV, and sum_out must travel from the
upper clamp (about 1.51 V at ff_hot, which follows VDD through pcas) to the
trip of XMGN (about 0.83 V, which follows VSS) on gm times that overdrive.
Removing one node group's extracted capacitors at a time in a scratch copy
of the comp bench (delay_50mv_hi at ff_hot, 6.95 ns) gave -1.16 ns for
sum_out, -1.01 ns for top_p and top_m, -0.43 ns for stage and -0.31 ns for
INP and INN, and further drawing passes moved the delay by hundredths of a
nanosecond. The attempts on the circuit are listed below, each a scratch
run of the range deck on the extracted netlist unless a signoff sim run
is named.

===============================================  ===========  ==========================================
Change                                           ff_hot (ns)  Outcome
===============================================  ===========  ==========================================
XMGN W=0.42 L=1, weaker and higher trip          14.72        offsets at ss -37, -23, -30 mV (run v1)
XMGN W=0.42 L=1.5 to 2.5                         10.9 to 14   no COMP edge at ss, or COMP falls early
XMGP W=2.5 or 3 on XMGN 0.42/1                   13.7, 14.2   trip on the clamp at ss, +4.2 uA
PMOS gain stage on sum_out, pfet_01v8            15.39        no COMP edge at ss and ss_cold
The same with pfet_01v8_lvt W=1 L=0.5            9.76         offset -42 mV at ff_hot, trip on the clamp
XMGP gate on gate_n instead of pbias             11.6         20.9 ns at tt, no falling edge at ss_cold
Second upper clamp gated on mirror               14.8         never active
XMTN W=2.8 (14 uA)                               14.85        comparator_delay_high 6.24 ns at ss_cold
XMGN 0.47/0.5, XMTN 2.6, XMLN 1.5, XMINV_P 0.75  14.84        every row met (run v3), kept
===============================================  ===========  ==========================================

The kept change takes most of XMGN's gate off sum_out at about the same
W/L and trip level, gives the NMOS pair 13 uA instead of 11 uA of tail
(drawn from the fold sources, so the supply current moves from 55.06 to
55.27 uA at tt), and narrows XMLN and XMINV_P. A weaker XMGN is the largest
lever, but its trip then nears the upper clamp, whose leakage at the trip
is doubled through the crossed mirror and shows as offset at ss. The
systematic offset at ss is now -3.83 mV against the 5 mV row. The row
holds with 0.16 ns to spare at ff_hot, so about 1.3 ns of added input
capacitance at this threshold would miss it again. A trip level that
follows the upper clamp, for example a replica-biased load of the gain
stage, or an upper clamp referred to VSS, keeps the gap near 0.3 V at
every corner and has not been tried.

Moving the output inverter and XMGU one or two tiers away from the input
quads lengthened stage from 4.2 to 5.7 or 5.0 fF of wiring and gave 14.98
and 14.95 ns at ff_hot against 14.72 ns in place (scratch range runs on the
XMGN 0.42/1 attempt), so the inverter stays in the tier next to the quads.

34. Replica string against its mismatch row
-------------------------------------------

The replica string was first drawn from the sense string's segments,
four _1p41 segments of l = 9.65 um each, interleaved as ABBAABBA. The
kit's res_high_po model draws both a body term that falls with the square
root of the area and a term on each head, so each string spread by 0.36 %
and Rth/R by 0.53 % on 200 samples at tt (signoff sim of the iv bench on
the extracted cell), against the 0.4 % that the design review allowed for
it. At a fixed resistance the body area grows with the square of the
width, and the kit extracts only fixed widths, so the next step up was
taken: both strings are now four _2p85 segments of l = 20.7 um, which
read 0.27 % on 30 samples in the hm_iv configuration (make signoff on
commit bfd308e) and 0.22 % on 200 (signoff sim of the iv bench on the
same commit). The cell grew from 20.65 x 16.04 um to 35.05 x 27.09 um,
and the larger body capacitance on SNS moved delay_low_threshold at ff_hot from 14.84 ns (sign-off run of
commit b78ad53) to 14.97 ns (signoff sim of the range bench on the
extracted leaves with the new cell), against 15 ns.

35. VCAS offset that followed the resistor corner
-------------------------------------------------

VCAS sat above a replica of G by a res_high_po drop at 5 uA, so the offset
followed the resistor corner. With low passives transfer_error_100u read
-2.15 % (slow transistors, 1.62 V, 125 C), and with high passives Mc kept
3.3 mV at OUT = 0.5 V (fast transistors, 1.98 V, 125 C), in make crossings
on commit 392c167. An ideal source in place of the resistor showed the
window: at 125 C the offset must lie between about 0.28 V (the 100 uA
error reaches -1.90 % at ss) and 0.315 V (Mc keeps 36 mV at ss), at every
resistor corner, and at 27 C and -40 C anything from 0.20 to 0.34 V
passes. The offset is now the difference of two gate-source voltages at
one source node, a follower from the replica of G at low current density
and a diode to VCAS at 5 uA and high density, so the threshold cancels
and the offset follows the overdrive of Mb2 and Mc. The attempts are
listed below, each a signoff sim of the margins and dc benches at the
eleven corners on the extracted leaves of a scratch tree.

==============================================  ==========================================================
Pair                                            Outcome
==============================================  ==========================================================
nfet_01v8, diode W=2 L=3, follower 13.25/1      OFFSET at 0.21 V puts the sink in triode, Mc 27.8 mV at ss
nfet_01v8_lvt, diode L=3                        offset 314 mV at ss, Mc 40.6 mV at ss
nfet_01v8_lvt, diode L=2.5                      offset 286 mV at ss, 100 uA error near -1.85 % at ss
nfet_01v8_lvt, diode L=2.7                      Mc 54.0 mV at ss, Mb2 118.2 mV at ff, kept
==============================================  ==========================================================

The offset reads 284 to 298 mV at 125 C, 248 mV at tt and 212 to 223 mV
at -40 C, the same at either resistor corner, and REPG sits 2.2 to 3.6 mV
above G at 50 uA (operating points of the margins bench's circuit with OUT
at 0.5 V, at the eleven corners on the extracted leaves of commit 04cc03c,
in a scratch configuration). The shared source node sits at 0.25 to
0.29 V. The pair adds about 6.5 uA of supply current.

36. Distortion after the VCAS change
------------------------------------

The stretch row on distortion (0.5 %) is still missed. make distortion at
the five corners on commit bfd308e gives 0.690 % (tt), 1.190 % (ss),
0.546 % (ss_cold), 0.535 % (ff) and 1.236 % (ff_hot) on the transistors,
against 0.680, 1.165, 0.543, 0.532 and 1.214 % from the model bench of the
sign-off run of the same commit. The new VCAS offset moved the hot corners
by at most 0.03 % (1.157 % at ss and 1.237 % at ff_hot before, note 20),
so Mb2's saturation is not the cause. The cause stays the bend of the
transfer at the hot corners, which came with the shifters near weak
inversion (note 20), and the lag at 1 MHz (note 17).
