Design review
=============

The plan of the macro was reviewed before any design work, by working concrete cases through it. The table keeps each fault found, its severity, the fix taken into the design and the run that covers it. Rows named in the last column are judged by ``signoff run`` on ``signoff/mamdera.toml`` (the specification's rows) or on ``signoff/review.toml`` (the project's own rows).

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
     - Input pair in the substrate, a wide tail cascode, a bounded I_K sweep that reports its bound, and the deep n-well diode of the trim switches instantiated.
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
     - OP1 is to be drawn as one cell holding ota and ratio_array, with its own analog configuration, and the cmrr and trim benches are to run on its extracted netlist. Not built yet.
     - listed open in signoff/pending under op1_layout until the cell is drawn

Review of the noise changes
---------------------------

The dynamic range needed two changes to the architecture: part of the summer's gain moved into Rf2 and Rf3, and a band-limiting capacitor across R4f. Their failing cases were worked from the noise, loop, chain and tester_points benches on the present netlists and are listed below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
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

Crossings of the ranges
-----------------------

Beyond the four corners of the specification, the project's own configuration runs three crossings that the specification's ranges allow. ff_hot_low is fast transistors at 1.62 V and 70 C with low passives. ss_passives_low is slow transistors at 1.62 V and 0 C with low passives, and ff_passives_high is fast transistors at 1.98 V and 70 C with high passives. The chain (rows crossing_thd_1500 and crossing_thd_3500), the loops with the electrodes lifted (rows crossing_op2_phase_margin_open and crossing_op3_phase_margin_open) and the crossing bench (row low_common_mode_gain) run at each of them. No block stopped working or missed a row at these crossings. After the noise change the three benches were run again at each crossing with ``signoff sim signoff/review.toml``, and every row held. The worst figures were -84.2 dBc of THD at 3500 pF (chain, ff_hot_low), 64.6 degrees of phase margin (loop_open, OP3, ff_hot_low) and a gain drop of 0.29 dB (crossing, ff_cold).

Changes after the review
------------------------

Two changes to the OTA were made during design and are not part of the reviewed plan. The output sink is biased by a stack of gate-biased long NMOS devices from a replica with a start-up tie, in place of the pseudo-resistor, and it mirrors 16 times ib2. The nulling resistor is about 28 kOhm on the first cut, and about 14 kOhm since the first stage and the compensation capacitor were doubled. Both are described with their causes in the failure log. They have not been given a review of their own. The runs that cover them are the chain, loop, power and startup benches at every corner and the sequencing bench with ibias arriving late.
