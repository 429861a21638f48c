// Wake after a 100 us hold of the macro model, sequencer acting, timed as the transistor wake bench.
`timescale 1ns / 1ps

module model_wake #(
    parameter real VIN = 0.3,
    parameter int TRIM_CODE = 256,
    // model figures, every one set by the model bench
    parameter real REFRESH_TAU_NS = 1.0,
    parameter real PEDESTAL_MV = 0.0,
    parameter real PEDESTAL_SHARE_MV_PER_V = 0.0,
    parameter real FEEDTHROUGH_MV_PER_V = 0.0,
    parameter real DROOP_MV_PER_MS = 0.0,
    parameter real AWAKE_DROOP_MV_PER_MS = 0.0,
    parameter real SLEEP_STEP_MV = 0.0,
    parameter real WAKE_STEP_MV = 0.0,
    parameter real BUFFER_ERROR_MV = 0.0,
    parameter real START_US = 0.0,
    parameter real START_LEVEL_MV = 0.0,
    parameter real SLEW_V_PER_US = 1.0,
    parameter real SETTLE_TAU_NS = 1.0,
    parameter real TRIM_STEP_MV = 0.0
);

  localparam real RESET_RELEASE_NS = 2100.5;
  localparam real WAKE_NS = 112000.0;
  localparam real AVERAGE_FROM_NS = 140000.0;
  localparam real AVERAGE_TO_NS = 142000.0;
  // The PMU's reference settles to 0.1 mV in 5 us from 0 V with a single pole.
  localparam real REFERENCE_TAU_NS = 5000.0 / $ln(VIN / 1e-4);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  logic enable, sample, ready, reference_request;
  real reference = 0.0;
  real vout;
  real output_sum = 0.0;
  integer output_count = 0;

  sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .wake(wake),
      .enable(enable),
      .sample(sample),
      .ready(ready),
      .reference_request(reference_request)
  );

  sample_hold_model #(
      .REFRESH_TAU_NS(REFRESH_TAU_NS),
      .PEDESTAL_MV(PEDESTAL_MV),
      .PEDESTAL_SHARE_MV_PER_V(PEDESTAL_SHARE_MV_PER_V),
      .FEEDTHROUGH_MV_PER_V(FEEDTHROUGH_MV_PER_V),
      .DROOP_MV_PER_MS(DROOP_MV_PER_MS),
      .AWAKE_DROOP_MV_PER_MS(AWAKE_DROOP_MV_PER_MS),
      .SLEEP_STEP_MV(SLEEP_STEP_MV),
      .WAKE_STEP_MV(WAKE_STEP_MV),
      .BUFFER_ERROR_MV(BUFFER_ERROR_MV),
      .START_US(START_US),
      .START_LEVEL_MV(START_LEVEL_MV),
      .SLEW_V_PER_US(SLEW_V_PER_US),
      .SETTLE_TAU_NS(SETTLE_TAU_NS),
      .TRIM_STEP_MV(TRIM_STEP_MV)
  ) dut (
      .vin(reference),
      .vout(vout),
      .sample(sample),
      .enable(enable),
      .trim(9'(TRIM_CODE))
  );

  // CLOCK, 4 MHz, rising edges at mid-supply 0.5 ns into each period
  initial begin
    #0.5 clk = 1'b1;
    forever begin
      #125 clk = 1'b0;
      #125 clk = 1'b1;
    end
  end

  // CONTROLS
  // The transistor bench's wake reaches the sequencer just ahead of the clock edge at 112 us.
  initial begin
    #(RESET_RELEASE_NS) rst_n = 1'b1;
    #(WAKE_NS - RESET_RELEASE_NS) wake = 1'b1;
  end

  // PMU REFERENCE
  always #1 reference = (reference_request ? VIN : 0.0)
      + (reference - (reference_request ? VIN : 0.0)) * $exp(-1.0 / REFERENCE_TAU_NS);

  // SEQUENCER EDGES
  // The model bench replays them in its transistor run.
  always @(enable) if ($realtime > 0) $display("edge enable %b %.4f", enable, $realtime);
  always @(sample) if ($realtime > 0) $display("edge sample %b %.4f", sample, $realtime);
  always @(reference_request)
    if ($realtime > 0) $display("edge reference_request %b %.4f", reference_request, $realtime);

  // OUTPUT AVERAGE
  initial begin
    #(AVERAGE_FROM_NS + 0.5);
    repeat (int'(AVERAGE_TO_NS - AVERAGE_FROM_NS)) begin
      output_sum = output_sum + vout;
      output_count = output_count + 1;
      #1;
    end
    $display("model_output = %.9f", output_sum / output_count);
    $display("model_hold = %.9f", dut.hold);
    $finish;
  end

endmodule
