Design review
=============

The plan of Hunmira was reviewed before design work by reviewers who had
only the specification and the plan. They worked concrete cases by hand
and reported only faults they could show. A second reading of the plan
added one case on the comparator's common mode. The table below keeps
each fault with its failing case, its severity, the fix and the test or
run that covers it. Figures in the last column name the run that gave
them.

1. Findings
-----------

The findings are listed below in the order of the first review, with the
second review's case last.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OUT moves from 1.01 V (ss) to 1.56 V (ff) at 50 uA. With 400 kOhm
       of output resistance this moves Iout by 1.4 %, and the error
       reaches -2.3 % at ss and +2.1 % at ff.
     - Blocks the transmission error row
     - Cascode Mc between Mb2 and OUT, gate on VCAS. The output
       resistance budget is 2 MOhm over OUT from 1.0 to 1.6 V.
     - dc bench at every corner. rout bench, which also prints rout at
       OUT = 1.0 V and 1.6 V, held to 2 MOhm by own rows.
   * - 2
     - OUT is a gain node, so Mb2's gate-drain capacitance would reach G
       about eleven times and cut the bandwidth at tt from about 185 MHz
       to 113 to 147 MHz. A run with OUT held hides it.
     - Degrades bandwidth margin
     - The same cascode keeps Mb2's drain off OUT.
     - bw bench with hm_iv on OUT at every corner, and the bw_held
       bench with OUT at AC ground. Scratch runs of both benches gave
       102.5 MHz loaded against 123.5 MHz held at tt, and 82.8 MHz
       against 101.9 MHz at ss. The sign-off run records both at
       every corner.
   * - 3
     - The mirror area that mismatch needs puts 0.3 to 0.7 pF on G and
       drops the ss bandwidth to 45 to 77 MHz. Holding G at 160 fF
       leaves a mismatch sigma of 2.3 to 3.5 %.
     - Blocks bandwidth or the mismatch row
     - Mirror and shifters at L=0.7, MM1 of 15.7 um2 and MM2 of
       27.4 um2, gm,b1 of 0.54 mS at Ib1 = 30 uA. The 100 MHz stretch
       row is at risk away from tt.
     - 30-sample dc run at tt, and the bw bench at every corner.
   * - 4
     - V(IN) at 100 uA rises about 1.3 times from tt to ss, so 150 mV at
       tt becomes 196 to 203 mV at ss.
     - Blocks the input voltage row
     - Target of 140 mV at tt. The design gives 123 mV at tt and
       149 mV at ss (scratch runs of the vin bench).
     - vin bench at every corner.
   * - 5
     - A pole and zero fitted from the whole-channel AC response rebuild
       the transistor figure and cannot fail. Taking the source's 0.5 pF
       out and back in counts it twice.
     - Blocks the model bandwidth row
     - The model predicts the pole and zero from operating-point values
       and node capacitances, and fits nothing from the AC response it
       is compared with.
     - model bench at every corner (model_bandwidth row). Its node
       capacitances are held-node admittances without the source, which
       the model adds once, and no parameter comes from the channel's AC
       response it is compared with.
   * - 6
     - At 50 uA the comparator sits on its trip point, and the second
       stage, output inverter and load idle near mid-rail, for 0.71 to
       0.92 mW in all.
     - Can block the power row
     - The power bench holds COMP high (VTH 0.2 V above SNS) and then
       low, and prints the larger power.
     - power bench at tt.
   * - 7
     - The plan's Ib2 was low by its own relation, so the tt total was
       0.57 to 0.68 mW.
     - Degrades power margin
     - Ib2 is 92.5 uA, inside the corrected 70 to 120 uA. The power
       bench gives 0.58 mW at tt (scratch run).
     - power bench at tt.
   * - 8
     - The delay bench sets VTH to V(SNS) at 50 uA, about 1.07 V at
       ss_cold, where an NMOS pair's Vgs of 0.83 V leaves the tail
       0.09 V of headroom.
     - Degrades delay margin at ss_cold
     - Complementary low-threshold input pairs (see case 12).
     - delay and main benches at ss_cold, and the comp bench at
       VTH = 0.45 V, 1.0 V and VDD - 0.1 V at every corner.
   * - 9
     - With EN low the bench still forces IREF and Iin, so no 1 uA
       supply current can be shown, and IN settles at Iin times
       100 kOhm (1 V at 10 uA).
     - Cosmetic
     - EN low shunts IREF and pulls G, NBIAS and VCAS low and the PMOS
       gates high. IN is not held while disabled. The disabled current
       is stated without the bench sources.
     - enable bench, starting with EN low and 10 uA at IN. The bias
       and comp benches print the disabled current of their cells.
   * - 10
     - Offsetting the shunt loss at 50 uA alone leaves +11 % at 5 uA.
     - Cosmetic
     - m = 7/4 sets the slope and Ib2 the offset. The error at 5 uA
       still spreads from -26 % to +53 % over corners, because Mb2
       enters weak inversion there.
     - dc bench, which prints the error at 5 and 100 uA, and the
       model's transfer curve from 5 to 100 uA at every corner, plotted
       in the datasheet.
   * - 11
     - Mb2 is in weak inversion at low current, so MM2 leaves triode
       below about 20 uA.
     - Cosmetic
     - Report the region of both mirror devices over the DC sweep.
     - The model's DC sweep reports the current above which each mirror
       device stays in triode (mm2_triode_from_ua), at every corner.
   * - 12
     - At ss_cold, 1.62 V and R = 12 kOhm, an 80 uA threshold puts VTH
       at 0.66 V. A step from 10 to 90 uA takes SNS to 0.54 V, and an
       NMOS pair needing about 0.93 V of common mode is nearly off.
       Every locked row passes, because they use 50 uA thresholds.
     - Blocks the function at high thresholds
     - hm_comp has complementary nfet_01v8_lvt and pfet_01v8_lvt
       pairs whose currents are summed. VTH works from 0.40 V to
       VDD - 0.03 V.
     - range bench at every corner, with delay and COMP edges against
       10 uA and 80 uA thresholds, held by own rows (15 ns, two
       edges). Scratch runs gave 7.2 ns against 80 uA at ss_cold.

