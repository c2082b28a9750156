# Hunmira

Hunmira is a current-sense channel for the peak-current-mode controller of a buck converter on SKY130. A sense current of 5 to 100 uA enters IN and is copied by a triode-region current mirror into a 10 kOhm res_high_po resistor from VDD. The mirror's ratio and Ib2 make up the current that the specified 100 kOhm source shunt takes at V(IN), so Iin in every error row is the source's setting, and a source of higher impedance reads high by that share, V(IN)/100 kOhm over Iin. A two-stage continuous-time comparator raises COMP while the resistor voltage SNS is below the threshold VTH. The mirror holds IN below 200 mV at 100 uA and passes 50 MHz of small-signal bandwidth at every corner.

The mirror devices MM1 and MM2 both work in triode. A diode-connected level shifter Mb1, biased by the constant Ib1, holds IN one gate-source voltage below the mirror gate G. On the output side the shifter Mb2 conducts the output current as a common-gate device, and Ib2 into its source node X2 cancels the offset of the input side. The output side is a scaled replica of the input side at 39 uA, where Mb2 reaches Mb1's current density (MM2 is 8/6 of MM1), so the cancellation holds over process and temperature. The shifters run near weak inversion, which keeps the slope of the transfer within about 3 % over the corners (0.977 at ff_hot to 1.010 at ss_cold, a straight-line fit to the model bench's sweeps in scratch run model_t8 of failure note 20) and holds the untrimmed error within 10 % down to 5 uA (section 1). A cascode Mc keeps the swing of OUT off Mb2. Its gate VCAS sits above a replica of G by the difference of the gate-source voltages of two nfet_01v8_lvt at one source node, a follower at low current density and a diode at high density, so the offset follows the overdrive of Mb2 and Mc and not the resistor corner. While EN is low a switch in hm_bias holds IN near VSS, and a diode-connected limiter holds IN below 1.2 V while the core comes up after EN rises.

```
          VDD ──────────────┬──────────────────────────┐
                            │                       hm_iv
 IREF ──► hm_bias ── IB1 ───┼──┐                   10 kOhm res_high_po, replica to RTH
   EN ──►    │    ── IB2 ───┼──┼──┐                    │
             │    ── VCAS ──┼──┼──┼──┐                 ├── SNS ──► hm_comp (−)
             └─── NBIAS ────┼──┼──┼──┼─────────┐       │          VTH ──► (+) ──► COMP
                            │  ▼  ▼  ▼         │       │
   IN ──────────┬──────────►  hm_core  ────────┼─ OUT ─┘          EN, NBIAS ──►
                └─ clamp and limiter in hm_bias
```

## 1. Results

The table below gives the worst figure of each locked row over the five corners (tt, ss, ss_cold, ff, ff_hot). Every channel bench simulates all four leaves (hm_core, hm_iv, hm_comp and hm_bias) as Magic extracted them from their drawn layouts, capacitance only, with the estimated routes between the leaves in hm_routes. signoff's own table marks these figures "schematic", although the leaf netlists of the run are the extracted ones, so the Netlist column below is taken from the run's netlists folder. The model rows are figures of the model bench (section 5), which takes every parameter from block runs of the same cells at each corner.

<!-- results, written by python3 -m hunmira.results -->
| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| input_voltage | at most 200 | 188.2 mV | ss | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| transmission_error | at least -2, at most 2 | -0.2173 % | ff | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| transmission_error_sigma | at most 2.5 | 2.025 % | tt, sigma of 30 samples | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| output_resistance | at least 200 | 4477 kOhm | ss | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| bandwidth | at least 50 | 90.99 MHz | ss | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| delay | at most 15 | 7.157 ns | ss | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| power | at most 0.75 | 0.4737 mW | tt | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| model_bandwidth | at most 15 | 2.132 % | ff | model, from block runs (hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic) |
| trip_point | at least -3, at most 3 | 1.599 % | tt | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| function | at least 2, at most 2 | 2 | tt | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| peaking | at most 1.0 | 0 dB | tt | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| enable_settling | at most 1000 | 249.8 ns | ss | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| bandwidth_stretch | at least 100 | 112.9 MHz | tt | hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic |
| distortion | at most 0.5 | 1.214 % | ff_hot | model, from block runs (hm_bias, hm_comp, hm_core, hm_iv extracted, other cells schematic) |

