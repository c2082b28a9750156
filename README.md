# Hunmira

Hunmira is a current-sense channel for the peak-current-mode controller of a buck converter on SKY130. A sense current of 5 to 100 uA enters IN and is copied by a triode-region current mirror into a 10 kOhm res_high_po resistor from VDD. A two-stage continuous-time comparator raises COMP while the resistor voltage SNS is below the threshold VTH. The mirror holds IN below 200 mV at 100 uA and passes 50 MHz of small-signal bandwidth at every corner.

The mirror devices MM1 and MM2 both work in triode. A diode-connected level shifter Mb1, biased by the constant Ib1, holds IN one gate-source voltage below the mirror gate G. On the output side the shifter Mb2 conducts the output current as a common-gate device, and Ib2 into its source node X2 cancels the offset of the input side. The output side is a scaled replica of the input side at 39 uA, where Mb2 reaches Mb1's current density (MM2 is 8/6 of MM1), so the cancellation holds over process and temperature. The shifters run near weak inversion, which keeps the slope of the transfer within about 3 % over the corners and holds the untrimmed error within 10 % down to 5 uA. A cascode Mc, whose gate VCAS follows a replica of G, keeps the swing of OUT off Mb2. While EN is low a switch in hm_bias holds IN near VSS, and a diode-connected limiter holds IN below 1.2 V while the core comes up after EN rises.

```
          VDD ──────────────┬──────────────────────────┐
                            │                       hm_iv
 IREF ──► hm_bias ── IB1 ───┼──┐                   10 kOhm res_high_po
   EN ──►    │    ── IB2 ───┼──┼──┐                    │
             │    ── VCAS ──┼──┼──┼──┐                 ├── SNS ──► hm_comp (−)
             └─── NBIAS ────┼──┼──┼──┼─────────┐       │          VTH ──► (+) ──► COMP
                            │  ▼  ▼  ▼         │       │
   IN ──────────┬──────────►  hm_core  ────────┼─ OUT ─┘          EN, NBIAS ──►
                └─ clamp and limiter in hm_bias
```

## 1. Results

The table below gives the worst figure of each locked row over the five corners (tt, ss, ss_cold, ff, ff_hot). Every channel bench simulates hm_core as Magic extracted it from the drawn layout (capacitance only), with hm_bias, hm_iv and hm_comp as schematics that carry estimated wire loads. signoff's own table marks these figures "schematic", although the hm_core netlist of the run is the extracted one, so the Netlist column below is taken from the run's netlists folder. The model rows are figures of the model bench (section 5), which takes every parameter from block runs of the same cells at each corner.

<!-- results, written by python3 -m hunmira.results -->
| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| input_voltage | at most 200 | 148.5 mV | ss | hm_core extracted, other cells schematic |
| transmission_error | at least -2, at most 2 | -0.9872 % | ff | hm_core extracted, other cells schematic |
| transmission_error_sigma | at most 2.5 | 1.857 % | tt, sigma of 30 samples | hm_core extracted, other cells schematic |
| output_resistance | at least 200 | 3684 kOhm | ss | hm_core extracted, other cells schematic |
| bandwidth | at least 50 | 83.25 MHz | ss | hm_core extracted, other cells schematic |
| delay | at most 15 | 7.016 ns | ss | hm_core extracted, other cells schematic |
| power | at most 0.75 | 0.5845 mW | tt | hm_core extracted, other cells schematic |
| model_bandwidth | at most 15 | 0.5402 % | ss | model, from block runs (hm_core extracted, other cells schematic) |
| trip_point | at least -3, at most 3 | 0.7958 % | tt | hm_core extracted, other cells schematic |
| function | at least 2, at most 2 | 2 | tt | hm_core extracted, other cells schematic |
| peaking | at most 1.0 | 0 dB | tt | hm_core extracted, other cells schematic |
| enable_settling | at most 1000 | 217.4 ns | ss | hm_core extracted, other cells schematic |
| bandwidth_stretch | at least 100 | 102.2 MHz | tt | hm_core extracted, other cells schematic |
| distortion | at most 0.5 | 0.5342 % | ff | model, from block runs (hm_core extracted, other cells schematic) |

From the sign-off run (signoff run signoff/hunmira.toml) of commit 386e143 in a clean clone by .ci/run, 2026-12-25.
<!-- end of results -->

