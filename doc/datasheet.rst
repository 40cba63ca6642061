Mamdera datasheet
=================

Mamdera is a skin-impedance front end for a wearable dermatology sensor, a hard macro on SKY130. It applies an excitation v to electrode A and its inverted copy u to electrode B, so the tissue between them sees twice the excitation. The tissue current flows through the 5.73 kOhm feedback networks of OP2 and OP3, and OP4 sums OP2's output x with u at a gain of 1.5. The sum cancels the excitation and leaves an output proportional to the tissue current:

   vout = vmid - 8.6 kOhm x I

A 53 pF capacitor across OP4's 75 kOhm feedback resistor places a pole at 40 kHz, which limits the band of the output noise and lowers the output amplitude at 10 kHz by 0.26 dB.

The four amplifiers are two-stage folded cascodes with an NMOS input pair in weak inversion, Miller compensation with a nulling resistor and a push-pull output stage. They come in three cells. ``ota`` serves OP2 and OP3, ``ota_summer`` serves OP4 with twice the first-stage current and its own compensation, and ``ota_neutralized`` serves OP1. The tail cascode of OP1's amplifier is neutralized by an auxiliary device biased at I_K, which returns part of the cascode's gate-drain current into its source to extend the CMRR bandwidth. A bias block mirrors the 5 uA ibias into the bias currents of each amplifier (ib1, ib2, and ibk for OP1 alone). OP1 inverts the excitation through a common-centroid resistor array that also holds OP4's two input resistors and a 6-bit trim of OP1's gain.

Every figure below names the run that made it. Unless a figure says otherwise it comes from one run of ``.ci/run`` (``signoff run`` on ``signoff/mamdera.toml``, ``signoff/review.toml`` and ``signoff/op1.toml``), in which OP1 is simulated from the netlist that Magic extracts from its layout and the bias bank and OP2 to OP4 from their schematics with estimated wire loads between blocks. The curves drawn by ``make plots`` come from the same benches' decks at tt with OP1 extracted, and the figures read from those runs are in ``doc/plots_tt.txt``, which the same script writes. The Python model has not been built.

Pins
----

=========== ========= ==================================================================
pin         direction function
=========== ========= ==================================================================
vdd, vss    supply    1.62 to 1.98 V, 0 to 70 C
vin         input     excitation, vmid plus 100 mV peak at 10 kHz from a 50 Ohm source
vmid        input     mid-rail reference, 0.9 V at every supply
ibias       input     5 uA bias current, sunk by the macro
ela, elb    analog    electrodes A and B, the inverting inputs of OP2 and OP3
vout        output    vmid minus 8.6 kOhm times the tissue current, for a 5 pF load
t0 to t5    input     static gain-trim code of OP1, CMOS levels, t5 the most significant
=========== ========= ==================================================================

Operation
---------

The tissue is modelled as R1 of 2 kOhm in series with RE of 8 kOhm parallel to the membrane capacitance CM. At 10 kHz and 100 mV peak excitation, a CM of 1500 pF gives about 25 uA of tissue current and 0.21 V peak at vout, and 3500 pF gives about 38 uA and 0.33 V peak. The change of the output amplitude with CM is the sensitivity, 56.35 uV/pF at tt (chain bench, schematic). The tissue current stays far below the 350 uA safety limit.

.. figure:: chain_tt.png

   Output of the chain at tt for both tissues, OP1 extracted, drawn by ``make plots`` from the chain bench's deck.