From the sign-off run (make signoff) of commit bfd308e in the development checkout, 2026-12-26.
<!-- end of results -->

Each drawn leaf also has a configuration of its own, and all four ended SIGNOFF PASS in the same make signoff (section 6).

Every own row of signoff/hunmira.toml was met in that run. The own rows on the untrimmed transfer error hold at every corner: -6.58 % (ss_cold) at 5 uA against 10 %, -2.53 % (ss_cold) at 10 uA against 5 %, and -1.70 % (ff_hot) at 100 uA against 2 %. The current mode's own rows hold at every corner: the trip point reads +1.84 to +2.14 % at ITH = 50 uA against 3 % and +2.86 to +6.34 % at ITH = 10 uA against 8 %, and its power at tt is 0.591 mW, threshold current included, against 0.75 mW. Both cascode margins now hold 40 mV, with 118.2 mV on Mb2 (ff) and 54.0 mV on Mc (ss) at the least. The tightest own figures are delay_low_threshold at 14.94 ns (ff_hot) against 15 ns, the comparator's systematic offset of -3.83 mV at ss against 5 mV, and 55.3 uA of comparator current at tt against 60 uA. The drawn comparator first took delay_low_threshold to 16.54 ns, and its gain stage and NMOS tail were changed to win it back to 14.84 ns (doc/failures.rst, note 33). That costs offset at ss, which was -0.76 mV before. The wider segments of hm_iv then added about 0.1 ns through their body capacitance on SNS (note 34). The comparator_current row counts the comparator alone, and the power row counts the 10 uA NBIAS reference with the rest of the channel. The distortion stretch row, which gates nothing, is missed at every corner (0.532 % at ff to 1.214 % at ff_hot from the model), and make distortion at the five corners on the same commit gives 0.535 % at ff to 1.236 % at ff_hot on the transistors, so the miss is the circuit's and not the model's (note 36). It is listed in signoff/pending. Mismatch figures at tt are listed below. The 30-sample figures come from the same run, the others from the runs named.

| Figure | Value | Run |
|---|---|---|
| Transmission error sigma at 50 uA | 2.03 % | 30 samples, make signoff |
| Transmission error sigma at 50 uA | 1.98 % | 200 samples, make mismatch on commit bfd308e |
| Transmission error sigma at 10 uA | 6.95 % | 200 samples, make mismatch on commit bfd308e |
| Comparator offset sigma at VTH = 0.45 V | 2.84 mV | 30 samples, make signoff |
| Comparator offset sigma at VTH = 1.0 V | 2.17 mV | 30 samples, make signoff |
| Comparator offset sigma at VTH = VDD - 0.1 V | 2.77 mV | 30 samples, make signoff |
| Comparator offset sigma at VTH = 0.45 V | 3.25 mV | 200 samples, make mismatch on commit bfd308e |
| Comparator offset sigma at VTH = 1.0 V | 2.30 mV | 200 samples, make mismatch on commit bfd308e |
| Comparator offset sigma at VTH = VDD - 0.1 V | 2.71 mV | 200 samples, make mismatch on commit bfd308e |
| Replica against sense resistor, (Rth - R)/R | 0.22 % | 200 samples, signoff sim of the iv bench in signoff/hm_iv.toml on commit bfd308e |
| Trip point sigma in voltage mode at 50 uA | 1.98 % of 50 uA | 200 samples, make trip on commit bfd308e |
| Trip point sigma in voltage mode at 10 uA | 6.92 % of 10 uA | 200 samples, make trip on commit bfd308e |
| Trip point sigma in current mode at ITH = 50 uA | 2.00 % | 200 samples, make trip on commit bfd308e |
| Trip point sigma in current mode at ITH = 10 uA | 6.95 % | 200 samples, make trip on commit bfd308e |