2. Second round
---------------

The first cut was read again as netlists, decks and waveforms, and its
rows were rerun at crossing corners. The plan of the drawn core and the
IN clamp were reviewed in the same way. The cases are listed below with
the row or run that now covers each. Figures on the extracted core come
from the sign-off run of commit dd53dcb, at the five corners, unless a
scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The output resistance bench stepped OUT with ``alterparam vout =
       $level - 0.025``, which keeps only the first token. Both
       operating points held the same level, and the printed 1e6 to
       1.8e7 kOhm was solver noise with its sign hidden by a magnitude.
     - Blocks the output resistance rows
     - 1 V of AC at 1 kHz on the held node, levels set through vectors,
       printed and checked. A level that was not held prints no
       figure.
     - rout bench at every corner, 3.68 MOhm at 0.5 V (ss), 13.2 MOhm
       at 1.0 V and 17.4 MOhm at 1.6 V (ff_hot).
   * - 14
     - The trapezoidal rule rings point to point on the probe current
       (about 0.9 uA) and on COMP after an edge (about 60 mV).
     - Degrades every transient figure read from a current
     - Gear for every simulation, set once in the configuration's
       ngspice options.
     - enable bench. A scratch run of it at ss shows under 4 pA of
       point-to-point change in Iout 500 ns after EN rises.
   * - 15
     - Enable settling was taken on V(SNS), whose 1 % band is about
       17 % of Iout at 10 uA.
     - Degrades the start-up row
     - Settling is the last time Iout leaves 1 % of its enabled
       operating point, and the run must end within 0.5 % of it.
     - enable_settling row, 159 ns (ff_hot) to 217 ns (ss).
   * - 16
     - With EN low the source current can only flow into its own
       100 kOhm, so IN rose to 5 V with 50 uA. Releasing a clamp with EN
       then let IN reach 7.8 V with 100 uA, because the core takes the
       current about 80 ns later.
     - Reliability
     - Clamp MCLAMP (W=1.8 L=0.5) on EN_B, and a diode-connected
       limiter MLIMIT (W=2 L=0.5) that holds IN near 1 V while G comes
       up.
     - Own rows on the enable bench: V(IN) disabled at 100 uA, 229 mV
       (ss) against 300 mV; peak after EN rises at 100 uA, 1135 mV (ss)
       against 1800 mV; leakage of both devices at 5 and 100 uA,
       0.0033 % (ff_hot) against 0.1 %.
   * - 17
     - Devices of an extracted cell are renumbered, so reads of Mb2 and
       Mc by name give no vector.
     - Blocks the bias bench and the model
     - The margins bench finds the devices of hm_core by their
       terminals in the simulated netlist, in either diffusion order.
       No bench reads a device of hm_core by name.
     - cascode_margin_mb2 and cascode_margin_mc rows on the extracted
       core, 82.6 mV (ff_hot) and 56.9 mV (ss).
   * - 18
     - OUT moves against G with a gain of about 15, so each fF from OUT
       to G or IN lands on G about 15 times.
     - Degrades bandwidth margin
     - OUT leaves on the far side of Mc, shielded by the VSS column and
       the outer Y2 strip.
     - The extracted netlist holds couplings down to 2.3 aF and none
       from OUT to G or IN. The bandwidth row is met with 83.3 MHz at
       ss on the extracted core.
   * - 19
     - Removing the core's wire loads would drop the routes between the
       blocks, so the signed-off bandwidth would read high.
     - Degrades bandwidth margin
     - The cell hm_routes carries 10 fF on G, 5 fF on X2, 10 fF on IN
       and 5 fF on SNS (case 27). The core's own wiring comes from
       Magic (hm_core.wiring_fF of 75.8 fF, 30.4 fF on G and 19.0 fF
       on IN).
     - bw bench on the extracted core, 83.3 MHz (ss) to 120.6 MHz
       (ff), and the core_bandwidth row of the drawn core's own
       configuration, 88.5 MHz (ss) to 127.5 MHz (ff).
   * - 20
     - A 30-sample run at tt gave hm_comp an offset sigma of 13.1 mV at
       VTH = 1.0 V, a trip-point sigma of about 2.6 % of 50 uA on its
       own, more than the mirror's.
     - Degrades the main function's accuracy
     - Three sizings of the first circuit missed 5 mV, because its PMOS
       summing units carried 72 % of the variance. The summing stage is
       now a folded cascode whose large pfet_01v8 fold sources and long
       mirror sit at low-impedance nodes, with clamps on its output, for
       3.04, 2.02 and 2.41 mV at VTH = 0.45 V, 1.0 V and VDD - 0.1 V.
     - comparator_offset_sigma_low, _mid and _high rows (30 samples, tt),
       and make trip (200 samples of the whole channel at tt).

