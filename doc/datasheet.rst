Mamdera datasheet
=================

Mamdera is a skin-impedance front end for a wearable dermatology sensor, a hard macro on SKY130. It applies an excitation v to electrode A and its inverted copy u to electrode B, so the tissue between them sees twice the excitation. The tissue current flows through the 5.73 kOhm feedback networks of OP2 and OP3, and OP4 sums OP2's output x with u at a gain of 1.5. The sum cancels the excitation and leaves an output proportional to the tissue current:

   vout = vmid - 8.6 kOhm x I

A 53 pF capacitor across OP4's 75 kOhm feedback resistor places a pole at 40 kHz, which limits the band of the output noise and lowers the output amplitude at 10 kHz by 0.26 dB.

The four amplifiers are two-stage folded cascodes with an NMOS input pair in weak inversion, Miller compensation with a nulling resistor and a push-pull output stage. They come in three cells. ``ota`` serves OP2 and OP3, ``ota_summer`` serves OP4 with twice the first-stage current and its own compensation, and ``ota_neutralized`` serves OP1. The tail cascode of OP1's amplifier is neutralized by an auxiliary device biased at I_K, which returns part of the cascode's gate-drain current into its source to extend the CMRR bandwidth. A bias block mirrors the 5 uA ibias into the bias currents of each amplifier (ib1, ib2, and ibk for OP1 alone). OP1 inverts the excitation through a common-centroid resistor array that also holds OP4's two input resistors and a 6-bit trim of OP1's gain.

Every figure below is from the schematic with estimated wire loads. The characteristics and the design notes come from single benches run by ``signoff sim`` on the present netlists, and the other sections from ``signoff run signoff/mamdera.toml`` on the first cut, unless another run is named. A figure marked as not rerun has not been measured since the noise change. No block has been drawn, so no figure comes from an extracted layout, and the Python model has not been built.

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

   Output of the chain at tt for both tissues, schematic, drawn by ``make plots``.

