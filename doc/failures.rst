Design failures
===============

Each entry gives a failure met while designing the macro, its cause and the fix. Figures come from schematic runs of ``signoff sim`` at the corner named, with mismatch off unless a seed count is given.

Output sink bias settled in seconds
-----------------------------------

The first OTA biased its NMOS sink through a back-to-back PMOS pseudo-resistor from the sink mirror, as the plan drew it. The pseudo-resistor is teraohms near zero bias, so the sink gate had not reached its operating point when the chain bench measured. At ss_cold the chain gave THD of -45.3 dBc at 1500 pF and -42.8 dBc at 3500 pF.

Four changes did not close it. A single gate-biased NMOS fed 120 to 250 pA did not settle within the run. A capacitor from the sink gate to vdd gave a start-up kick that decayed too early. A capacitor from the first-stage output left the bias stack off and the sink 57 mV low (-56 dBc at x). A replica with a start-up tie and a sink of five times ib2 settled, but OP2's DC loop gain fell to 74.5 dB at ff_cold, and sinks of 10, 15 and 20 times ib2 gave 79.6, 82.3 and 84.1 dB at 248, 301 and 354 uW.

The fix is a stack of three gate-biased long NMOS devices fed 50 to 60 nA by a replica, a start-up tie that holds the sink gate at the replica voltage for the first microseconds after power-up and then opens, and a sink of 16 times ib2. The chain now gives -94.9 and -89.6 dBc at ss_cold, and power is 303.8 uW at tt (``signoff run signoff/mamdera.toml``).

Phase margin with the electrodes lifted
---------------------------------------

With a 3.7 kOhm nulling resistor, the OP2 and OP3 followers of the lifted-electrode case had 46 and 45 degrees at tt and 41.8 and 39.8 degrees at ff_cold. The zero sat too far above the crossover to cancel the output pole of the follower. The nulling resistor is now a 30 um long high-resistance poly strip of about 28 kOhm, and the loop_open bench gives 86.1 and 86.4 degrees at ff_cold, the worst corner.

Well diode model shorted the p-well
-----------------------------------

The kit's combined p-well to deep n-well diode model carries a series resistance given per area, which for a diode of 360 um2 came out as about 4e11 S. The p-well of the trim switches sat at 0.1 to 0.15 V instead of vmid, and the power-sequencing transient stalled at ff_cold. The kit's diode model without the series resistor is used through a small wrapper subcircuit in ip/well_diode.spice. Magic extracts the junction only as a capacitance, so the p-well is a port of the array and of OP1, and ip/mamdera.spice places the junction on it.

R4 ratio mismatch above its budget
----------------------------------

R4a and R4b first used 125 short units each. The contact heads made up 19 % of each unit and their mismatch dominated, so the ratio sigma came to 0.061 % against the 0.04 % that the gain-trim budget allows. Each resistor is now 10 long units of 5.73 um by 87 um, and the ratio sigma is 0.040 %.

Dynamic range below the specification
-------------------------------------

The noise bench gives a dynamic range of 57.1 dB at 27 C and 56.6 dB at 70 C (tt, schematic) against the specification's 66 dB. The output noise is dominated by the flicker noise of the OTA input pair and the first-stage current sources, which sit in weak inversion at small area. The OTA's input noise as built is 1164, 436, 170 and 80 nV/rtHz at 100 Hz, 1 kHz, 10 kHz and 100 kHz.

Three attempts were recorded on a single OTA at tt.

==========================================  =================================  ===============
change                                      input noise at 100 Hz to 100 kHz   phase margin
==========================================  =================================  ===============
pair W 40 L 2, loads W 4 L 8                609, 220, 91, 56 nV/rtHz           44 degrees
pair W 60 L 3, loads W 4 L 8                532, 188, 80, 53 nV/rtHz           39 degrees
pair W 40 L 2, loads W 2 L 2                943, 351, 139, 70 nV/rtHz          56 degrees
pair W 40 L 2, loads W 4 L 4                691, 253, 103, 60 nV/rtHz          52 degrees
==========================================  =================================  ===============

Every change that lowers the flicker noise enough adds input and load capacitance that costs phase margin below the 55 degrees that every loop needs. The row stayed open with its best figure of 57.1 dB until the changes in the datasheet's design notes.

CMRR bench drive
----------------

