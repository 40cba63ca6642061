Design review
=============

The plan of the macro was reviewed before any design work, by working concrete cases through it (DR rows). The first cut was then reviewed against its netlists, benches and runs (FC rows), and the plan updated from it was reviewed again (PR rows). The macro with OP1 drawn and extracted, its model and its datasheet were reviewed against a CI run, the netlists and two runs made for that review (RV rows), and the plan for power-down, tissue extraction and the whole macro was reviewed by hand arithmetic against the circuits as built (RP rows). These last two are the sections "Review of the drawn OP1, the model and the datasheet" and "Review of the plan for power-down, tissue extraction and the whole macro" of the Design review of the architecture. The table keeps each fault found, its severity, the fix taken into the design and the run that covers it. Rows named in the last column are judged by ``signoff run`` on ``signoff/mamdera.toml`` (the specification's rows) or on ``signoff/review.toml`` (the project's own rows).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The trim ladder feeds a copy of u into the summing node, so the code can only lower OP1's gain. With Rf1 equal to Rin1, every seed whose gain is below one clamps at code 0, and the worst of 20 seeds reads about 0.24 %.
     - blocks op1_gain_error
     - Rf1 is 126 units against 125 for Rin1, so code 0 gives +0.8 %, code 32 about unity and code 63 -0.8 %.
     - trim bench, rows op1_gain_error and trim_range
   * - DR2
     - The tester nulls the excitation feed-through at vout, which sets OP1's gain to R4b/R4a rather than to one. With R4a and R4b matched only to 0.1 %, 20 seeds rarely all pass.
     - blocks op1_gain_error
     - R4a and R4b sit in OP1's common-centroid array as 10 long units each, ratio sigma 0.040 %.
     - trim bench on the whole macro with mismatch in all four resistors
   * - DR3
     - A 2 kOhm tester resistor draws 100 uA and clips OP2, OP3 and OP4, which an AC bench does not show, and its tolerance reaches the code with a gain of 1.7.
     - blocks op1_gain_error in production
     - Tester resistors of 8 kOhm and 100 kOhm, 0.05 % four-wire.
     - tests/test_tester.py perturbs each resistor by its tolerance in both orders; rows tester_8k_x_swing, tester_8k_y_swing, tester_8k_vout_swing and tester_100k_vout_swing (transient at tt)
   * - DR4
     - With a class-A output stage, HD2 at vout reaches -62 dBc at tt and -53 dBc at ss_hot.
     - blocks thd_3500
     - Push-pull output stage with the NMOS sink driven through a MIM capacitor.
     - chain bench, rows thd_1500 and thd_3500 at every corner
   * - DR5
     - At ss_hot the high-resistance poly is 16 % high, so vout passes its swing budget at 3500 pF.
     - degrades THD margin
     - Transimpedance of 8.6 kOhm (Rf2 and Rf3 of 4.3 kOhm), sensitivity about 58 uV/pF.
     - chain bench at ss_cold and ss_hot
   * - DR6
     - The 10 pF electrode capacitance on the tissue puts a pole near 3.2 MHz in the OP2 and OP3 loops, leaving a few degrees of margin, and about 6 degrees with the electrodes lifted.
     - blocks the op2 and op3 phase margins
     - Cf2 and Cf3 of 10 pF across Rf2 and Rf3, and a unity-gain stable OTA.
     - loop_op2, loop_op3 and loop_open benches; rows dry_op2_phase_margin and dry_op3_phase_margin with R1 of 20 kOhm
   * - DR7
     - OP1 crosses near 4.5 MHz at a feedback factor of 0.5, and OP4 needs twice the bandwidth for 40 dB at 10 kHz at a feedback factor of 0.2.
     - blocks op1_phase_margin and op4_loop_gain_10k
     - Nulling resistor in the Miller path, first-stage current set for each instance, with OP4's doubled.
     - loop_op1 to loop_op4 at every corner
   * - DR8
     - A p-well tied to the input pair's common source puts 50 to 75 fF of junction on the tail node, so the neutralizer has nothing to cancel and its latch is never found.
     - blocks neutralizer_margin
     - Input pair in the substrate and the deep n-well diode of the trim switches instantiated. The wide tail cascode and the bounded sweep of the first fix are withdrawn (FC1). The sweep must now find the latch, and the cascode's width is chosen with the return factor (PR3).
     - neutral bench (neutralizer_margin, 20 seeds) and cmrr bench (cmrr_bandwidth)
   * - DR9
     - The start-up bench ran with the excitation on, so nothing settled to vmid. When vmid arrives before vdd, the switch p-well forward-biases its deep n-well and draws milliamperes.
     - blocks startup and power sequencing
     - Excitation held at vmid during start-up, and the p-well tied to vmid through 100 kOhm.
     - startup row at every corner; sequencing bench, rows vmid_before_vdd_current, vmid_before_vdd_settling and ibias_late_settling
   * - DR10
     - With the pair in the substrate, the body effect leaves about 20 mV of headroom for the input common mode of 0.80 V at ss, 0 C and 1.62 V.
     - degrades margin at ss_cold
     - Tail stack of at most 0.16 V and the pair in weak inversion. vmid stays at 0.9 V.
     - chain bench at ss_cold; crossing bench, row low_common_mode_gain at every corner of both configurations
   * - DR11
     - The specification judges CMRR and the trimmed gain of OP1 on its extracted layout, but the plan draws only ota and ratio_array, leaves OP1 a netlist and judges every row on schematics. Series wiring of 40 Ohm in R4b alone would move the trimmed error from 0.15 % to 0.23 % and the schematic would not show it.
     - blocks cmrr_20k and op1_gain_error as the specification states them
     - OP1 is drawn as one cell holding its amplifier and the ratio array, with its own analog configuration, and the cmrr, neutral and trim benches run on its extracted netlist (FC7).
     - ``signoff/op1.toml`` (DRC, LVS and the row op1_gain); cmrr_20k and op1_gain_error on the extracted cell
   * - DR12
     - Moving the summer's gain into Rf2 and Rf3 raises x and y with it. All of it (Rf2 of 8.6 kOhm) takes x past the 0.40 V swing budget at ss_hot and 3500 pF. Rf2 of 5.73 kOhm with 10 pF across it also moves the zero from 3.7 to 2.8 MHz, below the electrode pole, and the tester's null then weighs u by 1.5 rather than 2.
     - degrades THD margin and swing; a wrong weight moves the trim code
     - Summer gain 1.5 with Rf2 and Rf3 of 5.73 kOhm, so the transimpedance stays 8.6 kOhm and OP4's noise gain falls from 5 to 4. x peaks at 337 mV at ss_hot in a copy of the chain deck that also measures x. Cf2 and Cf3 stay 10 pF, since the lifted-electrode loops keep 64.6 degrees at the worst crossing. The tester weighs u by R4f/R4b of 1.5.
     - chain at ss_hot (x's peak is not a printed figure yet); rows tester_8k_x_swing and tester_8k_y_swing; loop_op2, loop_op3, loop_open and loop_dry; tests/test_tester.py
   * - DR13
     - The 53 pF capacitor across R4f raises OP4's feedback factor from 0.26 to about 0.9 above 1 MHz, which lifts the nulling resistor's gain shelf above 0 dB. OP4 with a doubled first stage and 14 kOhm crossed 0 dB last near 30 MHz at -205 degrees and oscillated, and a loop bench that takes the first 0 dB crossing can pass such a loop. The pole also turns the excitation feed-through at the tester by 14 degrees, so a real weight moves the code by about 6 % of its distance from mid.
     - blocks op4_phase_margin; moves the trim code
     - OP4 in its own cell with Rz of about 5.4 kOhm and three capacitor units. The loop bench takes the phase margin at the last 0 dB crossing, prints the gain margin, and fails when a crossing is missing. The tester divides the feed-through by OP4's complex gain from u at 10 kHz.
     - loop_op4 at every corner; tests/test_loop_measure.py (cases with three 0 dB crossings and with a known gain margin); tests/test_tester.py (pole cases)
   * - FC1
     - The first neutralizer returned less than the Cgd3 current (return factor 0.73), because the sinks under the tail cascode sat at 94 mV and absorbed the return. Its bench probed the tail with the gates held, read the wrong sign, found no latch and passed at its sweep bound.
     - blocks the technique, and a binding row could not fail
     - A new neutralizer in OP1's own amplifier cell. The return gain is K = 4 gm4/gm6 with the auxiliary device biased at I_K, the sinks in weak inversion above 0.10 V, and the latch found where the tail capacitance seen by the common mode reaches zero. A sweep without a crossing fails the bench. A 1 pC kick at the chosen I_K must decay.
     - neutral bench, rows neutralizer_margin (20 seeds), tail_capacitance_ratio and tail_kick_decay
   * - FC2
     - The OTA's CMRR corner is set by the single-ended conversion of the first stage, not by the tail, so no tail neutralizer moves the nominal bandwidth ratio far.
     - cmrr_bandwidth (stretch) out of reach as measured
     - The cmrr bench compares I_K on and off in one netlist and one draw through the ibk pin and prints the nominal ratio. The tail path's own ratio is the tail capacitance ratio of the neutral bench.
     - cmrr bench (stretch row cmrr_bandwidth, printed) and the row tail_capacitance_ratio
   * - FC3
     - The output noise of the first cut was 57.1 and 56.6 dB below the signal at 27 and 70 C, mostly flicker noise of the input pairs and NMOS mirrors, and its white part alone exceeded what 66 dB allows.
     - blocks dynamic_range
     - A noise and current budget per OTA, then more first-stage current, long load devices, the summer's gain split and a pole across R4f, as the datasheet's design notes give.
     - noise bench at 27 and 70 C, loop benches at every corner
   * - FC4
     - After an overload that holds the first-stage output low for more than about 10 us, the AC-coupled sink gate came back high and was pulled down at 100 pA, leaving each output stage near 0.25 mA for milliseconds.
     - degrades power and recovery
     - A replica of the sink at 1/38 of its width detects more than about ten times the quiescent current in OP2 and OP3 (five times in OP1 and OP4) and closes a second tie of the sink gate to its mirror, held for about 100 us. A sequencing case with vmid 50 us late checks settling, the DC tissue current and the supply current after recovery.
     - sequencing bench, rows vmid_late_settling, vmid_late_tissue_current and vmid_late_supply
   * - FC5
     - The start-up rows saw only the outputs reach vmid. The neutralizer's gate sat behind a teraohm pseudo-resistor that neither settled in the start-up time nor held at 70 C.
     - hides wrong bias states
     - The auxiliary gate is fed from the ibk reference through 2 MOhm of poly with 2 pF of coupling, which settles within about 25 us at every temperature. The start-up bench prints the supply current at its end.
     - startup bench, row startup_supply; kick bench starts from a supply ramp
   * - FC6
     - The cmrr and neutral benches scaled I_K with a behavioural source between the bias bank and the OTA.
     - an ideal element between blocks
     - The chosen I_K is the bank's own unit, read in a copy of the reference, and the sweep and the off state reach the amplifier through its ibk pin from a bench current.
     - cmrr and neutral benches
   * - FC7
     - OP1 stayed a netlist of its amplifier and the array, so its wiring was never drawn, checked or extracted, and 40 Ohm more in R4b than in R4a would pass unseen.
     - blocks cmrr_20k and op1_gain_error as specified
     - OP1 is drawn by layout/op1.tcl with the wiring of R4a and R4b matched, checked by its analog configuration, and simulated from its extraction in every bench.
     - ``signoff/op1.toml``; cmrr, neutral and trim benches on the extracted cell
   * - PR1
     - CMRR taken as 2 vcm over the output error with the array's far ends driven reads the array's poly-to-body capacitance, about 50 dB with an ideal amplifier.
     - would fail cmrr_20k whatever the amplifier
     - The cmrr bench solves u = Ad (vmid - s1) + Acm (vmid + s1)/2 from a common-mode and a differential run, with s1 read inside the cell.
     - cmrr bench, row cmrr_20k
   * - PR2
     - A return DC-coupled as a copy of the gate diode gives no reference amplifier and no sweep that crosses the latch.
     - neutralizer_margin and the bandwidth row unmeasurable
     - The auxiliary device is AC-coupled to the cascode gate and biased at I_K from the ibk diode, and the DC sink of the return is four units of that diode, so I_K at zero removes both and leaves the tail current unchanged.
     - neutral bench (return_factor, tail capacitance with I_K at zero), cmrr bench
   * - PR3
     - A narrow tail cascode is wrong once the return factor is above about 3.6, because each micron then lowers the neutralized capacitance.
     - blocks the tail capacitance row
     - The cascode is sixteen W 4 L 0.5 units with a return factor of about 5.5, chosen together. Its low current density also sets the sinks' headroom.
     - row tail_capacitance_ratio, power
   * - PR4
     - At ss, 0 C and a common mode of 0.80 V the tail stack of OP2 and OP3 has no room for a saturated return.
     - latch or distortion risk in OP2 and OP3
     - Only OP1, whose inputs sit at vmid, gets I_K. OP2, OP3 and OP4 carry no neutralizer, so vmid stays at 0.9 V.
     - neutral bench on OP1; chain at ss_cold
   * - PR5
     - The white noise of the amplifiers had to fall by about half, which more pair current alone could not pay for under 400 uW.
     - blocks dynamic_range or power
     - The budget per OTA and the levers taken are in the datasheet's design notes.
     - noise bench at 27 and 70 C, power, chain at ss_hot
   * - PR6
     - A large input pair raises the tail capacitance through its source-to-bulk capacitance and lowers the CMRR corner.
     - threatens cmrr_20k over seeds
     - OP1's pair is W 20 L 2 a side, whose source-to-bulk capacitance the neutralizer can cancel. The other amplifiers take the noise budget.
     - cmrr bench at every corner and 20 seeds on the extracted OP1
   * - RV1
     - The cmrr bench solved u = Ad vd + Acm vc from two runs of OP1 in its loop. The differential run loads the amplifier's output through Rf1 and the common-mode run does not, so the solve read the output impedance times the current through Rf1 as a flat common-mode gain near -24 dB above 5 kHz. The solved CMRR fell with the dominant pole with I_K on and off alike, its figure at 20 kHz was that residual, and the bandwidth ratio of 0.99 measured nothing.
     - cmrr_20k measured wrongly and pessimistically, and the technique unshown
     - The cmrr bench breaks the amplifier's output off u inside the extracted OP1, as the loop bench does, reads its output current through a zero-volt source and solves its Norton form i_out = Gd vd + Gc vc - Yo v_out from three runs: common mode, differential and a current into u. CMRR is Gd/Gc in magnitude, with I_K on and off in one netlist and one draw. PR1's two-run solve is withdrawn.
     - cmrr bench (benches/cmrr.py) on the extracted OP1, rows cmrr_20k and cmrr_bandwidth; tests/test_cmrr_solve.py on a linear deck of known gains
   * - RV2
     - With nominal devices the amplifier's common-mode path is the residual asymmetry of its mirror, about 124 dB with a corner near 10 kHz that I_K does not move, and a very well matched seed behaves the same. Mismatch sets the CMRR of a typical part, and there the tail pole sets the corner. A bandwidth ratio taken at nominal devices, or demanded of every seed, cannot show the technique.
     - cmrr_bandwidth unreachable by construction
     - The stretch row is judged as the mean of 20 mismatch seeds at tt, with its limit of 2.5 unchanged. In OP1 the NMOS mirror's pole had carried the tail's common-mode current into the output and set the corner of every well matched seed near 10 kHz, and the neutralizer's return had lost its phase near 1 MHz. The mirror is now W 2.5 L 2.5 and the return mirror W 2 L 2, so the tail pole sets the corner in most seeds and the return holds its phase there. The attempts are in the design failures.
     - cmrr bench at 20 seeds at tt, stretch row cmrr_bandwidth, met in the CI run that the README's table gives
   * - RV3
     - The datasheet's CMRR curve came from the bench of RV1 and drew I_K on and off as one line, which tells a reader that the neutralizer does nothing.
     - misleads the user
     - The figure is drawn from the corrected bench: CMRR against frequency with I_K on and off for six mismatch seeds, and beside it each seed's tail capacitance ratio from the neutral bench against its bandwidth ratio.
     - ``make plots``, the CMRR figure
   * - RV4
     - OP1 is drawn 2133 by 168 um, an aspect of 12.7. Its array is one row of 275 strips in which every short unit takes a slot as tall as the 87 um long units, so most of the array is empty. No floorplan takes a strip 2 mm long, and its common centroid spans 2 mm of gradient.
     - the macro cannot be placed
     - The array becomes a two-dimensional common-centroid block with the long units in rows of their own and the short units packed, and the whole macro is drawn as one cell with an aspect of at most 2, within the areas of RP4. As built, R4a and R4b take one row of 20 long units between dummies, Rin1 and Rf1 a block of 11 rows of 25 in a ring of dummies, and OP1 is 273.4 by 197.8 um, an aspect of 1.38.
     - row op1_area of ``signoff/op1.toml`` (at most 0.08 mm2) and the size that ``layout/op1.tcl`` prints; the whole macro's aspect, area and LEF come with the drawn top cell, which is still listed in ``signoff/pending``
   * - RV5
     - With vmid 50 us late, the macro drives 90.6 uA of DC through the tissue at ss_cold, with elb clipped at vss while ela holds vin. The project's row judges this against 350 uA, a bound meant for the tissue current at 10 kHz, but a device on skin is held to the patient auxiliary current of IEC 60601-1, 10 uA DC in normal condition. Any moment with vin present and vmid or the bias missing does the same.
     - patient safety
     - A power-down state with the electrodes and outputs at high impedance, entered from a pin and forced while vmid or the bias is missing. The DC tissue current stays at most 10 uA in every sequencing case, in power-down, and in operation over 20 seeds.
     - power_down, tissue_dc, tissue_window and vmid_late benches of ``signoff/review.toml`` at every corner, rows pd_high_impedance, dc_tissue_current_asleep, dc_tissue_current_vmid_absent, dc_tissue_current_vmid_low, dc_tissue_current_vmid_high, dc_tissue_current_vin_offset, dc_tissue_current_bias_late and vmid_late_tissue_current (now at most 10 uA), and dc_tissue_current_operation over 20 mismatch samples at tt
   * - RV6
     - Macro.solve in the model ignored a source name that it did not know, so a misspelt noise source added nothing and no check could see it.
     - a check that cannot fail
     - Macro.solve raises on an unknown source name.
     - tests/test_model.py
   * - RV7
     - The cmrr bench holds the trim switches' p-well at AC ground with a 1 F capacitor. In the macro the p-well sits on its poly tie to vmid and its junction to the deep n-well, so it follows vmid in the common-mode run, and in the drawn cell it couples to the ibk line. Without the capacitor the review's five seeds at tt gave a mean bandwidth ratio of 2.55 against 2.68.
     - minor, the stretch row reads about 5 % high
     - The bench leaves the p-well on its tie and well diode as the macro does, and the compact OP1 keeps the p-well clear of the ibk line or shields it. As built, the capacitor is gone from the bench, and the switches' p-well stands more than 48 um from the ibk line.
     - cmrr bench at 20 seeds at tt, stretch row cmrr_bandwidth, in the CI run that the README's table gives
   * - RP1
     - The DC across the tissue is 2 (vin - vmid). With vin's DC level at 0.9 V and vmid held at 0.6 V by a slow or filtered source, an interlock that compares vmid with half its nominal value lets the macro run. OP1 then asks for u of 0.3 V, below OP3's input range, and 20 to 90 uA flows through R1 and RE. A vin 50 mV off vmid in operation gives 10 uA. The sequencing benches ramp vmid in 10 us and never see this.
     - blocks the DC tissue current row
     - The interlock also holds power-down while vin's DC level stands more than about 40 mV off vmid. If such a window cannot be built at a sensible size, the datasheet's application circuit puts DC-blocking capacitors at the electrodes. As built, a weak-inversion gm-C filter of about 15 pF returned to vmid takes vin's DC level and two comparators trip about 35 mV either side of vmid, so no capacitors are needed.
     - tissue_dc and tissue_window benches, rows dc_tissue_current_vmid_absent, dc_tissue_current_vmid_low, dc_tissue_current_vmid_high, dc_tissue_current_vin_offset and dc_tissue_current_window_time, and the interlock bench's rows at every corner and over 20 mismatch samples at tt
   * - RP2
     - In power-down both devices on the overload detector's output are off, so that node floats and drifts low. The hold node rearm then rises to vdd and the two diodes under it draw about 0.8 uA in each amplifier, about 3.3 uA at tt and 9 uA at ff_cold for four amplifiers against the budget of 100 nA and 1 uA. rearm also starts high at wake-up and holds the sink gate tied for 100 us.
     - blocks the power-down current row
     - Every node that gates a current path gets a defined power-down state, the detector's output and rearm included. The power-down current is measured by a transient long enough for floating nodes to drift, not by an operating point. As built, a pmos switch holds the detector's output at vdd and an nmos switch holds rearm at vss in every amplifier. At wake-up rearm is lifted on purpose, by its hold capacitor returned to run, so that the sink gate is tied to its mirror while it settles (design failures).
     - power_down bench at every corner, 18 to 20 ms after pd rose, rows pd_supply_current, pd_supply_current_corners, pd_wake_settling and pd_wake_supply. A run of that bench at tt with the two switches taken out (schematic, before the interlock was added) drew 3.5 nA 2 ms after pd rose and 280 nA after 10 ms, which sets the bench's 20 ms.
   * - RP3
     - The tissue extraction is exact arithmetic with a large error gain. A transimpedance error e moves CM by e (1 + 2 R1/RE), and Rf2's temperature coefficient moves the transimpedance 2.3 % between a calibration at 27 C and 70 C, which is 3.5 % of CM at the design tissue and 25 % at R1 of 10 kOhm and RE of 2 kOhm. A phase error is multiplied by up to about 480 at R1 of 10 kOhm and CM of 0.1 nF, and the tester's calibration taken at code 32 is off by up to 0.4 % at the trimmed code.
     - the product's figure is wrong where it matters
     - The calibration is scaled to the trimmed code, the feed-through and the electrodes' capacitance are subtracted, the die temperature enters with the model's temperature coefficients, and the model corrects the amplifiers' finite gain. Two excitation frequencies measure R1. The accuracy is published over a stated tissue range, narrowed where 1 % is not met. As built, the model is the typical one at 0, 27 and 70 C, moved to the die by scales of its resistors and capacitors fitted to the tester's transimpedance at 1 and 10 kHz, because an offset and a scale alone left 7.6 % at ss_hot (design failures). The stated range is a phase-error gain of at most 10 with R1 recorded and 3 with R1 measured.
     - extraction bench of ``signoff/review.toml`` over 225 tissues at every corner, rows extraction_cm_error and extraction_cm_error_r1_measured; tests/test_extract.py for the procedure, its refusals and the bench's picks
   * - RP4
     - At the unit sizes of ip/ratio_array.py the parts of OP1 already sum to 0.0606 square millimetres before taps, buses, the tracks of R4a and R4b and the power-down devices, so an OP1 of 0.06 square millimetres cannot be drawn.
     - blocks the area budget
     - OP1 takes at most 0.08 and the whole macro at most 0.25 square millimetres. Narrower Rin1 and Rf1 units, whose mismatch is trimmed out, and MIM capacitors over devices recover area. As built, Rin1 and Rf1 use units of 2.85 by 2.31 um, and OP1 is 0.0541 mm2. The trim still holds over 20 seeds at every corner (trim bench, rows op1_gain_error and trim_range).
     - row op1_area of ``signoff/op1.toml`` and the trim bench in the CI run; the whole macro's area comes with the drawn top cell

Crossings of the ranges
-----------------------

Beyond the four corners of the specification, the project's own configuration runs three crossings that the specification's ranges allow. ff_hot_low is fast transistors at 1.62 V and 70 C with low passives. ss_passives_low is slow transistors at 1.62 V and 0 C with low passives, and ff_passives_high is fast transistors at 1.98 V and 70 C with high passives. The chain (rows crossing_thd_1500 and crossing_thd_3500), the loops with the electrodes lifted (rows crossing_op2_phase_margin_open and crossing_op3_phase_margin_open) and the crossing bench (row low_common_mode_gain) run at each of them. No block stopped working or missed a row at these crossings.

Changes after the review
------------------------

The sink bias stack and the nulling resistor of the first cut were read in the review of the first cut, from which FC4 and FC5 came. Three changes were made after the review of the updated plan and have not been given a review of their own. OP1's amplifier is a cell of its own with the return-gain neutralizer, a doubled first stage and a wide tail cascode. Every OTA carries the overload tie of its sink gate. The noise changes of the datasheet's design notes split the summer's gain and add a pole across R4f. Power-down and the electrode interlock were built after the review of the plan for them and have not been reviewed as built. The interlock block and the return of the overload hold capacitor to the inverted power-down line are the parts that the plan did not draw. The failure log gives the runs behind each, and the rows named above cover them.
