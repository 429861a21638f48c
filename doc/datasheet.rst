Craholt reference sample-and-hold
=================================

Craholt holds a 0.25 to 0.35 V reference on a 10 pF MIM capacitor so that the PMU's reference, the macro's bias and its output buffer can sleep between refreshes. On a wake request the held voltage returns to a 10 pF load within 1 mV in 10 us. It is built on IHP SG13G2 with 1.2 V devices, for 1.08 to 1.32 V on both supplies and -40 to 85 C.

The switch is a same-type cancellation switch: two equal NMOS devices in the main path, an equal auxiliary pair driven in antiphase that absorbs the main path's channel charge, and a T-connected pseudo-resistor that keeps the auxiliary path's off resistance far above the main one's. In hold, a PMOS clamp lifts the node between the main devices to vdda and the T's shunt leg returns to vdda, so every off device at the hold node has a negative gate-source voltage.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - vin
     - vdda
     - in
     - reference input, 0.25 to 0.35 V
   * - vout
     - vdda
     - out
     - held reference, 10 pF load; at vss in sleep
   * - clk
     - vddd
     - in
     - 4 MHz clock
   * - rst_n
     - vddd
     - in
     - asynchronous reset, low active; marks the hold stale
   * - wake
     - vddd
     - in
     - output request
   * - ready
     - vddd
     - out
     - vout is valid
   * - reference_request
     - vddd
     - out
     - the PMU's reference must be up
   * - vdda, vddd, vss
     -
     - supply
     - analog supply, always-on logic supply, ground

Operation
---------

Between refreshes the macro sleeps with its bias and buffer off and vout at vss. A refresh is started by a timer every 640 clocks (160 us) counted from the last sampling edge. The sequencer raises enable and reference_request, waits 32 clocks for the bias, the buffer and the reference, opens the sample window for 7 clocks (1.75 us) and returns to sleep 2 clocks after the sampling edge (the falling edge of sample).

A wake request is synchronised in two flip-flops. enable rises, and ready follows 32 clocks after enable, 8.5 us after wake in the wake bench at typical. The buffer holds vout at vss for a start phase of 0.60 to 1.61 us after enable while its bias settles, then brings it up without overshoot. vout is within 1 mV of its final value well before ready, 1.4 to 2.9 us after wake over the corners, and never more than 0.09 mV above it (wake bench of the sign-off run of 2026-12-25, extracted hold core with the buffer and bias on the schematic).

Accuracy is untrimmed. The output error rows hold at the process corners without mismatch, but the buffer's offset dominates the output error over mismatch: over 30 mismatch samples at typical and vin 0.3 V, the output minus input after wake has a sigma of 5.24 mV and ranges from -13.7 to +9.9 mV (``make wake-mismatch``). A PMU that needs 1 mV of absolute accuracy must trim or calibrate the output.

In sleep the hold node is not the reference. When enable falls, the buffer's input pair takes its channel charge from the hold, which steps down by 0.47 to 0.67 mV and returns when the buffer wakes (0.43 to 0.70 mV back), in the droop and wake benches of the same run. Only vout after wake is specified. A wake does not sample. A refresh that falls due during a wake starts once ready is high, waits 20 clocks for the reference alone, and leaves ready high.

After reset the hold is stale. The first refresh starts at once, and a wake that arrives before its sampling edge raises ready only 8 clocks (2 us) after that edge, about 12 us after reset release.

Requirements on the PMU
-----------------------

- The reference must settle to within 0.1 mV of its final value within 5 us (20 clocks) of reference_request rising. The sequencer's 20-clock wait during a wake is set by this limit, and the 32-clock wait from sleep covers it.
- The reference and clk are driven through at most 5 kOhm.
- The hold is valid only while clk runs. A PMU that stops clk must pulse rst_n after restarting it, so that a refresh comes before the next ready.

Layout
------

The hold core (phase driver, switch and hold capacitor) is drawn, 133.4 um x 145.3 um (19,388 um2, from ``signoff run signoff/hold_core.toml``). The 16 capacitor units form a 4 x 4 common-centroid array inside a ring of 20 dummy units, wired to the hold node by an H-tree on TopMetal2 from the array's centre. The switch devices M1, M1S, M2S and M2 stand in one row between dummy gates, under the array's edge, with the driver beside them. The output buffer and the bias are not drawn yet.

.. image:: hold_core_layout.png
   :width: 400

Performance
-----------

The figures are collected in the README's table of results, each with the run that made it.