The first CMRR bench drove each input with 0.5 V, in antiphase for the differential run and in phase for the common-mode run, and divided the two outputs with a factor of 0.5. An earlier note here said that both runs had been changed to a unit source, which the bench never did. That bench is replaced. The cmrr bench now solves the amplifier's own differential and common-mode gains at its pins from a common-mode and a differential run of OP1 in its loop.

Neutralizer does not reach its latch
------------------------------------

The neutral bench sweeps I_K up to its bound of 20 times the chosen value and finds no latch at any corner. The neutralizer cancels about 3 fF of the roughly 136 fF on the tail node, because the sinks under the tail cascode sat at about 94 mV, near triode, and absorbed the returned current, and the bench's probe with the gates held read the wrong sign. The CMRR bandwidth ratio is about 1.07 against the stretch goal of 2.5. CMRR itself is limited by mismatch in the first-stage mirror. A trial with longer mirror devices (W 4 L 8) gave a worst seed of 74.9 dB, and it has not been merged into the OTA. The neutralizer was redesigned, as the next entries describe.

Crossing bench clipped
----------------------

The first crossing bench returned the OTA's resistive load to vmid. The AC-coupled sink cannot carry a DC load current, so the output clipped. The load is now returned to the common-mode node of the bench.

Neutralizer return against the corners
--------------------------------------

OP1's new neutralizer returns K = 4 gm4/gm6 times the Cgd3 current into the tail sink's drain. The latch ratio must stay above 1.2 at every corner and seed while the tail capacitance ratio stays above 2.5, which holds only while I_K over its latch value lies between 0.6 and 0.83. Four trials were run with the tail capacitance bench at 1 MHz on the schematic (ib1 of 2 uA, pair W 20 L 2 a side).

=========================================================  ===============================================
trial                                                      result
=========================================================  ===============================================
cascode W 32, gate diode W 0.42 L 4, auxiliary W 8 L 2     latch at 0.59 to 0.79 uA over the corners, a
                                                           spread of 1.34 that leaves no room for mismatch
auxiliary and references W 0.84 L 8, return of eight       the references sat at 0.12 V near triode and the
                                                           capacitance hardly fell
gate diode W 2 L 4 in weak inversion                       the tail sinks fell to 0.04 V and absorbed the
                                                           return
cascode W 64, gate diode W 0.84 L 5, auxiliary W 8 L 2     latch at 0.72 to 0.79 uA, a spread of 1.10
=========================================================  ===============================================

The gate diode in moderate inversion made K follow the process, because gm6 there depends on the specific current while gm4 in weak inversion does not. With the cascode four times wider the diode runs at six times its current density in near weak inversion, so K follows the ratio of the two currents. The gate diode is now W 0.84 L 5.4.

Neutralizer measured above its internal poles
---------------------------------------------

With the references and the return mirror enlarged for matching (W 8 L 4 and W 4 L 4), the tail capacitance at 1 MHz fell 40 % less than before. The return lagged by about 40 degrees at 1 MHz, from the gate node, the return mirror's node and the coupling. The coupling became 2 MOhm of poly and 2 pF, a corner near 40 kHz, and the tail capacitance is taken at 500 kHz, where the lags add to about 14 degrees.

CMRR at the amplifier's pins
----------------------------

The cmrr bench reads OP1's amplifier at its own pins inside the cell. Rf1 joins s1, one of the pins, to the output, so the output impedance of the open amplifier times the current through Rf1 appears in the solved common-mode gain. At tt this sets a flat common-mode gain near -24 dB above 5 kHz, and the CMRR corner follows the amplifier's dominant pole near 5 kHz with I_K on and off alike. The CMRR at 20 kHz is 69.8 dB at tt (schematic, no mismatch), and the stretch row cmrr_bandwidth reads 1.0. The tail path's own bandwidth ratio is the tail capacitance ratio of the neutral bench. That bench is replaced by the Norton solve of the next entries.

Overload of the output stage
----------------------------

With vmid 50 us after vdd and vin already at 0.9 V, the sink gates were left high and the supply drew 450 uA, against 137 uA after a normal start, 300 us after vmid arrived (sequencing bench, tt). Three fixes were tried.

