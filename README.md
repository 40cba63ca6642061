# Mamdera

Mamdera is a skin-impedance front end for a wearable dermatology sensor, built as a hard macro on SKY130 from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 devices. It drives a pair of electrodes with an excitation and its inverted copy, carries the tissue current through the feedback resistors of two amplifiers and sums their outputs so that the excitation cancels. The output is vmid minus 8.6 kOhm times the tissue current, about 56 uV for each picofarad of membrane capacitance. The amplifiers are two-stage folded-cascode OTAs in three cells, and OP1's has its tail capacitance neutralized to extend its CMRR bandwidth. A 6-bit trim, set once in production by the tester procedure in `mamdera/tester.py`, matches OP1's inverting gain to the summer.

```
 vin ─┬────────────────────► OP2 (+)     OP2 (-) ─ ela ── electrode A
      │                        x ◄── Rf2 5.73k || Cf2 10p ── ela     │
      │  ┌─ ratio_array ──────┐                          R1 + (RE || CM)
      └─►│ Rin1 Rf1 trim R4a  │ OP1  u = -vin                        │
 trim ──►│ R4b                ├─► u ──► OP3 (+)  OP3 (-) ─ elb ── electrode B
 vmid ──►└─────────┬──────────┘          y ◄── Rf3 5.73k || Cf3 10p ── elb
                   └─ s4 ─► OP4 (-), R4f 75k || C4f 53p ─► vout
 ibias ─► bias ─► ib1, ib2 for each OTA, ibk for OP1
```

## Results

Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_cold (and over 20 mismatch seeds where a seed count is given), simulated on the schematic with estimated wire loads. Figures marked first cut come from `signoff run signoff/mamdera.toml` on the circuit before the noise change and have not been rerun since. The others come from `signoff sim` runs of single benches on the present circuit, at the corners named in the datasheet. No block is drawn yet, so no figure comes from an extracted layout, and the model has not been built.

| row | figure | limit | worst corner | source |
|---|---|---|---|---|
| THD at vout, CM 1500 pF | -94.4 dBc | at most -60 dBc | tt (ss_cold and ff_cold not rerun) | schematic |
| THD at vout, CM 3500 pF | -89.1 dBc | at most -60 dBc | tt (ss_cold and ff_cold not rerun) | schematic |
| sensitivity at tt | 56.35 uV/pF | at least 40 uV/pF | tt | schematic |
| proportionality error | 0.035 % | at most 1 % | ss_hot (ss_cold and ff_cold not rerun) | schematic |
| dynamic range | 67.6 dB | at least 66 dB | tt at 70 C | schematic, .noise estimate |
| OTA CMRR at 20 kHz, 20 seeds | 66.7 dB | at least 60 dB | ss_hot | schematic, extraction required |
| CMRR bandwidth ratio (stretch) | 1.06, unmet, first cut | at least 2.5 | ss_cold | schematic |
| neutralizer margin, 20 seeds | 20 (sweep bound, no latch), first cut | at least 1.2 | every corner | schematic |
| loop gain at DC, worst loop | 86.0 dB (OP1) | at least 80 dB | ff_cold | schematic |
| loop gain at 10 kHz, worst loop | 41.9 dB (OP4) | at least 40 dB | ss_hot | schematic |
| phase margin, worst loop | 60.2 degrees (OP4) | at least 55 degrees | ff_cold | schematic |
| start-up settling | 1.3 us, first cut | at most 100 us | tt | schematic |
| OP1 gain error after trim, 20 seeds | 0.153 %, first cut | at most 0.2 % | ss_cold | schematic, extraction required |
| quiescent power at tt | 333.5 uW | at most 400 uW | tt | schematic |
| model against transistors | not built | at most 1 % | | |

The open items, with their reasons, are listed in `signoff/pending` and printed at the end of every test run. The datasheet is `doc/datasheet.rst`, the review of the plan is `doc/design_review.rst` and the failures met in design are in `doc/failures.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, and the sky130A kit under `$PDK_ROOT`. `signoff run` judges every row of the specification at every corner and ends with its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on the pending list, which is the state of this release.

## Use

The main job runs the chain at the typical corner and prints THD and sensitivity:

    make chain

The tests run the unit tests of the tester procedure and the measurements, then `signoff run` on each configuration in `signoff/`, then print the pending list:

    make test

`make plots` draws the datasheet's curves at tt and needs matplotlib from PyPI. `make mismatch` runs the trim, cmrr and neutral benches with 100 mismatch samples, longer than CI allows, and its results are recorded in the datasheet.

`.ci/run` installs what the tests use and runs `make test`. It needs make, python3, ngspice and rsync, which it installs from the distribution where they are missing.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | the blocks as hand-written SPICE subcircuits, and the script that types out the ratio array |
| layout/ | Magic scripts that draw the cells into build/layout/ (`make layout`) |
| benches/ | ngspice decks and the command benches for loops and trim |
| mamdera/ | the production tester procedure |
| signoff/ | the configurations, the copy of the specification's limits, and the pending list |
| tests/ | unit tests, with the decks they use in tests/cases/ |
| doc/ | datasheet, design review and failure log, and the picture of the ratio array's layout with its script |