Each electrode carries 10 pF to vss. Cf2 and Cf3 of 10 pF across Rf2 and Rf3 place a zero near the pole that this capacitance makes with the tissue, so OP2 and OP3 stay stable on skin and with the electrodes lifted, when both become followers. At 3500 pF and ss_hot, x swings 337 mV from vmid (chain deck at ss_hot with x's peak added, schematic).

Characteristics
---------------

The worst value is over the corners tt (1.80 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, 0 and 70 C, resistors and capacitors high) and ff_cold (ff, 1.98 V, 0 C, low). Rows with 20 seeds are the worst of 20 mismatch samples at each corner.

=================================== ============ ============ ============ ============ ==================
parameter                           tt           ss_cold      ss_hot       ff_cold      specification
=================================== ============ ============ ============ ============ ==================
THD at vout, CM 1500 pF (dBc)       -94.2        -99.1        -96.5        -91.0        at most -60
THD at vout, CM 3500 pF (dBc)       -88.9        -95.2        -92.0        -86.1        at most -60
sensitivity (uV/pF)                 56.35                                               at least 40 at tt
proportionality error (%)           0.027        0.031        0.031        0.021        at most 1
dynamic range, 27 and 70 C (dB)     67.9, 67.2                                          at least 66 at tt
OTA CMRR at 20 kHz, 20 seeds (dB)   67.6         68.7         67.1         67.3         at least 60
CMRR bandwidth ratio                1.00         1.02         1.00         0.99         at least 2.5, stretch
neutralizer margin, 20 seeds        1.36         1.32         1.39         1.35         at least 1.2
DC loop gain, worst loop (dB)       91.3 (OP2)   92.8 (OP2)   91.2 (OP2)   89.4 (OP2)   at least 80
loop gain at 10 kHz, worst (dB)     43.5 (OP4)   43.3 (OP4)   41.9 (OP4)   44.9 (OP4)   at least 40
phase margin, worst loop (degrees)  68.4 (OP4)   76.2 (OP4)   75.6 (OP4)   59.6 (OP4)   at least 55
start-up settling (us)              1.8          6.0          3.3          1.4          at most 100
quiescent power (uW)                340.6                                               at most 400 at tt
=================================== ============ ============ ============ ============ ==================

The report of each configuration, ``build/signoff/NAME/spec/table.md``, gives the least and greatest value of each row.

.. figure:: loop_tt.png

   Loop gain of OP2 and OP4 at tt on skin with CM 3500 pF, OP1 extracted, drawn by ``make plots`` from the loop bench's deck (Tian's method).

The margins include OP2 and OP3 with both electrodes lifted (68.5 degrees at ff_cold, the worst). Each phase margin is taken at the last 0 dB crossing of the loop gain, and the gain margin is the smallest margin at a -180 degree crossing above it. OP4 has the lowest phase margin, because the capacitor across R4f raises its feedback factor to about 0.9 above 1 MHz. OP1's loop is broken inside its extracted cell, between the transistors and nulling resistor of its amplifier and the rest of the net u.

The dynamic range is a .noise estimate, the rms output amplitude at CM 3500 pF over the output noise integrated from 100 Hz to 100 kHz, 67.9 dB at 27 C and 67.2 dB at 70 C at tt.

.. figure:: noise_tt.png

   Output noise density at vout at tt and 27 C with CM 3500 pF, OP1 extracted, with the share of each amplifier and of the resistors grouped as the noise bench groups them, drawn by ``make plots`` from the noise bench's deck.

The CMRR of OP1's amplifier is solved at its own pins, vmid and the summing node s1 inside the cell, from a common-mode and a differential run of OP1 in its loop: u = Ad (vmid - s1) + Acm (vmid + s1)/2, and CMRR = Ad/Acm. The worst at 20 kHz over the four corners and 20 seeds is 67.1 dB (ss_hot), and 69.2 dB at tt without mismatch. Rf1 joins s1 to the output, so the open amplifier's output impedance times the current through Rf1 sets the solved common-mode gain above a few kilohertz, and the CMRR corner follows the amplifier's dominant pole with I_K on and off alike. The stretch ratio of the two corners is therefore about 1.0.

.. figure:: cmrr_tt.png

   CMRR of OP1's amplifier at its own pins at tt with I_K on and off, OP1 extracted, drawn by ``make plots`` from the cmrr bench's deck.

Neutralizer
-----------