The transmission error's 200-sample sigma at 50 uA, 1.98 %, is within the design target of 2.0 % and the specification's 2.5 %. A 200-sample sigma carries about 5 % of uncertainty, and a 30-sample one about 13 %. The trip point sigma in current mode at 50 uA meets its goal of 2.3 %, held by the 200-sample row of bench/trip.toml. Its shares are the mirror's 1.98 %, the comparator's about 0.5 % (2.30 to 2.71 mV over the 0.5 V drop) and the replica's 0.22 %, which together give 2.05 %. At ITH = 10 uA the shares are the mirror's 6.95 %, the comparator's 2.71 % (2.71 mV over the 0.1 V drop) and the replica's 0.22 %. They give 7.46 % together, against the 6.95 % measured, which lies within the uncertainty of two 200-sample figures drawn on different netlists. The VCAS offset's pair adds little to the cascode margins' spread: Mc's margin at ss has a sigma of 10.2 mV on 200 samples of the margins bench, and its least sample is 25.2 mV (a scratch configuration on commit bfd308e). Six of the crossing corners that the specification's ranges allow are listed in doc/crossings.rst (make crossings on commit 16f8466), and every row that holds at every corner held at those six. delay_low_threshold fails its 15 ns at 1.98 V and 125 C with slow transistors (15.36 ns with high passives, 15.26 ns with low passives) and with typical transistors and passives (15.10 ns), two crossings that the six leave out (signoff sim of the range bench at those corners on commit d279f30, listed in signoff/pending). The other tightest figures are transfer_error_100u at -1.79 % (fast transistors, 1.62 V, 125 C) and the current mode's 10 uA trip point at +7.30 % (slow transistors, 1.98 V, -40 C, high passives). The comparator current stayed at 57 uA or less at each of the six.

## 2. Pins

The channel's pins are listed below. The cell hm_channel brings OUT and SNS out separately, so that a testbench can read Iout through a 0 V probe between them. In a product they are joined.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| EN | input | static enable, active high. Low: IREF shunted, G, NBIAS and VCAS at VSS, PMOS gates at VDD, IN clamped to VSS, COMP low |
| IREF | input | 10 uA bias reference flowing into the pin |
| IN | input | sense current of 5 to 100 uA flowing into the pin. Held at most 0.3 V while disabled and below 1.8 V while the core starts, with up to 100 uA from the source |
| VTH | input | comparator threshold, VDD-referenced, working from 0.40 V to VDD - 0.03 V. VDD - 0.5 V is 50 uA at the nominal 10 kOhm |
| COMP | output | high while SNS is below VTH, that is while Iin exceeds the threshold current |
| OUT | output | core output current, into SNS |
| SNS | output | resistor node, VDD - R x Iout |
| RTH | analog | low end of the replica resistor in hm_iv. Tied to VTH in current mode, with the threshold current sunk from that node, and left open in voltage mode |

The threshold range covers sense currents of 5 to 100 uA at every corner. The transfer is a straight line whose slope follows temperature about a pivot near 39 uA, where Mb2 reaches the current density of Mb1, so the untrimmed error grows towards both ends of the range. The own rows hold it within 10 % at 5 uA, 5 % at 10 uA and 2 % at 100 uA at every corner (section 1).

The threshold is set in one of two modes, chosen by wiring, as listed below. hm_iv holds a replica of the sense string, the same four segments interleaved with it in one row, from VDD to RTH.

| Mode | RTH | VTH | COMP rises where |
|---|---|---|---|
| voltage | open | driven as a voltage | R x Iout > VDD - VTH, so the trip current follows the resistor's corner and temperature |
| current | tied to VTH | the threshold current ITH is sunk from VTH and RTH | R x Iout > Rth x ITH, that is Iout > ITH x Rth/R, whatever the resistor corner |

