* PMU SIDE OF THE MACRO
* Supplies, the 4 MHz clock and the sleeping reference, all through the PMU's own impedances,
* and the sequencer in its logic harness. The deck sets vin and the rst_n and wake sources.
.include sequencer_harness.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}

* clock
vclk clock_source 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clock_source clk 5k

* reference
* It sleeps while reference_request is low and settles to 0.1 mV in exactly the 5 us that the
* sequencer allows, a single pole of tau = 5 us / ln(vin / 0.1 mV) driven from 0 V.
breference_target reference_target 0 v = {vin} * v(reference_request) / {vddd}
rreference_pole reference_target reference_pole 1k
creference_pole reference_pole 0 {5u / ln(vin / 1e-4) / 1k}
ereference reference 0 reference_pole 0 1
rreference reference vin 5k

xsequencer clk rst_n wake enable sample ready reference_request vddd 0 sequencer_harness