OP1's amplifier has a neutralized tail. Its tail cascode M3 (sixteen W 4 L 0.5 units) sits on four sinks, and its gate g3 on a long diode. The Cgd3 current of M3 flows into the gate diode, whose voltage drives an auxiliary device biased at I_K from the ibk pin through a 2 pF coupling capacitor and 2 MOhm of poly. A PMOS mirror of gain four returns that current into M3's source, so the tail sees C_T' = C_T - K Cgd3 with the return factor K = 4 gm4/gm6. The DC part of the return is taken away by four units of the ibk reference, whose drain a cascode holds at the tail sink's drain, so I_K at zero removes the return and its sink together and leaves the tail current unchanged. I_K is one 0.5 uA unit of the bias bank. OP2, OP3 and OP4 carry no neutralizer.

The neutral bench drives both inputs of the amplifier with the tail's own voltage and probes the tail at 500 kHz, so the pair's gate capacitance is bootstrapped away and the probe sees the tail capacitance that the common mode sees. It sweeps I_K through the ibk pin from a bench current until that capacitance reaches zero, and fails when it does not within four times the chosen I_K.

=============================================== ======= ======= ======= ======= ===============
figure, OP1 extracted, no mismatch              tt      ss_cold ss_hot  ff_cold limit
=============================================== ======= ======= ======= ======= ===============
tail capacitance, I_K at zero (fF)              179     194     189     171
tail capacitance, I_K chosen (fF)               61.3    62.3    67.2    58.3
tail capacitance ratio                          2.93    3.12    2.81    2.94    at least 2.5
return factor K                                 4.68    5.06    4.65    4.59
latch ratio                                     1.50    1.46    1.52    1.50
=============================================== ======= ======= ======= ======= ===============

Over 20 seeds the latch ratio is at least 1.32 (ss_cold), against the specification's 1.2, and the tail capacitance ratio at least 2.59 (ff_cold). A kick of 1 pC into the tail at the chosen I_K moves it by 43 to 49 mV and leaves less than 0.004 % of that after 30 us (kick bench, every corner).

Gain trim
---------

OP1's gain must match the ratio R4b/R4a for the excitation to cancel at vout. Rf1 is 126 units of the array against 125 for Rin1, so code 0 gives a gain 0.8 % high, code 32 about unity and code 63 0.8 % low, in steps of about 0.025 %. The ladder steers its legs into OP1's summing node or to vmid, and both throws sit at vmid potential, so the switch on-resistance changes no ratio to first order.

In production, an 8 kOhm and then a 100 kOhm resistor (0.05 %, four-wire) replace the tissue at 27 C and 1.8 V with the code at 32. The tester measures the output phasor referred to the excitation at 10 kHz for each resistor. The two points separate the excitation feed-through from the transimpedance, and ``mamdera/tester.py`` returns the code that nulls the feed-through. It refuses a missing or non-numeric measurement and a transimpedance of the wrong sign. The tester resistors keep x, y and vout within 243 mV of vmid (tester_points bench of ``signoff sim signoff/review.toml`` at tt).

.. list-table::
   :header-rows: 1

   * - trim figure, 20 seeds at tt, ss_cold and ff_cold
     - value
     - specification
   * - gain error after trim, worst
     - 0.132 % (ss_cold)
     - at most 0.2 %
   * - gain error before trim, largest
     - 0.168 %
     - reported only
   * - ideal code, mean plus and minus 3 sigma
     - 18.9 to 44.6 over the three corners
     - within 0 to 63, stretch

The gain error after trim is the worst over 1.62 and 1.98 V and 0 and 70 C with the code found at 27 C and 1.8 V, on the extracted OP1. Untrimmed, OP1's extracted gain at code 32 is 0.99989 at tt (op1_gain bench of ``signoff/op1.toml``).

Mismatch with 100 samples
-------------------------

``make mismatch`` repeats the trim, cmrr and neutral benches with 100 mismatch samples at each of their corners, with OP1 extracted. It takes about 24 minutes on 8 cores. Its run on this design gave the figures below, and every row that CI judges at 20 samples held at 100.