A replica of the output PMOS lifted the start-up tie's gate above six times the quiescent current. The tie's gate discharges into ib2, so the lifting current raised the mirror and with it the sink, which held the overload (230 uA at the end). The same detection on a separate hold capacitor discharged to vss dropped the hold within a microsecond, and OP4 stayed overloaded (454 uA). The fix is a replica of the sink at 1/38 of its width against a copy of the PMOS reference, which lifts a separate hold node that discharges through two diodes in series and closes a second tie of the sink gate to its mirror. On the three-case sequencing deck the supply came out 4.6 to 12.9 % above the case with ibias late over the four corners. The vmid_late bench now compares the late case with a normal start in its own deck, and the row vmid_late_supply holds the difference.

Folding sources at the edge of saturation after the first stage was doubled
---------------------------------------------------------------------------

Doubling the first-stage current with the PMOS cascodes still one W 4 L 1 device left the folding sources with 0.215 V across them and the mirror drains at 0.15 V, because the cascodes' gate-source voltage rose while the reference diodes still carried 1 uA. The DC loop gain fell to 62.7 dB (OP1) and 63.8 dB (OP4), and OP2 had 78.2 dB at ff_cold (loop benches). The cascodes are now repeated units at the first cut's current density, and the NMOS cascode gate comes from two long diode units in series, which lifts the mirror drains to about 0.26 V. The DC loop gains are now 86.0 dB or more at every corner.

Summer reference diodes in strong inversion
-------------------------------------------

OP4 first took the doubled OTA with 2 uA of ib1. Its cascode gate diodes are narrow and long and do not scale with current, so the NMOS cascode gate rose to 1.18 V and the PMOS cascode gate fell to 0.29 V. The PMOS cascodes turned off and the folding node fell to 0.72 V (operating point at tt). Fed 1 uA like OP2 and OP3, OP4 had a loop gain of only 41.0 dB at 10 kHz at tt and 29 % of the output noise. OP4 now has its own cell, ota_summer, in which the first stage is twice that of ota at the same 1 uA of ib1, and every reference diode keeps its current density.

Summer oscillated with the capacitor across R4f
-----------------------------------------------

With the 53 pF capacitor across R4f, OP4's feedback factor rises from 0.26 at 10 kHz to about 0.9 above 1 MHz. The nulling resistor's gain shelf, gm1 (Rz - 1/gm2), then lay above 0 dB, and OP4's loop gain crossed 0 dB last near 30 MHz at -205 degrees. The power bench read 458.7 uW at tt because OP4 oscillated. The loop bench took the first 0 dB crossing, so a corner that lifted the shelf only slightly would have been passed. It now takes the phase margin at the last crossing, prints the gain margin, and fails when a crossing is missing. The compensation of ota_summer was then chosen from these runs of loop_op4.

==============================  ==================  ==================  ==================
Cc units, Rz (W 0.35)           tt                  ff_cold             ss_hot
==============================  ==================  ==================  ==================
2, L 6 (about 6.3 kOhm)         58.0 deg, 6.2 dB    49.8 deg, 6.7 dB    65.2 deg, 5.9 dB
2, L 4 (about 4.5 kOhm)         53.0 deg, 8.3 dB    43.7 deg, 7.7 dB    61.0 deg, 8.6 dB
3, L 6                          79.8 deg, 7.0 dB    71.8 deg, 8.1 dB    86.4 deg, 6.5 dB
3, L 4                          72.8 deg, 10.2 dB   64.2 deg, 10.7 dB   79.7 deg, 9.9 dB
3, L 5 (about 5.4 kOhm)         77.3 deg, 8.5 dB    68.5 deg, 9.4 dB    84.3 deg, 8.1 dB
==============================  ==================  ==================  ==================

Each entry is the phase margin and the gain margin. Two capacitor units give 45.4 dB of loop gain at 10 kHz at ss_hot and three give 41.9 dB. Three units with L 5 are in the cell. With the W 4 L 8 mirrors added afterwards, OP4 has 60.2 degrees and 12.7 dB at ff_cold, its worst corner.

Loop bench runs sharing one folder
----------------------------------

Three ``signoff sim`` runs of loop_op4 at different corners, started at once, printed only the ss_hot figures. Runs of one bench share its run folder under build/signoff, so the corners of one bench are run one after another, and only different benches run at the same time.

Neutralizer on the extracted OP1
--------------------------------