Every row of the specification is stated in voltage mode. The current mode has own rows of its own on the bench main_ith, whose fixture (bench/fixture_current.spice) sinks ITH from an ideal source with 10 MOhm and 0.2 pF to VSS, which stand for the integrator's cascoded sink. In voltage mode the trip current runs from -16.3 to +25.6 % of its setting over the sign-off corners and the crossings, and in current mode from +1.75 to +7.30 % (the sign-off run of commit bfd308e and make crossings on commit 16f8466, listed in doc/crossings.rst, section 3).

## 3. Running it

On a machine with the kit under PDK_ROOT, ngspice 45, Magic, netgen, KLayout and signoff installed, the first command runs the main job, the whole channel at tt, and the second runs the tests and the whole sign-off. Both install the Python packages into a virtual environment under build/venv first, so they also work where the system's python3 refuses pip installs, and both draw and extract the four leaves.

```
make bench B=main C=tt
make test
```

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench at every corner, with a 30-sample mismatch run where a row asks for one, runs DRC, LVS and extraction on every drawn leaf, plants the faults listed in each configuration, and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending, which CI prints.

The targets are listed below.

| Target | Action |
|---|---|
| make tables | nfet_01v8 and pfet_01v8 gm/ID, ft and delay tables into build/tables |
| make size | device sizes from the tables, written into the cells |
| make layout | draws hm_core, hm_iv, hm_comp and hm_bias into build/layout, then extracts each and matches it against its schematic |
| make bench B=dc C=ss | one bench at one corner through signoff sim |
| make test | pytest, then `signoff run` on the four leaf configurations (signoff/hm_core.toml, hm_iv.toml, hm_comp.toml, hm_bias.toml) and on signoff/hunmira.toml |
| make signoff | the same sign-off runs without pytest |
| make mismatch | 200 mismatch samples of the dc and comp_offset benches at tt, outside CI |
| make trip | 200 mismatch samples at tt of the main bench (50 uA), its 10 uA twin main_low, and main_ith, which runs both thresholds in current mode, outside CI |
| make crossings | the shortest bench of each block and the trip benches of both threshold modes at the crossing corners of bench/crossings.toml, outside CI |
| make model C=ff | the model bench at one corner through signoff sim, its parameter table under build/model/ff |
| make distortion C=tt | transistor THD of the 40 uA plus 35 uA, 1 MHz sine at one corner, for comparison with the model's, outside CI |
| make datasheet | doc/datasheet.rst, its plots and the leaf pictures from the sign-off runs under build/signoff; the channel's run is made first when none is there, and the leaves' runs must exist |

## 5. Model

The model in hunmira/model.py runs as the model bench and describes the channel's errors, bandwidth, delay and noise from block runs at one corner. The blocks are the same cells as in every other bench, with every leaf extracted. The parameters and their runs are listed below.

| Parameter | Block run |
|---|---|
| Static transfer curve | DC sweep of the source from 5 to 100 uA in 0.25 uA steps into hm_iv, kept as the sampled curve and summarised by a quadratic fit with its worst residual. The region of MM1 and MM2 is read at every point |
| Output resistance | 1 kHz AC with OUT held at 0.5, 1.0 and 1.6 V at 50 uA |
| gm, gds and gmbs of MM1, MM2, Mb1, Mb2 and Mc | operating points at eleven source currents from 5 to 100 uA, each device found by its terminals in either diffusion order |
| Capacitance matrix of IN, G, X2, Y2, VCAS, OUT and SNS | admittance at 1 MHz with every one of those nodes held at its operating point, at the same eleven currents |
| Comparator delay against overdrive | hm_comp alone, steps of 5 to 400 mV about VTH = VDD - 0.5 V |
| Output current noise | .noise at 50 uA, read through a 1 Ohm current-controlled source on the probe |

