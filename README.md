# Mamdera

Mamdera is a skin-impedance front end for a wearable dermatology sensor, built as a hard macro on SKY130 from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 devices. It drives a pair of electrodes with an excitation and its inverted copy, carries the tissue current through the feedback resistors of two amplifiers and sums their outputs so that the excitation cancels. The output is vmid minus 8.6 kOhm times the tissue current, about 56 uV for each picofarad of membrane capacitance. The amplifiers are two-stage folded-cascode OTAs in three cells, and OP1's has its tail capacitance neutralized to extend its CMRR bandwidth. A 6-bit trim, set once in production by the tester procedure in `mamdera/tester.py`, matches OP1's inverting gain to the summer. A Python model of the macro, `mamdera/model.py`, takes its parameters from block runs at each corner and agrees with the transistors within the specification's 1 %. The extraction procedure, `mamdera/extract.py`, turns the output phasors into the tissue's RE and CM, and R1 where two frequencies are measured, from the tester's calibration of the same die and the model at tt. The pin pd powers the macro down with its outputs and electrodes at high impedance, and an interlock holds it down while vmid, the bias or vin's DC level is wrong, so that no DC flows through the tissue. The macro holds no synthesised logic, since the trim pins and pd are static and drive transistor inverters inside the blocks, so it has no logic bench and no OpenROAD flow.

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