.. list-table::
   :header-rows: 1

   * - figure, 100 samples
     - value
     - specification
   * - OTA CMRR at 20 kHz, worst of 400
     - 66.5 dB (ss_hot)
     - at least 60 dB
   * - neutralizer margin, worst of 400
     - 1.32 (ss_cold)
     - at least 1.2
   * - tail capacitance ratio, least of 400
     - 2.23 (ss_hot)
     - at least 2.5 at nominal devices, project row
   * - OP1 gain error after trim, worst of 300
     - 0.179 % (ss_cold)
     - at most 0.2 %
   * - OP1 gain error before trim, largest of 300
     - 0.168 %
     - reported only
   * - ideal code, mean plus and minus 3 sigma
     - 20.2 to 42.1 over the three corners
     - within 0 to 63, stretch

The project's row on the tail capacitance ratio is judged at nominal devices, where it is at least 2.81. Over the seeds the ratio falls to 2.23, because the same draw that moves the latch away lowers the ratio, and the two rows can be met together only inside a window of the return factor.

Power-up
--------

vdd, vmid and ibias may ramp together, and the macro settles within 6.0 us of vdd reaching 90 % (startup bench at ss_cold, excitation held at vmid). The supply current at the end of that bench is 189.2 uA at tt, within 0.1 % of the power bench's figure, so no block is left in a wrong bias state.

The p-well of the trim switches is tied to vmid through 100 kOhm, so vmid arriving 50 us before vdd draws at most 7.8 uA from vmid, and the macro settles within 5.3 us after vdd arrives. With ibias arriving 50 us after vdd it settles within 3.2 us after ibias. These are the worst of the four corners in the sequencing bench of ``signoff/review.toml``.

When vmid arrives 50 us after vdd and ibias with vin already at 0.9 V, OP1 and OP3 saturate and OP2 drives DC through the tissue, at most 90.6 uA (ss_cold), a quarter of the 350 uA tissue-current limit. The overload couples each output stage's sink gate high. Every amplifier therefore has an overload tie: a replica of its sink at 1/38 of the width lifts a hold node when the sink carries more than about five times its quiescent current, and the hold node closes a second tie of the sink gate to its mirror for about 100 us. The macro settles within 24 us of vmid arriving, and 300 us later the supply current is within 4 % of a normal start (vmid_late bench, every corner).

Layout
------

OP1 is drawn as one cell, op1, 2133 by 168 um, from the Magic scripts ``layout/ratio_array.tcl``, ``layout/ota_neutralized.tcl`` and ``layout/op1.tcl``, which use the kit's device generators. It passes Magic's full DRC and the kit's KLayout deck, and LVS with 425 devices and 17 ports (``signoff/op1.toml``).