A nodal solve of these values, with the source's 100 kOhm and 0.5 pF added once, gives the poles, zeros and -3 dB bandwidth. The same command runs an AC analysis of the whole channel on transistors and prints both bandwidths and their difference, which the model_bandwidth row holds to 15 %. Nothing in the model is taken from that AC response. The channel's delay is predicted from the network at 50 uA, the transfer curve and the comparator table, and printed beside a run of the delay bench's own deck. Distortion comes from the sampled curve and a lag that follows the current, set by the group delay of the network at each of the eleven currents. At 1 MHz that lag, not the curve, gives most of the distortion (doc/failures.rst, note 17). make distortion at the five corners on commit bfd308e gives 0.690 % at tt and 1.236 % at ff_hot on the transistors, against 0.680 % and 1.214 % from the model bench of the sign-off run of the same commit. The noise figures are estimates of the current noise at SNS, referred to Iout. The kit's res_high_po makes no thermal noise in ngspice, so the 10 kOhm stage's thermal noise is added by hand as sqrt(4kT/R), 1.29 pA/rtHz at 27 C, the current that makes the same voltage at SNS, because the comparator sees that voltage in full. All errors are untrimmed.

A route load written in picofarads in hm_routes is planted as the model's fault. It puts 10 pF on G, and the own row model_bandwidth_predicted, which holds the model's bandwidth to 50 MHz, must catch it. The fault runs of the sign-off run of commit bfd308e give the figures below, in MHz and %, beside those of the same run without the fault. The model still follows the transistors with the fault in place.

| Corner | Model | Transistors | bw_error_pct | Model, fault | Transistors, fault | bw_error_pct, fault |
|---|---|---|---|---|---|---|
| tt | 110.7 | 112.9 | 1.96 | 10.36 | 10.33 | 0.311 |
| ss | 89.32 | 90.99 | 1.83 | 8.428 | 8.409 | 0.220 |
| ss_cold | 116.4 | 118.9 | 2.10 | 12.16 | 12.14 | 0.179 |
| ff | 132.7 | 135.6 | 2.13 | 12.43 | 12.38 | 0.383 |
| ff_hot | 100.8 | 102.6 | 1.70 | 8.641 | 8.615 | 0.306 |

## 6. Layout

Every leaf is drawn by a short gdstk script under layout/ that reads unit sizes and instance names from the leaf's SPICE file, so `make size` reaches the layout with no hand edit. The scripts share one module of layer numbers, rules and drawing steps (layout/sky130.py), taken from the kit's KLayout layer table and Magic tech file. Each leaf has its own configuration of kind analog, which runs DRC in KLayout's deck and Magic's full rules, LVS and a capacitance-only extraction, and holds one row on that leaf alone. The leaves are listed below with the figures of their own sign-off runs.

| Cell | Size (um) | Wiring (fF) | Own row | Worst figure |
|---|---|---|---|---|
| hm_core | 37.66 x 22.17 | 93.8 | core_bandwidth, at least 50 MHz | 101.7 MHz (ss) |
| hm_iv | 35.05 x 27.09 | 150.8 | resistance and replica_resistance at tt, 9.901 to 10.101 kOhm, replica_match within 0.1 %, replica_match_sigma at most 0.4 % | 10.004 kOhm, 0.27 % (30 samples) |
| hm_comp | 33.60 x 83.33 | 276.9 | comparator_delay_mid, at most 6 ns | 2.92 ns (ss) |
| hm_bias | 91.42 x 92.58 | 979.2 | bias_ratio, within 0.3 % | -0.075 % (ff_hot) |

Each configuration ended SIGNOFF PASS in the sign-off run (make signoff) of commit bfd308e, with zero DRC errors in both decks and an LVS match. The wiring is Magic's capacitance-only extraction (CELL.wiring_fF), most of it to the substrate, and most of hm_iv's is its n-well on VDD. hm_comp's planted fault, one input unit's gate strapped to the other input, is caught by LVS, and so is hm_core's.

The drawn core is written by layout/hm_core.py. The four matched devices sit in two common-centroid rows under one G strap, each with a dummy at both ends, and the cascode Mc is drawn beside them on shared diffusion. A p-tap ring on VSS encloses the cell. OUT leaves on the far side of Mc, with the VSS column between it and the G and IN straps, because OUT moves against G with a gain of about 15.

