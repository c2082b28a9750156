# Hunmira

Hunmira is a current-sense channel for the peak-current-mode controller of a buck converter on SKY130. A sense current of 5 to 100 uA enters IN and is copied by a triode-region current mirror into a 10 kOhm res_high_po resistor from VDD. A two-stage continuous-time comparator raises COMP while the resistor voltage SNS is below the threshold VTH. The mirror holds IN below 200 mV at 100 uA and passes 50 MHz of small-signal bandwidth at every corner.

The mirror devices MM1 and MM2 both work in triode. A diode-connected level shifter Mb1, biased by the constant Ib1, holds IN one gate-source voltage below the mirror gate G. On the output side the shifter Mb2 conducts the output current as a common-gate device, and Ib2 into its source node X2 cancels the offset of the input side. The output side is a scaled replica of the input side at 50 uA (Mb2 runs near Mb1's current density, MM2 is 7/4 of MM1), so the cancellation holds over process and temperature. A cascode Mc, whose gate VCAS follows a replica of G, keeps the swing of OUT off Mb2.

```
          VDD ──────────────┬──────────────────────────┐
                            │                       hm_iv
 IREF ──► hm_bias ── IB1 ───┼──┐                   10 kOhm res_high_po
   EN ──►    │    ── IB2 ───┼──┼──┐                    │
             │    ── VCAS ──┼──┼──┼──┐                 ├── SNS ──► hm_comp (−)
             └─── NBIAS ────┼──┼──┼──┼─────────┐       │          VTH ──► (+) ──► COMP
                            │  ▼  ▼  ▼         │       │
   IN ─────────────────────►  hm_core  ────────┼─ OUT ─┘          EN, NBIAS ──►
```

## 1. Results

The table below gives the worst figure of each row over the five corners (tt, ss, ss_cold, ff, ff_hot). Every figure comes from ngspice on the schematic netlists. The core has not been drawn yet, so rows stated on the extracted core are shown on the schematic, and the model rows are not built.

<!-- results, written by python3 -m hunmira.results -->
| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| input_voltage | at most 200 | 148.5 mV | ss | schematic |
| transmission_error | at least -2, at most 2 | -0.9851 % | ff | schematic |
| transmission_error_sigma | at most 2.5 | 1.887 % | tt, sigma of 30 samples | schematic |
| output_resistance | at least 200 | 1.556e+06 kOhm | ss | schematic |
| bandwidth | at least 50 | 82.79 MHz | ss | schematic |
| delay | at most 15 | 6.167 ns | ss | schematic |
| power | at most 0.75 | 0.5804 mW | tt | schematic |
| model_bandwidth | at most 15 | not run | | |
| trip_point | at least -3, at most 3 | 0.9654 % | tt | schematic |
| function | at least 2, at most 2 | 2 | tt | schematic |
| peaking | at most 1.0 | 0 dB | tt | schematic |
| enable_settling | at most 1000 | 149.5 ns | ss | schematic |
| bandwidth_stretch | at least 100 | 102.5 MHz | tt | schematic |
| distortion | at most 0.5 | not run | | |

From the sign-off run (signoff run signoff/hunmira.toml) of commit 11a462f on the schematic netlists, 2026-12-25.
<!-- end of results -->

## 2. Pins

The channel's pins are listed below. The cell hm_channel brings OUT and SNS out separately, so that a testbench can read Iout through a 0 V probe between them. In a product they are joined.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| EN | input | static enable, active high. Low: IREF shunted, G, NBIAS and VCAS at VSS, PMOS gates at VDD, COMP low. IN is not held while disabled |
| IREF | input | 10 uA bias reference flowing into the pin |
| IN | input | sense current of 5 to 100 uA flowing into the pin |
| VTH | input | comparator threshold, VDD-referenced, working from 0.40 V to VDD - 0.03 V. VDD - 0.5 V is 50 uA at the nominal 10 kOhm |
| COMP | output | high while SNS is below VTH, that is while Iin exceeds the threshold current |
| OUT | output | core output current, into SNS |
| SNS | output | resistor node, VDD - R x Iout |

The threshold range covers sense currents of 5 to 100 uA at every corner. At 100 uA the dc bench gives errors from -3.0 % (ff_hot) to +0.6 % (ss_cold) in scratch runs on the schematic, so the core stays in compliance at 1.62 V with the resistor at its high corner.

## 3. Running it

On a fresh machine with the kit under PDK_ROOT, ngspice 45 and signoff installed, the first command installs the Python packages and the second runs the main job, the whole channel at tt:

```
python3 -m pip install numpy scipy matplotlib pytest gdstk
make bench B=main C=tt
```

The tests and the whole sign-off run are started by one command:

```
make test
```

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench at every corner, with a 30-sample mismatch run where the specification asks for one, and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending, which CI prints.

The targets are listed below.

| Target | Action |
|---|---|
| make tables | nfet_01v8 and pfet_01v8 gm/ID, ft and delay tables into build/tables |
| make size | device sizes from the tables, written into the cells |
| make bench B=dc C=ss | one bench at one corner through signoff sim |
| make test | pytest, then the whole `signoff run` |
| make layout, make model, make datasheet | not built yet, listed in signoff/pending |

## 5. Repository

The files are laid out as follows.

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a cell: hm_core, hm_bias, hm_iv, hm_comp and the top level hm_channel |
| bench/ | plain ngspice testbenches and their common fixture |
| hunmira/ | Python for the tables, the sizes and the results table |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest, cases/ and the planted fault patches under faults/ |
| doc/ | design review record and design failures |