The ratio array, 1950 by 135 um, places the 255 strips of Rin1, Rf1, R4a and R4b in one row in the common-centroid order that ``ip/ratio_array.py`` writes, with two dummies at each end. R4a and R4b each take one third-metal track above the row and one below, in swapped positions, and meet at one point for s4, so their wiring is matched in length, width and vias (50126.02 and 50126.05 Ohm in Magic's RC extraction at tt). The trim switches sit in one p-well of 30 by 12 um in deep n-well with an n-well ring at vdd. Magic extracts the p-well's junction to the deep n-well only as a capacitance, so the p-well is the port pw and ``ip/mamdera.spice`` places the junction on it.

The amplifier, 172.5 by 86.8 um, has its input pair in ABBA order, the NMOS mirror and the folding sources interdigitated, and the neutralizer's reference, auxiliary device and DC sinks in one row, each with dummies.

.. figure:: op1_layout.png

   OP1, the amplifier at the left and the ratio array to its right, drawn by ``make layout_images``.

.. figure:: ota_neutralized_layout.png

   OP1's amplifier, drawn by ``make layout_images``.

.. figure:: ratio_array_layout.png

   The ratio array, whole above and its left 450 um below, drawn by ``make layout_images``.

Changes from the plan
---------------------

The plan drew the output sink's DC bias as a pseudo-resistor from its mirror. That node settled in seconds, so the sink is biased by a stack of three long gate-biased NMOS devices fed by a replica, with a start-up tie and the overload tie described under power-up. OP1's amplifier is a cell of its own with the neutralizer, and OP4's is another, so the macro has three amplifier cells. The failure log gives the runs behind each change.

Design notes
------------

The dynamic range is set by the first stages of the four amplifiers. On the first cut the noise bench (tt, schematic) gave 325.6 uV rms at 27 C and 353.4 uV at 70 C. Taken apart by device, the input pairs carried 50 % of it and the NMOS mirrors 40 %, both mostly flicker noise, and the white part alone was 141 uV at 27 C and 164 uV at 70 C. For 67 dB at 70 C the output noise must fall to about 104 uV. The budget below shared that out before the circuit changed, and the last shares are those that the noise bench now prints. Each share is of the output noise power at 70 C. The current drawn is each amplifier's supply current with its own bias outputs, from an operating point at tt.

.. list-table::
   :header-rows: 1

   * - amplifier
     - first-stage current, first cut and now
     - pair, first cut and now
     - share before
     - budget
     - share after
     - current drawn, first cut and now
   * - OP1
     - 4 uA, 8 uA
     - W 20 L 1, W 20 L 2
     - 19.9 %
     - 27 %
     - 45.7 %
     - 35.1 uA, not measured
   * - OP2
     - 4 uA, 8 uA
     - W 20 L 1, W 80 L 4
     - 33.3 %
     - 27 %
     - 25.4 %
     - 35.1 uA, 39.9 uA
   * - OP3
     - 4 uA, 8 uA
     - W 20 L 1, W 80 L 4
     - 12.0 %
     - 15 %
     - 11.0 %
     - 35.1 uA, 39.9 uA
   * - OP4
     - 8 uA, 16 uA
     - W 20 L 1, W 160 L 4
     - 33.3 %
     - 20 %
     - 15.0 %
     - 46.7 uA, 51.7 uA
   * - resistors, bias and bench
     -
     -
     - 1.5 %
     - 11 %
     - 7.2 %
     - 7.0 uA, 7.0 uA

The first-stage current is the tail current of the pair. It is doubled in every amplifier, and OP4 doubles it again inside its own cell. The folding sources are long, and the NMOS mirrors are W 4 L 8, which cuts their flicker noise and lowers their gm at the cost of a pole that still sits clear of every crossover. The neutralizer and its 0.5 uA ibk remain in OP1 alone, which pays for part of the current. Part of the summer's gain moves into Rf2 and Rf3 (summer gain 1.5, Rf2 and Rf3 of 5.73 kOhm), which lowers OP4's noise gain from 5 to 4, and the pole at 40 kHz across R4f removes most of the noise between 40 and 100 kHz. OP1's pair is held at W 20 L 2 a side, whose source-to-bulk capacitance the neutralizer can cancel, with W 4 L 4 folding sources and mirror, so OP1 carries the largest share. The shares after the change come from the noise bench at 70 C with OP1 extracted (CI run), where the trim switches fall with OP1's amplifier and the array's resistors with the resistors. OP1's own supply current has not been measured on the present cell.

The noise bench prints these shares as op1_share_pct to op4_share_pct, resistor_share_pct (the macro's poly resistors outside the amplifiers), fixture_share_pct (the bench's tissue and source resistors) and other_share_pct, with flicker_share_pct for the flicker part of the whole. They come from the integrated noise of each device that ngspice keeps when ``.noise`` is given its points-per-summary argument. At 70 C the flicker part is 45 % of the output noise power, and the white part alone is 72 uV.

Open items
----------

The open items are listed in ``signoff/pending``. They are the Python model with its agreement row and its planted fault, and the CMRR bandwidth ratio (a stretch row, about 1.0 against 2.5).
