Mamdera datasheet
=================

Mamdera is a skin-impedance front end for a wearable dermatology sensor, a hard macro on SKY130. It applies an excitation v to electrode A and its inverted copy u to electrode B, so the tissue between them sees twice the excitation. The tissue current flows through the 4.3 kOhm feedback networks of OP2 and OP3, and OP4 sums OP2's output x with u. The sum cancels the excitation and leaves an output proportional to the tissue current:

   vout = vmid - 8.6 kOhm x I

All four amplifiers are the same OTA, a two-stage folded cascode with an NMOS input pair in weak inversion, Miller compensation with a nulling resistor and a push-pull output stage. Its tail cascode is neutralized by an auxiliary device biased at I_K, which returns part of the cascode's gate-drain current into its source to extend the CMRR bandwidth. A bias block mirrors the 5 uA ibias into the three bias currents of each OTA. OP1 inverts the excitation through a common-centroid resistor array that also holds OP4's two input resistors and a 6-bit trim of OP1's gain.

Every figure below is from the schematic with estimated wire loads, from ``signoff run signoff/mamdera.toml`` unless another run is named. No block has been drawn, so no figure comes from an extracted layout, and the Python model has not been built.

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

The tissue is modelled as R1 of 2 kOhm in series with RE of 8 kOhm parallel to the membrane capacitance CM. At 10 kHz and 100 mV peak excitation, a CM of 1500 pF gives about 25 uA of tissue current and 0.21 V peak at vout, and 3500 pF gives about 38 uA and 0.33 V peak. The change of the output amplitude with CM is the sensitivity, 58.28 uV/pF at tt. The tissue current stays far below the 350 uA safety limit.

.. figure:: chain_tt.png

   Output of the chain at tt for both tissues, schematic, drawn by ``make plots``.

Each electrode carries 10 pF to vss. Cf2 and Cf3 of 10 pF across Rf2 and Rf3 place a zero on the pole that this capacitance makes with the tissue, so OP2 and OP3 stay stable on skin and with the electrodes lifted, when both become followers.

Characteristics
---------------

The worst value is over the corners tt (1.80 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, 0 and 70 C, resistors and capacitors high) and ff_cold (ff, 1.98 V, 0 C, low). Rows with 20 seeds are the worst of 20 mismatch samples at each corner.

=================================== ============ ============ ============ ============ ==================
parameter                           tt           ss_cold      ss_hot       ff_cold      specification
=================================== ============ ============ ============ ============ ==================
THD at vout, CM 1500 pF (dBc)       -90.0        -94.9        -92.0        -87.6        at most -60
THD at vout, CM 3500 pF (dBc)       -84.2        -89.6        -86.1        -82.3        at most -60
sensitivity (uV/pF)                 58.28                                               at least 40 at tt
proportionality error (%)           0.029        0.035        0.036        0.020        at most 1
OTA CMRR at 20 kHz, 20 seeds (dB)   see below                                           at least 60
CMRR bandwidth ratio                1.06         1.06         1.12         1.11         at least 2.5, stretch
DC loop gain, worst loop (dB)       84.1 (OP2)   86.1 (OP2)   84.4 (OP2)   82.2 (OP2)   at least 80
loop gain at 10 kHz, worst (dB)     44.6 (OP4)   44.2 (OP4)   42.8 (OP4)   46.0 (OP4)   at least 40
phase margin, worst loop (degrees)  94.7 (OP2)   101.8 (OP1)  100.7 (OP1)  86.1 (OP2)   at least 55
start-up settling (us)              1.3          1.0          0.6          1.1          at most 100
quiescent power (uW)                303.8                                               at most 400 at tt
=================================== ============ ============ ============ ============ ==================

.. figure:: loop_op2_tt.png

   Loop gain of OP2 at tt on skin and with the electrodes lifted, schematic, drawn by ``make plots`` from the loop bench's deck.

The phase margins include OP2 and OP3 with both electrodes lifted, which is the worst case at tt and ff_cold. The worst CMRR at 20 kHz over all corners and seeds is 63.2 dB (ss_hot). The specification requires this figure on the extracted OP1, which does not exist yet.