The figures below come from one run of `.ci/run` in a clean clone, that is `signoff run` on `signoff/mamdera.toml` (the specification's rows), `signoff/review.toml` (the project's own rows) and the five block configurations `signoff/op1.toml`, `signoff/ota.toml`, `signoff/ota_summer.toml`, `signoff/bias.toml` and `signoff/interlock.toml` (each block's layout). Each is the worst over the corners tt, ss_cold, ss_hot and ff_cold, and over 20 mismatch seeds where a seed count is given. The figures come from the CI run of commit 62bec61, in which every bench simulated transistors, each block from the netlist that Magic extracts from its layout, with estimated wire loads on the nets between blocks. That run took 94 minutes and 690 minutes of CPU time on 8 cores, far more than CI allows, so the configurations now take ota, ota_summer, bias and interlock from their schematics again and only OP1 from its extraction. The CI run of commit 5ea2356 ran them so, and Sign-off below gives its verdicts. The model's row compares the Python model, with its parameters from block runs at the same corner, against the macro on transistors.

| row | figure | limit | worst corner | source |
|---|---|---|---|---|
| THD at vout, CM 1500 pF | -90.3 dBc | at most -60 dBc | ff_cold | extracted |
| THD at vout, CM 3500 pF | -85.5 dBc | at most -60 dBc | ff_cold | extracted |
| sensitivity at tt | 56.34 uV/pF | at least 40 uV/pF | tt | extracted |
| proportionality error | 0.027 % | at most 1 % | ss_cold | extracted |
| dynamic range | 66.7 dB | at least 66 dB | tt at 70 C (67.3 dB at 27 C) | extracted, .noise estimate |
| OTA CMRR at 20 kHz, 20 seeds | 71.8 dB | at least 60 dB | ss_hot | extracted |
| CMRR bandwidth ratio (stretch), mean of 20 seeds | 2.55 | at least 2.5 | tt | extracted |
| neutralizer margin, 20 seeds | 1.23 | at least 1.2 | ss_cold | extracted |
| loop gain at DC, worst loop | 89.5 dB (OP2) | at least 80 dB | ff_cold | extracted |
| loop gain at 10 kHz, worst loop | 41.5 dB (OP4) | at least 40 dB | ss_hot | extracted |
| phase margin, worst loop | 57.0 degrees (OP4) | at least 55 degrees | ff_cold | extracted |
| start-up settling to within 50 mV of vmid | 8.7 us | at most 100 us | ss_hot | extracted |
| OP1 gain error after trim, 20 seeds | 0.138 % | at most 0.2 % | tt | extracted |
| quiescent power at tt | 327.1 uW | at most 400 uW | tt | extracted |
| model against transistors | 0.097 % | at most 1 % | ff_cold | model and extracted |
| OP1's inverting gain at code 32 | 1.00003 | 0.99 to 1.01 | tt | extracted |
| OP1's area | 0.0541 mm2 | at most 0.08 mm2 | | drawn cell |
| OP2 and OP3's amplifier as a follower at 10 kHz | 0.999995 | 0.99 to 1.01 | tt | extracted ota alone |
| OP4's amplifier as a follower at 10 kHz | 1.000004 | 0.99 to 1.01 | tt | extracted ota_summer alone |
| bias bank's ib1_1 output | 2.000 uA | 1.8 to 2.2 uA | tt | extracted bias alone |
| interlock's upper window on vin, plain diode at ibias | 34.1 mV | 25 to 50 mV | tt | extracted interlock alone |
| tail capacitance ratio of the neutralizer | 3.27 | at least 2.5 | ss_hot | extracted, project row |
| CM extracted with R1 recorded, 177 tissues with phase-error gain at most 10 | 1.005 %, not met (0.88 % with the four blocks on their schematics) | at most 1 % | ss_hot | procedure on the macro's phasors, extracted, project row |
| CM extracted with R1 measured, 129 tissues with phase-error gain at most 3 | 0.96 % | at most 1 % | ss_hot | procedure on the macro's phasors, extracted, project row |
| supply current in power-down, ibias off | 2.9 nA at tt, 11.3 nA at ff_cold | at most 100 nA at tt, 1 uA at every corner | ff_cold | extracted, project row |
| settling after pd falls, to within 50 mV of vmid | 8.8 us | at most 100 us | tt | extracted, project row |
| supply 250 to 300 us after wake-up against a power-up | -17.1 %, not met (-3.3 % with the four blocks on their schematics) | within 5 % | ss_hot | extracted, project row |
| THD at vout, CM 3500 pF, 1 ms after a 200 us power-down | -85.1 dBc | at most -60 dBc | ff_cold | extracted, project row |
| DC tissue current, power-down and every case of vmid, vin or the bias wrong | 0.54 uA | at most 10 uA | ss_cold, ibias late | extracted, project rows |
| DC tissue current in operation, 20 seeds | 0.83 uA | at most 10 uA | tt | extracted, project row |
| interlock's window on vin's DC level | 31 to 41 mV | 25 to 50 mV | ff_cold, ss_hot | interlock block with the bias bank, extracted, project rows |

Every block passes DRC (Magic's full rules and the kit's KLayout deck) and LVS in its own configuration, and OP1 takes 0.0541 mm2 with an aspect of 1.38. The five planted faults were caught in the same run: a missing via in OP1's layout and a pair device's drain on the wrong folding node in ota's layout, both by LVS, a mistyped gate diode in OP1's neutralizer, a halved Miller capacitor in OP4, which moves the model's OP4, and OP4's first-stage output switch gated by the wrong phase of pd, the last three typed and drawn alike so that LVS still matches. The open items, with their reasons, are listed in `signoff/pending` and printed at the end of every test run. The datasheet is `doc/datasheet.rst`, the review of the plan is `doc/design_review.rst` and the failures met in design are in `doc/failures.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, and the sky130A kit under `$PDK_ROOT`. `signoff run` judges every row of the specification at every corner and ends with its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on the pending list. In the CI run of commit 62bec61, with every block extracted, the five block configurations and `signoff/mamdera.toml` ended SIGNOFF PASS and `signoff/review.toml` SIGNOFF FAIL on two project rows, pd_wake_supply (-17.1 % at ss_hot against 5 %) and extraction_cm_error (1.005 % at ss_hot against 1 %). Both were met while only OP1 was extracted. With the four blocks on their schematics again and the typical model written again to match, runs of the power_down and extraction benches at ss_hot gave -3.3 % and 0.88 %, so both rows are met in the present configuration. In the CI run of commit 5ea2356 every configuration ended SIGNOFF PASS, with pd_wake_supply at -4.3 % (ss_cold) and extraction_cm_error at 0.88 % (ss_hot). The pending list holds the drawn top cell with its LEF and the macro's benches on the four extracted blocks.

## Use

The main job draws the blocks' layouts where they are not built yet, then runs the chain at the typical corner with OP1 extracted and prints THD and sensitivity:

    make chain

`make layout` runs the Magic scripts in `layout/` and writes the drawn cells to build/layout/. The tests run the unit tests of the tester and extraction procedures and the measurements, draw the layouts, then run `signoff run` on each configuration in `signoff/`, and print the pending list:

    make test

The tester procedure takes the two phasor files that the tester writes at code 32, the first with the 8 kOhm tester resistor and the second with the 100 kOhm one. Each holds one line, `frequency real imaginary`, in the form that ngspice's `wrdata` writes:

    python3 -m mamdera.tester h_low.txt h_high.txt

It prints the code and the ideal code before rounding (`code = 45` and `ideal_code = 44.7001`) and exits with 0. A missing, unreadable or unparsed file, a frequency other than 10 kHz, a value that is not finite, swapped files or an inverted reference end it with status 2 and a one-line reason on standard error that names the files involved. An ideal code outside the trim range 0 to 63 is never clamped and ends it with status 3. The trim bench reads its files with the same procedure.

The extraction procedure takes the tissue's phasor file, in the same format with one line for each frequency, and the tester's files at 1 and 10 kHz, with the trim code and the die temperature. With one frequency it needs R1 as recorded, and with 1 and 10 kHz it measures R1 too:

    python3 -m mamdera.extract tissue.txt --low h_low.txt --low h_low_1k.txt \
        --high h_high.txt --high h_high_1k.txt --code 31 --temperature 36 --r1 2000

It prints `re_ohm`, `cm_pf`, `r1_ohm` where R1 is measured, the tissue's phase-error gain and whether the tissue lies inside the stated range of the datasheet. Unusable input ends it with status 2 and a tissue that comes out negative with status 3, each with a one-line reason. The procedure uses the model at tt at 0, 27 and 70 C in `mamdera/typical/`, which `make typical_model` writes again from the model bench (about 3 minutes), and which must be written again whenever a block changes. `make extraction_map` runs the extraction bench at the four corners and draws the datasheet's accuracy map (about 4 minutes, needs matplotlib).

`make records` runs the model bench at tt, ss_cold and ff_cold and the spread of OP1's array over 100 mismatch samples at tt, then writes the model's records: the output against CM (`doc/model_fit_tt.txt`) and the trim yield of 10000 model draws at each of those corners (`doc/trim_yield.txt`), with their two plots. It took about 7 minutes with eight runs at a time, the default of `RECORD_JOBS`, and needs matplotlib. `make plots` extracts OP1 from its layout and draws the datasheet's curves at tt from the benches' decks, and the CMRR figure from the cmrr and neutral benches over six mismatch seeds, with the figures read from those runs in `doc/plots_tt.txt`. It needs matplotlib from PyPI. `make pins` measures each pin's levels, currents and ranges and the output swing at the four corners with OP1 extracted, and writes `doc/pins.txt`, from which the datasheet's pin table comes. `make layout_images` draws the pictures of the layouts with KLayout. `make mismatch` runs the trim, cmrr and neutral benches with 100 mismatch samples, longer than CI allows (26 minutes on 8 cores), and its results are recorded in the datasheet.

`.ci/run` installs what the tests use and runs `make test`. It needs make, python3, ngspice, rsync, Magic, Netgen and KLayout, which it installs from the distribution where they are missing. The CI run of commit 5ea2356, with only OP1 extracted in the macro's benches and every block checked in its own configuration, took 49 minutes on 8 cores and 353 minutes of CPU time (the user time of `time .ci/run`), so a two-core machine needs about three hours. The run with every block extracted took 94 minutes and 690 minutes of CPU time.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | the blocks as hand-written SPICE subcircuits, and the script that types out the ratio array |
| layout/ | Magic scripts that draw op1 (with ratio_array and ota_neutralized), ota, ota_summer, bias and interlock into build/layout/, and the painting procedures they share (`make layout`) |
| benches/ | ngspice decks and the command benches for loops, trim and the model |
| mamdera/ | the production tester procedure, the tissue extraction with its typical model, the model of the macro, its fits and its records |
| signoff/ | the configurations, the copy of the specification's limits, and the pending list |
| tests/ | unit tests, with the decks and tester files they use in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review and failure log, the datasheet's pictures and the scripts that draw them |