The drawn core has a configuration of its own, signoff/hm_core.toml, which ended SIGNOFF PASS in the same CI run (commit 386e143): zero DRC errors in KLayout's deck and Magic's full rules, an LVS match of 27 devices, and the core_bandwidth row met with 88.5 MHz at ss (108.4 MHz at tt), with hm_core extracted between schematic hm_bias and hm_iv. The cell is 33.86 by 18.17 um, and Magic extracts 75.8 fF of wiring (hm_core.wiring_fF), with no coupling from OUT to G or IN.

The own rows of signoff/hunmira.toml were all met in that run except comparator_offset_sigma, which is listed as pending. The distortion stretch row, which gates nothing, is missed at ss, ss_cold and ff with 0.519, 0.532 and 0.534 %. make distortion gives 0.513, 0.526 and 0.532 % on the transistors at those corners, so the miss is the circuit's and not the model's. It is listed in signoff/pending. Mismatch figures at tt are listed below. The 30-sample figures come from the same CI run, the others from the runs named.

| Figure | Value | Run |
|---|---|---|
| Transmission error sigma at 50 uA | 1.86 % | 30 samples, CI |
| Transmission error sigma at 50 uA | 2.11 % | 200 samples, make mismatch |
| Comparator offset sigma at VTH = 1.0 V | 8.55 mV (row: at most 5 mV) | 30 samples, CI |
| Trip point sigma of the whole channel at 50 uA | 2.53 % of 50 uA | 30 samples, scratch run of the main bench |

The 200-sample sigma is above the design target of 2.0 % and within the specification's 2.5 %. doc/failures.rst records why the core was not resized, and the three comparator sizings that missed 5 mV. The crossing corners that the specification's ranges allow are recorded in doc/crossings.rst. Every row held there except the comparator current, which the specification states at typical and which reached 61.6 uA with fast transistors, high passives and 125 C. The closest figure to a limit is 14.5 ns against a 10 uA threshold with slow transistors and low passives.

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

The threshold range covers sense currents of 5 to 100 uA at every corner. At 100 uA a signoff sim run of the dc bench at the five corners gives errors from -3.0 % (ff_hot) to +0.6 % (ss_cold), so the core stays in compliance at 1.62 V with the resistor at its high corner. At 5 uA, where no row runs, the error spreads from -26 % (ss_cold) to +53 % (ff_hot), because Mb2 enters weak inversion.

## 3. Running it

On a machine with the kit under PDK_ROOT, ngspice 45, Magic, netgen, KLayout and signoff installed, the first command runs the main job, the whole channel at tt, and the second runs the tests and the whole sign-off. Both install the Python packages into a virtual environment under build/venv first, so they also work where the system's python3 refuses pip installs, and both draw and extract the core.

```
make bench B=main C=tt
make test
```

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench at every corner, with a 30-sample mismatch run where a row asks for one, runs DRC, LVS and extraction on the drawn core, plants the faults listed in each configuration, and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending, which CI prints.

The targets are listed below.

| Target | Action |
|---|---|
| make tables | nfet_01v8 and pfet_01v8 gm/ID, ft and delay tables into build/tables |
| make size | device sizes from the tables, written into the cells |
| make layout | draws hm_core into build/layout/hm_core.gds, then extracts it and matches it against the schematic |
| make bench B=dc C=ss | one bench at one corner through signoff sim |
| make test | pytest, then `signoff run` on signoff/hm_core.toml and signoff/hunmira.toml |
| make mismatch | 200 mismatch samples of the dc bench at tt, outside CI |
| make crossings | the shortest bench of each block at the crossing corners of bench/crossings.toml, outside CI |
| make model C=ff | the model bench at one corner through signoff sim, its parameter table under build/model/ff |
| make distortion C=tt | transistor THD of the 40 uA plus 35 uA, 1 MHz sine at one corner, for comparison with the model's, outside CI |
| make datasheet | doc/datasheet.rst and its plots from the sign-off run in build/signoff/hunmira, which it makes first when none is there |

## 5. Model

The model in hunmira/model.py runs as the model bench and describes the channel's errors, bandwidth, delay and noise from block runs at one corner. The blocks are the same cells as in every other bench, with hm_core extracted. The parameters and their runs are listed below.