3. Third round
--------------

The plan of the model, its planted fault and the datasheet was reviewed
with the built cells and the extracted core. The cases are listed below
with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - ngspice's operating-point capacitances of BSIM4 leave out overlap
       (one MM1 unit reads cgg = 24.6 fF against 27.4 fF from its gate
       admittance) and are signed by the direction of conduction. Mapped
       by netlist order, Mb1 written as (IN, G, G) loses its gate-source
       capacitance and Mc's lands on OUT.
     - Blocks the model bandwidth row
     - Node capacitances come from the admittance of IN, G, X2, Y2,
       VCAS, OUT and SNS, each held at its operating point and driven at
       1 MHz. Only gm, gds and gmbs come from the operating point, and
       they read the same for a unit written in either order.
     - model bench at every corner (model_bandwidth row), and a test
       that runs the held-node admittance on a netlist with one Mb1 unit
       and one Mc finger written reversed and a lower-case Y2, and finds
       the schematic's matrix within 1e-4.
   * - 22
     - A low-order fit of the transfer curve smooths the knee near 5 uA
       that the 40 uA plus 35 uA sine reaches, and weights 75 to 100 uA,
       which the sine never reaches.
     - Blocks the meaning of the distortion row
     - The sine passes the sampled curve with monotone interpolation,
       and the fit is printed only as a parameter. Building the model
       showed that at 1 MHz most of the distortion comes from the lag
       that grows at low current, so the lag of every bias level is
       applied as well (failure note 17).
     - model bench (distortion row). Tests with known H2 and H3 (THD
       0.461 %), a record of part cycles refused, and a lag that follows
       the current. make distortion gives 0.462 % (tt) and 0.464 %
       (ff_hot) on the transistors against 0.467 % and 0.464 % from
       scratch runs of the model bench.
   * - 23
     - The kit's res_high_po sets isnoisy=0, so .noise leaves out the
       thermal noise of the 10 kOhm stage and of the bias resistors.
     - Blocks an honest noise figure
     - The noise figures are labelled as .noise estimates and add
       4kT/R of the 10 kOhm stage by hand, reduced by R/(R + rout). The
       bias cell's resistors are not added. They reach Iout only through
       VCAS and NBIAS, which the cascode and the bias loop attenuate.
     - noise_estimate figures of the model bench at every corner, read
       through a 1 Ohm current-controlled source on the probe, with the
       band (1 kHz to 50 MHz) printed.
   * - 24
     - A fault at the transfer curve's operating point (two Ib2 units
       short) moves the model's error, but a transistor row catches it
       in the same way, so it proves nothing of the model.
     - Blocks the fault that must move a model figure
     - A route load written in picofarads in the bias generator puts
       10 pF on G, 5 pF on X2 and 10 pF on IN. An own row holds the
       model's predicted bandwidth to 50 MHz.
     - The planted fault in the channel's configuration, caught at
       every corner. In the CI sign-off run of commit 386e143 the model
       read 6.59 MHz (ss) to 9.78 MHz (ff) with the fault, against
       transistors within 0.53 %, and 82.8 to 120.1 MHz without it,
       within 0.54 %.
   * - 25
     - Tests of the model code that cannot fail: a curve with only H2
       passes code that drops H3 or adds harmonics linearly, and
       bw_error_pct is 15.9 % or 18.9 % for 70 MHz against 83.25 MHz
       depending on the denominator.
     - Degrades trust in the model
     - Known-answer tests of the model's own code.
     - pytest: single pole within 2 %, the IN and G loop with its
       -3 dB frequency and damping worked by hand, known H2 and H3, a
       reversed netlist, 15.916 % with the transistors as denominator,
       worst picks in either order, and a missing, empty or garbled
       ngspice output that fails.