The sense resistor hm_iv holds two strings of four 2.5 kOhm _2p85 segments, the sense string from VDD to SNS and its replica from VDD to RTH, interleaved in one row as ABBAABBA so that each is centred on the row's middle, with a dummy segment at each end, inside one n-tap ring on VDD, which is the schematic's body. Joins between neighbours run on metal1 at the segment heads, and joins that skip a neighbour run on metal2 over the heads. Each dummy is a full segment with both heads tied to VDD, which LVS drops as a shorted device. Each body is drawn so that Magic's extracted length (the drawn body plus 0.16 um) is the schematic's 20.7 um. LVS merges series resistors and does not compare their bodies, so own rows hold both extracted strings at tt within the band 9.901 to 10.101 kOhm, the replica within 0.1 % of the sense string at every corner, and the mismatch of Rth against R at 0.4 % on 30 samples. On 200 samples it reads 0.22 % (signoff sim of the iv bench on the extracted cell of commit bfd308e). The first drawing used _1p41 segments and gave 0.53 %, and the wider segments cost 0.13 ns of delay_low_threshold through their body capacitance on SNS (doc/failures.rst, note 34).

The comparator hm_comp is drawn in facing tiers, so that tiers which share a fast net put their tracks side by side, joined across tiers by metal3 trunks. Each input pair is a common-centroid quad with a dummy at each end (IN2 IN1 over IN1 IN2, and the same for the PMOS pair, whose n-well sits on tail_p apart from the VDD well). The fold sources are interdigitated (MPMPMP over PMPMPM) and the cascodes and the bottom mirror sit in pairs with end dummies, each pair's wells and taps symmetric. The enable switches and the bias devices sit at the far end of the cell from the pairs, except XMOD and XMGU, which hold sum_out and stage and sit with the gain stage. The gain stage and the output inverter sit in the tier next to the input quads, because sum_out and stage set the delay at a threshold near VDD, and moving the inverter one or two tiers away cost 0.23 to 0.26 ns of delay_low_threshold (doc/failures.rst, note 33).

The bias cell hm_bias holds its 36 PMOS current units in two rows of 18 with a dummy at each end (pattern CBCACBCDXFECBCACBC, the second row turned through 180 degrees), where A is the reference, B Ib1, C Ib2, D and E the replica currents and F the current of the VCAS offset diode. Each unit is strapped straight to its own cascode, which sits beside it, so each unit has a source node of its own in the schematic too. The lvt follower and diode of the VCAS offset and their sink sit next to the reference amplifier's lvt pair, under one lvt implant. The probe unit of the start-up assist sits beside the array, past the dummy. G and X2 leave on metal4 at opposite ends of each routing channel, because coupling between them slows the channel about three times as much as the same capacitance to ground (doc/failures.rst, note 30). The two MIM capacitors sit beside the buses, away from the array, and the three _0p35 resistors are drawn straight with the schematic's lengths. The NMOS devices, the IN clamp and the limiter share one row nearest the IN port.

The pictures below are drawn from the GDS by layout/picture.py.

![hm_core layout](doc/hm_core.png)
![hm_iv layout](doc/hm_iv.png)
![hm_comp layout](doc/hm_comp.png)
![hm_bias layout](doc/hm_bias.png)

## 7. Repository

The files are laid out as follows.

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a cell: hm_core, hm_bias, hm_iv, hm_comp, the estimated routes between them (hm_routes) and the top level hm_channel |
| bench/ | plain ngspice testbenches, their common fixture and the crossing-corner configuration |
| hunmira/ | Python for the tables, the sizes, the margins bench, the netlist reader, the results table, the model, the transistor distortion and the datasheet |
| layout/ | one gdstk script a drawn leaf, their shared layer and rule module sky130.py, and picture.py for the leaf pictures |
| signoff/ | the locked limits, the channel's configuration, one analog configuration and limits file a leaf, and the pending list |
| tests/ | pytest, its own netlist cases under cases/ and the planted fault patches under faults/ |
| doc/ | the datasheet with its plots and leaf pictures (generated by make datasheet), design review record, design failures and crossing corners |
