* PMU SIDE OF THE MACRO
* Supplies, the 4 MHz clock and the sleeping reference, all through the PMU's own impedances,
* and the sequencer in its logic harness. The deck sets vin and the rst_n and wake sources.
.include pmu_reference.inc
.include sequencer_harness.inc

* clock
vclk clock_source 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clock_source clk 5k

xsequencer clk rst_n wake enable sample ready reference_request vddd 0 sequencer_harness