On the extracted cell the neutral bench first gave a tail capacitance ratio of 1.74 and a return factor of 2.8 at tt, against 3.0 and 5.3 on the schematic. Removing the extracted wiring capacitance net by net traced it to the ibk line, which runs beside the switch p-well (16.7 fF) and the ib1 line (21 fF). The p-well follows vmid through its tie, and the bench moves vmid with the probe to bootstrap the pair's gates, so the DC sink of the return moved with the probe. vmid is a quiet reference in use, so the bench now holds the p-well at AC ground, and the ratio is 3.67 at tt. With the gate diode at L 5 the worst of 20 seeds then had a latch ratio of 1.199 at ss_cold, and the diode is now L 4.5 (1.32 at ss_cold, extracted).

Sequencing deck that stalled
----------------------------

The sequencing deck with three macros (vmid first, ibias late and vmid late) ran for more than 20 minutes at ss_hot in one CI run, while each case alone took 12 s. The cases share one time step, and the slowest one sets it for all. The vmid-late case is now the deck benches/vmid_late.sp, with a normal start as its reference, and the sequencing deck keeps its first two cases.

Tester procedure off by two codes at the slow corner
----------------------------------------------------

The first model runs found the tester procedure two codes away from the null at ss_cold. The procedure divided the feed-through by a fixed weight, R4f/R4b with the summer's pole at its design value of 14 degrees. The electrode capacitance adds a feed-through in quadrature of about 0.36 %, which stays out of the real part only when the weight has the pole's own phase, and at ss_cold R4f and C4f are both high and the pole turns by 17 degrees. The model gave an ideal code of 29.03 where OP1's gain equals R4b/R4a at 30.99, a gain error after trim of 0.05 % with perfect matching. The weight now takes its phase from the measured transimpedance, which carries the same pole. The model then gives 31.25, and the trim bench's worst gain error after trim over 20 seeds at tt, ss_cold and ff_cold fell from 0.132 % to 0.094 % (``signoff sim signoff/mamdera.toml trim``, OP1 extracted).

Model fits of the amplifiers
----------------------------

The first fit took each amplifier's dominant pole from its -3 dB point and its second pole from the phase at unity gain. OP2's gain has a slow doublet near 100 Hz, so the -3 dB point gave a gain at 10 kHz 15 % low. OP1's nulling zero leaves its phase at unity gain above -90 degrees, so no second pole could be fitted. The dominant pole now gives the measured gain at 10 kHz, on the -20 dB per decade slope, and the second pole is where the phase falls 45 degrees beyond the dominant pole, searched while the gain stays above 0.1 and does not rise. OP1 has none in that band, and the model takes it as one pole.

Overload tie tripped by the signal
----------------------------------

The pin characterisation (``make pins``) found THD of -18.8 dBc at vout with 150 mV peak excitation at ff_cold and 200 mV at tt, where 100 mV gave -87 and -90 dBc. At CM 3500 pF the tissue current and R4a's current reach about 68 uA at 150 mV, and OP2's and OP3's sinks carry that on top of their 16 uA. Their overload ties, set to trip at about five times the quiescent current, closed and held the sink gates at their mirror for 100 us, so the sinks could not follow the signal. The tie in ``ota`` now compares the replica with four copies of the PMOS reference in place of two, which trips at about ten times the quiescent current. The same runs then give -86.7 dBc at 150 mV and -87.8 dBc at 200 mV at ff_cold and -84.8 dBc at 200 mV at tt, and the vmid-late overload is still caught (vmid_late bench, every corner: settling 24.1 us, tissue current 96.5 uA, supply within 0.9 % of a normal start). OP1 and OP4 carry small load currents and keep the tie at five times.

CMRR corner set by the mirror and the return's phase
----------------------------------------------------

The cmrr bench now solves the Norton form of OP1's amplifier from its output current, and its first run gave a mean bandwidth ratio of 2.19 over 20 seeds at tt (0.57 to 4.65, OP1 extracted), against the stretch goal of 2.5. Two paths held it down.

In the seeds above about 92 dB the corner lay between 16 and 400 kHz with I_K on and off alike. The NMOS mirror's pole turns the tail's common-mode current into output current, and with nominal devices that path gave 124 dB with a corner near 10 kHz. A trial with the mirror at W 1 L 1 lowered it by 20 dB across the band (schematic, tt).