The dynamic range is 57.1 dB at 27 C and 56.6 dB at 70 C (tt) against the specification's 66 dB. It is a .noise estimate, the rms output amplitude at CM 3500 pF over the output noise integrated from 100 Hz to 100 kHz. The output noise is dominated by the flicker noise of the OTA's input stage, and this row is open.

Gain trim
---------

OP1's gain must match the ratio R4b/R4a for the excitation to cancel at vout. Rf1 is 126 units of the array against 125 for Rin1, so code 0 gives a gain 0.8 % high, code 32 about unity and code 63 0.8 % low, in steps of about 0.025 %. The ladder steers its legs into OP1's summing node or to vmid, and both throws sit at vmid potential, so the switch on-resistance changes no ratio to first order.

In production, an 8 kOhm and then a 100 kOhm resistor (0.05 %, four-wire) replace the tissue at 27 C and 1.8 V with the code at 32. The tester measures the output phasor referred to the excitation at 10 kHz for each resistor. The two points separate the excitation feed-through from the transimpedance, and ``mamdera/tester.py`` returns the code that nulls the feed-through. It refuses a missing or non-numeric measurement and a transimpedance of the wrong sign. The tester resistors keep x, y and vout within 216 mV of vmid (tester_points bench of ``signoff run signoff/review.toml`` at tt).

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

The plan drew the output sink's DC bias as a pseudo-resistor from its mirror. That node settled in seconds, so the sink is now biased by a stack of three long gate-biased NMOS devices fed 50 to 60 nA by a replica, with a start-up tie that holds the sink gate at the replica voltage after power-up. The sink mirrors 16 times ib2 to keep OP2's DC loop gain above 80 dB at ff_cold, and the OTA's nulling resistor is about 28 kOhm for the followers with lifted electrodes. The failure log gives the runs behind both changes.

Design notes
------------

The dynamic range is set by the first stages of the four amplifiers. The noise bench of the first cut (tt, schematic) gave 325.6 uV rms at 27 C and 353.4 uV at 70 C. Taken apart by device, the input pairs carried 50 % of it and the NMOS mirrors 40 %, both mostly flicker noise, and the white part alone was 141 uV at 27 C and 164 uV at 70 C. For 67 dB at 70 C the output noise must fall to about 104 uV, which the budget below shares out. Each share is of the output noise power at 70 C, and the current drawn is each amplifier's supply current with its bias outputs at 1.8 V.

.. list-table::
   :header-rows: 1

   * - amplifier
     - first-stage current, first cut and budget
     - pair, first cut and budget
     - share before
     - budget after
     - current drawn, first cut and budget
   * - OP1
     - 4 uA, 8 uA
     - W 20 L 1, W 40 L 2
     - 19.9 %
     - 27 %
     - 35.1 uA, 42 uA
   * - OP2
     - 4 uA, 8 uA
     - W 20 L 1, W 80 L 4
     - 33.3 %
     - 27 %
     - 35.1 uA, 40 uA
   * - OP3
     - 4 uA, 8 uA
     - W 20 L 1, W 80 L 4
     - 12.0 %
     - 15 %
     - 35.1 uA, 40 uA
   * - OP4
     - 8 uA, 16 uA
     - W 20 L 1, W 80 L 4
     - 33.3 %
     - 20 %
     - 46.7 uA, 57 uA
   * - resistors and bias
     -
     -
     - 1.5 %
     - 11 %
     - 18 uA, 17 uA

The first-stage current is the tail current of the pair. The budget doubles it in OP1, OP2, OP3 and OP4, and the neutralizer stays in OP1 alone, which returns its auxiliary current to the others. The summer's gain moves partly into Rf2 and Rf3, and a pole near 40 kHz across R4f limits the band of OP4's output noise. OP1's pair is held at W 40 L 2 because a larger pair lowers its CMRR bandwidth.

Open items
----------

The open items are listed in ``signoff/pending``. They are the dynamic range, the Python model and its agreement row, the layouts of ota, ratio_array and OP1 (with the extracted cmrr and trim runs), the planted faults, and the neutralizer's bandwidth ratio.