Each electrode carries 10 pF to vss. Cf2 and Cf3 of 10 pF across Rf2 and Rf3 place a zero near the pole that this capacitance makes with the tissue, so OP2 and OP3 stay stable on skin and with the electrodes lifted, when both become followers. At 3500 pF and ss_hot, x swings 337 mV from vmid (chain deck at ss_hot with x's peak added, schematic).

Characteristics
---------------

The worst value is over the corners tt (1.80 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, 0 and 70 C, resistors and capacitors high) and ff_cold (ff, 1.98 V, 0 C, low). Rows with 20 seeds are the worst of 20 mismatch samples at each corner.

=================================== ============ ============ ============ ============ ==================
parameter                           tt           ss_cold      ss_hot       ff_cold      specification
=================================== ============ ============ ============ ============ ==================
THD at vout, CM 1500 pF (dBc)       -94.4        not rerun    -96.7        not rerun    at most -60
THD at vout, CM 3500 pF (dBc)       -89.1        not rerun    -92.1        not rerun    at most -60
sensitivity (uV/pF)                 56.35                                               at least 40 at tt
proportionality error (%)           0.030        not rerun    0.035        not rerun    at most 1
dynamic range, 27 and 70 C (dB)     68.3, 67.6                                          at least 66 at tt
OTA CMRR at 20 kHz, 20 seeds (dB)   66.7         67.2         66.7         66.9         at least 60
CMRR bandwidth ratio                1.13         not rerun    not rerun    not rerun    at least 2.5, stretch
DC loop gain, worst loop (dB)       88.8 (OP1)   91.5 (OP1)   89.3 (OP1)   86.0 (OP1)   at least 80
loop gain at 10 kHz, worst (dB)     43.5 (OP4)   43.3 (OP4)   41.9 (OP4)   44.9 (OP4)   at least 40
phase margin, worst loop (degrees)  69.1 (OP4)   76.7 (OP4)   76.3 (OP4)   60.2 (OP4)   at least 55
gain margin, worst loop (dB)        12.5 (OP4)   10.1 (OP3)   11.7 (OP3)   12.7 (OP4)   reported only
start-up settling (us)              not rerun                                           at most 100
quiescent power (uW)                333.5                                               at most 400 at tt
=================================== ============ ============ ============ ============ ==================

.. figure:: loop_op2_tt.png

   Loop gain of OP2 at tt on skin and with the electrodes lifted, schematic, drawn by ``make plots`` from the loop bench's deck.

The margins include OP2 and OP3 with both electrodes lifted. Each phase margin is taken at the last 0 dB crossing of the loop gain, and the gain margin is the smallest margin at a -180 degree crossing above it. OP4 has the lowest phase margin, because the capacitor across R4f raises its feedback factor to about 0.9 above 1 MHz. The worst CMRR of OP1's amplifier at 20 kHz over the four corners and 20 seeds is 66.7 dB (ss_hot, cmrr bench). The specification requires this figure on the extracted OP1, which does not exist yet.

The dynamic range is a .noise estimate, the rms output amplitude at CM 3500 pF over the output noise integrated from 100 Hz to 100 kHz. At tt it is 68.3 dB at 27 C and 67.6 dB at 70 C, with 86.8 and 96.9 uV rms of output noise (noise bench, schematic).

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
     - 0.153 % (ss_cold)
     - at most 0.2 %
   * - gain error before trim, largest
     - 0.148 %
     - reported only
   * - ideal code, mean plus and minus 3 sigma
     - 24.1 to 38.0
     - within 0 to 63, stretch

The gain error after trim is the worst over 1.62 and 1.98 V and 0 and 70 C with the code found at 27 C and 1.8 V. The specification requires it on the extracted OP1, which does not exist yet.

Mismatch with 100 samples
-------------------------

``make mismatch`` repeats the trim, cmrr and neutral benches with 100 mismatch samples at each of their corners, on the schematic. Its last run gave the figures below, and every row that CI judges at 20 samples held at 100.

.. list-table::
   :header-rows: 1

   * - figure, 100 samples
     - value
     - specification
   * - OTA CMRR at 20 kHz, worst of 400
     - 63.1 dB (ss_hot)
     - at least 60 dB
   * - neutralizer margin, worst of 400
     - 20 (sweep bound, no latch found)
     - at least 1.2
   * - OP1 gain error after trim, worst of 300
     - 0.153 % (ss_cold)
     - at most 0.2 %
   * - OP1 gain error before trim, largest of 300
     - 0.183 %
     - reported only
   * - ideal code, mean plus and minus 3 sigma
     - 21.4 to 41.5 over the three corners
     - within 0 to 63, stretch

Power-up
--------

vdd, vmid and ibias may ramp together, and the macro settles within 1.3 us of vdd reaching 90 % (startup bench, excitation held at vmid). The p-well of the trim switches is tied to vmid through 100 kOhm, so vmid arriving 50 us before vdd draws at most 7.4 uA from vmid, and the macro settles within 1.9 us after vdd arrives. With ibias arriving 50 us after vdd, it settles within 0.8 us after ibias. These are the worst of the four corners in the sequencing bench of ``signoff run signoff/review.toml``.

Changes from the plan
---------------------

The plan drew the output sink's DC bias as a pseudo-resistor from its mirror. That node settled in seconds, so the sink is now biased by a stack of three long gate-biased NMOS devices fed 50 to 60 nA by a replica, with a start-up tie that holds the sink gate at the replica voltage after power-up. The sink mirrors 16 times ib2 to keep OP2's DC loop gain above 80 dB at ff_cold. The nulling resistor of OP2 and OP3 is about 14 kOhm for the followers with lifted electrodes (28 kOhm on the first cut, halved with the doubled first stage and compensation capacitor), and OP4's is about 5.4 kOhm. The plan had one OTA cell for all four amplifiers. The noise budget gives OP4 and OP1 other internal ratios, so there are three cells, and only OP1 keeps the neutralizer. The failure log gives the runs behind these changes.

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
     - W 20 L 1, W 40 L 2
     - 19.9 %
     - 27 %
     - 41.4 %
     - 35.1 uA, 43.9 uA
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

The first-stage current is the tail current of the pair. It is doubled in every amplifier, and OP4 doubles it again inside its own cell. The folding sources are long, and the NMOS mirrors are W 4 L 8, which cuts their flicker noise and lowers their gm at the cost of a pole that still sits clear of every crossover. The neutralizer and its 0.5 uA ibk remain in OP1 alone, which pays for part of the current. Part of the summer's gain moves into Rf2 and Rf3 (summer gain 1.5, Rf2 and Rf3 of 5.73 kOhm), which lowers OP4's noise gain from 5 to 4, and the pole at 40 kHz across R4f removes most of the noise between 40 and 100 kHz. OP1's pair is held at W 40 L 2 because a larger pair lowers its CMRR bandwidth, so OP1 now carries the largest share (its pair 21 %, folding sources 10 %, mirror 10 %).

The noise bench prints these shares as op1_share_pct to op4_share_pct, resistor_share_pct (the macro's poly resistors outside the amplifiers), fixture_share_pct (the bench's tissue and source resistors) and other_share_pct, with flicker_share_pct for the flicker part of the whole. They come from the integrated noise of each device that ngspice keeps when ``.noise`` is given its points-per-summary argument. At 70 C the flicker part is 45 % of the output noise power, and the white part alone is 72 uV.

Open items
----------

The open items are listed in ``signoff/pending``. They are the Python model and its agreement row, the layouts of ota, ratio_array and OP1 (with the extracted cmrr and trim runs), the planted faults, and the neutralizer's bandwidth ratio.