4. Fourth round
---------------

The plan for accuracy over the whole sense range and for drawing every
leaf was reviewed with the built cells, the benches and the results of the
sign-off run of commit f35df0c. The cases are listed below with the test or
run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The mirror alone gives a 200-sample sigma of 2.11 % at 50 uA, so a
       trip point goal of 2.0 % cannot be met with any comparator. A
       30-sample sigma carries about 13 % of uncertainty, and drawing a
       leaf renumbers its devices and redraws the samples.
     - Blocks the trip point goal
     - The trip point goal at 50 uA is 2.3 % on 200 samples, split 2.0 %
       for the mirror and 1.0 % for the comparator. At a 10 uA threshold
       the sigma is stated with no goal. Mismatch is judged on 200
       samples, and the 30-sample rows of the sign-off watch it.
     - make mismatch (dc bench) and make trip (main bench and its 10 uA
       twin main_low), 200 samples at tt: 2.14 % for the mirror and
       2.22 % for the trip point at 50 uA, 7.60 % for the trip point at
       10 uA. The three 30-sample offset rows of the comparator. With
       every leaf drawn, make mismatch on commit b78ad53 gives 1.99 %
       for the mirror at 50 uA and 2.30 mV of comparator offset at
       VTH = 1.0 V.
   * - 27
     - core_bw, bias, margins and the model's block runs wire the leaves
       without hm_channel, so route loads moved into hm_channel would
       vanish from them, and the model's planted fault with them.
     - Blocks the meaning of core_bandwidth and model_bandwidth
     - The cell hm_routes holds every estimated route between leaves,
       each naming its floorplan distance. hm_channel and every deck
       that wires leaves instantiate it, and the model's fault is
       planted in it.
     - The model fault of the channel's configuration, caught by
       model_bandwidth_predicted at every corner. The model's c_g at tt
       read 686.8 fF before and after the move (scratch runs of the
       model bench).
   * - 28
     - Magic extracts res_high_po of width 0.35 um and 1.41 um under
       width-specific names whose values were said to differ from the
       generic model by up to 12 %, which would cut Mc's margin at ss.
     - Blocks LVS of hm_iv and hm_bias
     - The schematics use the width-specific names. Under the kit's
       combined models, which every signoff run uses, each name is the
       generic model with its width fixed, so no figure moved and the
       VCAS offset needed no re-centring for this reason (failure note
       19). The 12 % applies to the kit's other ngspice library only.
     - The cascode margin rows and the bias bench at the five corners,
       identical before and after the change. LVS of the drawn hm_iv
       and hm_bias in their own configurations, which match the _1p41
       and _0p35 names, and hm_iv's resistance row, 10.001 kOhm at tt
       on the extracted cell.
   * - 29
     - The comparator drew 53.6 uA against its own 60 uA row, and its
       delay rows had about 0.5 ns left at ss, so a redesign that spends
       the supply's headroom on fold sources breaks its own rows.
     - Blocks the comparator current row
     - The comparator is redesigned within its own rows (failure note
       21).
     - comparator_current at tt, the comparator delay rows and
       delay_low_threshold at every corner, and the three offset sigma
       rows.
   * - 30
     - A standing current into Y2 reaches Iout undivided while Ib2 at X2
       reaches it through about 0.52, so moving current from Ib2 to Y2
       shifts the null by about -19 % at 50 uA. The low-current error
       was first taken for a bend where Mb2 leaves strong inversion.
     - Degrades the transmission error and the low-current goals
     - The error is a slope that follows temperature about a pivot.
       The first-order lever was used (shifters at L=0.4 near weak
       inversion, Mb2 of 7 units and Ib1 of 9, mirror 6:8) and no
       standing current into Y2 was needed (failure note 20).
     - Own rows on the transfer error at 5, 10 and 100 uA at every
       corner (dc bench), the model's DC sweep, and make mismatch.

