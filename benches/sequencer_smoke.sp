Craholt sequencer through d_cosim, refresh after reset

.include $ROOT/benches/sequencer_harness.inc
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

vddd vddd 0 {vddd}
vclk clock_source 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clock_source clk 5k
vreset rst_n 0 pwl(0 0 2.1u 0 2.101u {vddd})
vwake wake 0 0
vhalf half 0 {vddd/2}
xsequencer clk rst_n wake enable sample ready reference_request vddd 0 sequencer_harness
cenable enable 0 20f
csample sample 0 20f
cready ready 0 5f
crequest reference_request 0 5f

.control
save v(sample) v(enable) v(half)
tran 2n 16u
meas tran enable_rise when v(enable)=v(half) rise=1
meas tran sampling_edge when v(sample)=v(half) fall=1
let sampling_edge_us = sampling_edge * 1e6
let enable_rise_us = enable_rise * 1e6
echo "sampling_edge_us = $&sampling_edge_us"
echo "enable_rise_us = $&enable_rise_us"
.endc
.end