| Parameter | Block run |
|---|---|
| Static transfer curve | DC sweep of the source from 5 to 100 uA in 0.25 uA steps into hm_iv, kept as the sampled curve and summarised by a quadratic fit with its worst residual. The region of MM1 and MM2 is read at every point |
| Output resistance | 1 kHz AC with OUT held at 0.5, 1.0 and 1.6 V at 50 uA |
| gm, gds and gmbs of MM1, MM2, Mb1, Mb2 and Mc | operating points at eleven source currents from 5 to 100 uA, each device found by its terminals in either diffusion order |
| Capacitance matrix of IN, G, X2, Y2, VCAS, OUT and SNS | admittance at 1 MHz with every one of those nodes held at its operating point, at the same eleven currents |
| Comparator delay against overdrive | hm_comp alone, steps of 5 to 400 mV about VTH = VDD - 0.5 V |
| Output current noise | .noise at 50 uA, read through a 1 Ohm current-controlled source on the probe |

A nodal solve of these values, with the source's 100 kOhm and 0.5 pF added once, gives the poles, zeros and -3 dB bandwidth. The same command runs an AC analysis of the whole channel on transistors and prints both bandwidths and their difference, which the model_bandwidth row holds to 15 %. Nothing in the model is taken from that AC response. The channel's delay is predicted from the network at 50 uA, the transfer curve and the comparator table, and printed beside a run of the delay bench's own deck. Distortion comes from the sampled curve and a lag that follows the current, set by the group delay of the network at each of the eleven currents. At 1 MHz that lag, not the curve, gives most of the distortion (doc/failures.rst, note 17). make distortion gives 0.462 % at tt and 0.464 % at ff_hot on the transistors, against 0.467 % and 0.464 % from the model (scratch runs of the model bench). The noise figures are .noise estimates. The kit's res_high_po makes no thermal noise in ngspice, so the 10 kOhm stage's 4kT/R is added by hand. All errors are untrimmed.

A route load written in picofarads in the bias generator is planted as the model's fault. It puts 10 pF on G, and the own row model_bandwidth_predicted, which holds the model's bandwidth to 50 MHz, must catch it. The fault runs of the CI sign-off run (commit 386e143) give the figures below, in MHz and %, beside those of the same run without the fault. The model still follows the transistors with the fault in place.

| Corner | Model | Transistors | bw_error_pct | Model, fault | Transistors, fault | bw_error_pct, fault |
|---|---|---|---|---|---|---|
| tt | 101.7 | 102.2 | 0.42 | 8.124 | 8.088 | 0.449 |
| ss | 82.8 | 83.25 | 0.54 | 6.587 | 6.562 | 0.369 |
| ss_cold | 108.4 | 108.9 | 0.488 | 9.591 | 9.546 | 0.477 |
| ff | 120.1 | 120.6 | 0.373 | 9.783 | 9.732 | 0.522 |
| ff_hot | 90 | 90.3 | 0.328 | 6.722 | 6.696 | 0.39 |

## 6. Layout

The drawn core is written by layout/hm_core.py from the unit sizes and instance names of ip/hm_core.spice, so `make size` reaches it with no hand edit. The four matched devices sit in two common-centroid rows under one G strap, each with a dummy at both ends, and the cascode Mc is drawn beside them on shared diffusion. A p-tap ring on VSS encloses the cell. OUT leaves on the far side of Mc, with the VSS column between it and the G and IN straps, because OUT moves against G with a gain of about 15.

![hm_core layout](doc/hm_core.png)

The picture is drawn from the GDS by layout/hm_core_png.py.

## 7. Repository

The files are laid out as follows.

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a cell: hm_core, hm_bias, hm_iv, hm_comp, the estimated routes between them (hm_routes) and the top level hm_channel |
| bench/ | plain ngspice testbenches, their common fixture and the crossing-corner configuration |
| hunmira/ | Python for the tables, the sizes, the margins bench, the netlist reader, the results table, the model, the transistor distortion and the datasheet |
| layout/ | the gdstk script of hm_core and the script of its picture |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | pytest, its own netlist cases under cases/ and the planted fault patches under faults/ |
| doc/ | the datasheet with its plots (generated by make datasheet), design review record, design failures, crossing corners and the layout picture |