5. Fifth round
--------------

The plans for a threshold referred to a current and for a second load
range (Hunmira architecture, sections 12 and 13) were reviewed with the
built cells, the benches and the results of commit f1710d2, by hand and
with short scratch runs of the schematic cells. The round found no fault
in the current mode. Its checks on that mode are listed below with the
runs that now confirm or correct them.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Check
     - Review's figure
     - Run and figure now
   * - Rth against R adds little to the trip point's sigma at 50 uA
     - at most 0.4 %, which gives 2.26 % against the goal of 2.3 %
     - Corrected for the first drawing, whose _1p41 segments gave 0.53 %
       on 200 samples (failure note 34). With _2p85 segments the iv bench
       of hm_iv gives 0.22 % on 200 samples at tt, and make trip gives
       2.00 % for the trip point in current mode at 50 uA (commit bfd308e).
   * - The 10 uA budget, once the comparator's delay on the slow ramp
       of main_low is counted
     - +7.2 % against the row's +/-8 %
     - Confirmed. main_ith reads +2.86 to +6.34 % at the five corners
       (sign-off run of commit bfd308e) and at most +7.30 % at the six
       crossings (ss_cold_high, make crossings on commit 16f8466).
   * - The 50 uA trip point in current mode
     - +2.24 % at the worst of eight corners, against +/-3 %
     - Confirmed. +1.84 to +2.14 % at the five corners and at most
       +2.37 % at the crossings (ss_hot_passive_low), in the same runs.
   * - The vds - vdsat of Mb2 and Mc at 50 uA sum to 196 mV or more, so
       40 mV on each is reachable once VCAS's offset stops following R
     - a goal of 40 mV on each at every corner and crossing
     - Confirmed with the offset of failure note 35. The least margins
       are 118.2 mV on Mb2 and 54.0 mV on Mc at the eleven corners, and
       both rows now hold 40 mV.

The round's five faults are in the plan for the second load range. They
wait for that range and are listed in signoff/pending, each under its own
key.