In the other seeds the corner with I_K on lay near 1 MHz, where the neutralizer had lost its phase. With I_K on the tail capacitance was 52 fF at 170 kHz, 73 fF at 0.7 MHz and 128 fF at 1.4 MHz, against 180 fF with I_K off (neutral bench's probe swept in frequency, tt, extracted). The gate node g3 had its pole near 3 MHz and the return mirror's node pk near 2.4 MHz.

Three changes were recorded on the schematic, each with the cmrr bench over 20 seeds at tt.

=====================================================================  ==========  ===========================================
change                                                                 mean ratio  side effect
=====================================================================  ==========  ===========================================
none                                                                   2.15
I_K and the gate diode's current four times larger                     1.70        the return's 8 uA of DC pushed its sinks toward triode, and the tail current rose 8 % with I_K on
return mirror of gain two, I_K of 1 uA                                 2.14        the auxiliary device left weak inversion, and K fell from 5.0 to 4.1
NMOS mirror and return mirror at W 2 L 2                               2.64        dynamic range 66.31 dB at 70 C, against 66
=====================================================================  ==========  ===========================================

The design takes the third change with the NMOS mirror at W 2.5 L 2.5, which gave 2.83 on the schematic and a dynamic range of 66.72 dB at 70 C (noise bench, tt, extracted). On the extracted OP1 the mean ratio is 2.97 at tt and 2.90 to 3.07 at the other corners, and the worst CMRR at 20 kHz over the four corners is 74.7 dB (cmrr bench, 20 seeds). The return mirror's smaller units spread the latch more, and the worst latch ratio of 20 seeds fell from 1.32 to 1.27 (ss_cold, neutral bench, extracted).


Extraction off at the process corners
-------------------------------------

The first cut of the extraction procedure carried the typical model to the die with an offset and a scale at each frequency, taken from the tester's two points, and nothing more. On the extraction bench (OP1 extracted) the worst CM error with R1 recorded, over the tissues with R1 at most RE and CM of at least 0.5 nF, was 0.03 % at tt but 2.07 % at ss_cold and 7.60 % at ss_hot, and over the whole sweep 45 % at ss_cold. The same procedure applied to model parameters from the model bench at ss_cold, ss_hot and ff_cold, with the die's parameters set back to the typical ones one group at a time, showed the cause. With the passives typical the worst error over the same tissues at ss_hot fell from 8.9 to 2.5 %, and with OP2's or OP4's amplifier typical only to 7.7 and 8.6 %. The die's feedback resistors set the finite-gain term c through Zf/A, its MIM capacitors set the amplifiers' gain-bandwidth and the summer's pole, and the pole's move with temperature depends on both. An offset and a scale hold none of these.

The procedure now scales the typical model's poly resistors and MIM capacitors, and each amplifier's dominant pole inversely with the capacitors, by two factors fitted to the magnitude of the tester's transimpedance at 1 and 10 kHz. The bench then gave 0.31, 1.65 and 0.94 % at ss_cold, ss_hot and ff_cold over the same tissues. The remaining error grows with the phase-error gain of the design review's finding RP3, so the stated range is that gain at most 10 with R1 recorded, where the worst is 0.82 % at ss_hot.

Sink gates slow after wake-up
-----------------------------

The first power-down kicked each amplifier's start-up tie at wake-up by returning its capacitor XCT to run in place of vdd. The supply current 250 to 300 us after pd fell was 23 % below that of a normal start (power_down bench at tt, schematic, OP1 from its schematic), because the sink gates sat about 0.1 V under their mirrors and crept up through the bias stack. The tie's diode XMT2 drains the kick into ib2 while ib2 is still held off, so the tie's gate ends near 0.74 V and the tie is almost open. Holding the tie's gate at vdd in power-down drew 11 uA through XMT2, and a slow inverter for run left the figure at -21.6 %. The fix returns the overload hold capacitor XCR to run, so run's edge lifts rearm and the overload tie holds each sink gate on its mirror for its usual 100 us. The same bench then gave -2.0 % and settling within 8.3 us.

Tall pair devices and capacitor spacing in the plain amplifiers' layouts
------------------------------------------------------------------------

The first cut of layout/ota.tcl drew the input pair of W 20 L 4 units as single fingers 20 um tall on one tap strip below them, like the shorter rows of ota_neutralized. Magic's full rules in ``signoff run signoff/ota.toml`` then reported LU.2 (n-diffusion more than 15 um from a p-tap) on the top of every pair device. The pair's row in ota and ota_summer now has a second tap strip above its gate contacts, which keeps every point within about 11 um of a tap.

The same cut put the sink, start-up and hold capacitors 0.3 um apart and two miller capacitors 0.6 um apart, by the metal3 spacing of the wires, and the same run failed its DRC on both. A MIM's bottom plate needs 1.2 um to another bottom plate or to unrelated metal3 (capm.2b, capm.2b_a), a capacitor's dielectric needs 1.34 um to unrelated metal3 (capm.11), and metal3 wider than 3 um needs 0.4 um (m3.3cd). The capacitors now stand 1.34 um or more apart, measured from one's dielectric to the other's bottom plate, and the nulling resistors' via stack stands 1.4 um from the miller capacitors' bottom plates. A via3 placed over a miller capacitor's own via3 column gave via3.1_b and via3.2 in KLayout in ``signoff run signoff/ota_summer.toml``; the track now ends in the bottom plate's metal3 instead.

Bias bank's output units on private drain nodes
-----------------------------------------------

The first layout of the bias bank joined each PMOS mirror unit to the cascode below it by a short second-metal link and nothing more. LVS found 46 PMOS devices in the layout against 24 in the schematic after merging, because the schematic ties the drains of all units of one output to one node, and a chain of unit and cascode per column is a different network with the same currents. The links of each output now meet on a third-metal track between the two tiers, and LVS matches (``signoff run signoff/bias.toml --only lvs``).

Gate capacitor rows against the MIM and latch-up rules
------------------------------------------------------

The interlock's filter capacitor, PMOS gate units of W 20 L 20 with MIM units over them, first stood over its channel like a logic row at a pitch of 22.2 um. Magic and KLayout reported four rules (``signoff run signoff/interlock.toml --only drc``). The channel's tracks were 0.8 um from the bottom plates and 1.0 um from the MIM, against 1.2 and 1.34 um (capm.2b_a, capm.11). The bottom plate reaches 1.66 um right of its MIM for its via column, which left 0.74 um to the next unit's MIM. The generator draws an n-well 0.47 um round each device, which stood below the drawn well and left notches between units (nwell.2a). A tap above a 20 um tall device leaves its lower half more than 15 um from a tap (LU.3). The rows now stand 0.8 um higher over their channels with a second tap strip below each row, the units are at a pitch of 23 um, and the drawn well reaches 0.2 um below the row's channel edge.

Vias below their least size in OP1's array
------------------------------------------

The first cut of the compacted OP1 passed DRC, but LVS found port u without the amplifier's output, the divider and Rf1, and vmid and the trim inputs without their devices (``signoff run signoff/op1.toml --only lvs``). The via stacks of the array were drawn with cut areas of 0.3 um, under the 0.32 um that a third-metal via needs in Magic, which then writes no cut at all, so no rule saw them. The shared procedure that draws the stacks now grows every cut area to the least size of its via, and op1 passes LVS.

R4b/R4a drawn with unequal links
--------------------------------

In the first compacted long row, links between neighbours were first metal and the others third metal bars with two via arrays each. R4b has five links over three slots and R4a four, so Magic's rc extraction gave R4b/R4a 55 ppm above its drawn ratio (a run of Magic's extresist on op1 at tt, made while drawing it and not part of CI). Every link is now a bar with one via array at each end, and the bars between neighbours are drawn narrower in the ratio of the lengths between their vias, so every link carries the same resistance. The same extraction then gave -2.4 ppm in repeated runs.

False operating point under KLU
-------------------------------

With every block extracted the benches took about a quarter longer, and ngspice's KLU solver, tried on the long benches, was about a third faster than its default sparse solver with the same figures on a trim run at tt. In the CI run that followed, one of the 60 trim runs (tt, sample 5) found an operating point at 1.98 V and 70 C in which the interlock's filter node sat 74 mV below vin, the window tripped and every block was powered down, so the bench read a gain error of 45.8 %. The same deck under the default solver found the filter node at vin, the blocks running and a gain within 0.04 % of the others. The solver is therefore left at ngspice's default in every bench.
