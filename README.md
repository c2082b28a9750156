# Hunmira

Hunmira is a current-sense channel for the peak-current-mode controller of a buck converter on SKY130. A sense current of 5 to 100 uA enters IN and is copied by a triode-region current mirror into a 10 kOhm res_high_po resistor from VDD. A two-stage continuous-time comparator raises COMP while the resistor voltage SNS is below the threshold VTH. The mirror holds IN below 200 mV at 100 uA and passes 50 MHz of small-signal bandwidth at every corner.

The mirror devices MM1 and MM2 both work in triode. A diode-connected level shifter Mb1, biased by the constant Ib1, holds IN one gate-source voltage below the mirror gate G. On the output side the shifter Mb2 conducts the output current as a common-gate device, and Ib2 into its source node X2 cancels the offset of the input side. The output side is a scaled replica of the input side at 50 uA (Mb2 runs near Mb1's current density, MM2 is 7/4 of MM1), so the cancellation holds over process and temperature. A cascode Mc, whose gate VCAS follows a replica of G, keeps the swing of OUT off Mb2. While EN is low a switch in hm_bias holds IN near VSS, and a diode-connected limiter holds IN below 1.2 V while the core comes up after EN rises.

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

The table below gives the worst figure of each locked row over the five corners (tt, ss, ss_cold, ff, ff_hot). Every channel bench simulates hm_core as Magic extracted it from the drawn layout (capacitance only), with hm_bias, hm_iv and hm_comp as schematics that carry estimated wire loads. signoff's own table marks these figures "schematic", although the hm_core netlist of the run is the extracted one, so the Netlist column below is taken from the run's netlists folder. The model rows are not built yet and are listed in signoff/pending.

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
| model_bandwidth | at most 15 | not run | | |
| trip_point | at least -3, at most 3 | 0.7958 % | tt | hm_core extracted, other cells schematic |
| function | at least 2, at most 2 | 2 | tt | hm_core extracted, other cells schematic |
| peaking | at most 1.0 | 0 dB | tt | hm_core extracted, other cells schematic |
| enable_settling | at most 1000 | 217.4 ns | ss | hm_core extracted, other cells schematic |
| bandwidth_stretch | at least 100 | 102.2 MHz | tt | hm_core extracted, other cells schematic |
| distortion | at most 0.5 | not run | | |

From the sign-off run (signoff run signoff/hunmira.toml) of commit dd53dcb in a clean clone by .ci/run, 2026-12-25.
<!-- end of results -->

The drawn core has a configuration of its own, signoff/hm_core.toml, which ended SIGNOFF PASS in the same CI run: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match of 27 devices, and the core_bandwidth row met with 88.5 MHz at ss (108.4 MHz at tt), with hm_core extracted between schematic hm_bias and hm_iv. The cell is 33.86 by 18.17 um, and Magic extracts 75.8 fF of wiring (hm_core.wiring_fF), with no coupling from OUT to G or IN.

The own rows of signoff/hunmira.toml were all met in that run except comparator_offset_sigma, which is listed as pending. Mismatch figures at tt are listed below. The 30-sample figures come from the same CI run, the others from the runs named.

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

On a machine with the kit under PDK_ROOT, ngspice 45, Magic, netgen, KLayout and signoff installed, the first command runs the main job, the whole channel at tt, and the second runs the tests and the whole sign-off. Both install the Python packages first and draw and extract the core.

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
| make model, make datasheet | not built yet, listed in signoff/pending |

## 5. Layout

The drawn core is written by layout/hm_core.py from the unit sizes and instance names of ip/hm_core.spice, so `make size` reaches it with no hand edit. The four matched devices sit in two common-centroid rows under one G strap, each with a dummy at both ends, and the cascode Mc is drawn beside them on shared diffusion. A p-tap ring on VSS encloses the cell. OUT leaves on the far side of Mc, with the VSS column between it and the G and IN straps, because OUT moves against G with a gain of about 15.

![hm_core layout](doc/hm_core.png)

The picture is drawn from the GDS by layout/hm_core_png.py.

## 6. Repository

The files are laid out as follows.

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a cell: hm_core, hm_bias (typed out by hm_bias_gen.py), hm_iv, hm_comp and the top level hm_channel |
| bench/ | plain ngspice testbenches, their common fixture and the crossing-corner configuration |
| hunmira/ | Python for the tables, the sizes, the margins bench, the netlist reader and the results table |
| layout/ | the gdstk script of hm_core and the script of its picture |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | pytest, cases/ and the planted fault patches under faults/ |
| doc/ | design review record, design failures, crossing corners and the layout picture |
