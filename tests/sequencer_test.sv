// Self-checking Icarus test of the sequencer's wake, stale-hold and refresh rules.
`timescale 1ns / 1ps

module sequencer_test;

  localparam real PERIOD_NS = 250.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  logic enable, sample, ready, reference_request;

  sequencer dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // MONITOR
  int failures = 0;
  int checks = 0;
  int sampling_edges = 0;
  int clocks_since_edge = 0;
  int clocks_enabled = 0;
  logic sampled_since_reset = 1'b0;
  logic reference_up_before_sample = 1'b0;
  int reference_clocks = 0;

  always @(posedge clk) begin
    clocks_since_edge <= clocks_since_edge + 1;
    clocks_enabled <= enable ? clocks_enabled + 1 : 0;
    reference_clocks <= reference_request ? reference_clocks + 1 : 0;
  end

  always @(negedge sample) begin
    sampling_edges <= sampling_edges + 1;
    clocks_since_edge <= 0;
    sampled_since_reset <= 1'b1;
  end

  always @(negedge rst_n) sampled_since_reset <= 1'b0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("MISS at %0t ns: %s", $time, what);
    end
  endtask

  // A sample window may open only with the reference settled and the buffer awake.
  always @(posedge sample) begin
    check(reference_clocks >= 20, "sample rose before the reference's 5 us settling time");
    check(clocks_enabled >= 20, "sample rose before bias and buffer were up");
  end

  // Ready may rise only on a refreshed hold, with the output settled after the last sampling edge.
  always @(posedge ready) begin
    check(sampled_since_reset, "ready rose on a stale hold");
    check(clocks_enabled >= 32, "ready rose less than 32 clocks after enable");
  end

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_pulse();
    @(negedge clk) rst_n = 1'b0;
    clocks(2);
    @(negedge clk) rst_n = 1'b1;
  endtask

  // Wait for ready with a clock-count limit, and report whether it came.
  task automatic wait_ready(input int limit, output int taken);
    taken = 0;
    while (!ready && taken < limit) begin
      @(posedge clk);
      taken++;
    end
  endtask

  // CASES
  int taken;
  int edges_before;
  initial begin
    // Wake high at reset release and at each clock of the first refresh.
    for (int offset = 0; offset <= 44; offset++) begin
      wake = 1'b0;
      reset_pulse();
      clocks(offset);
      wake = 1'b1;
      wait_ready(200, taken);
      check(ready, $sformatf("no ready for a wake %0d clocks after reset", offset));
      check(sampled_since_reset, $sformatf("ready before the first sampling edge, wake %0d clocks after reset", offset));
      check(clocks_since_edge >= 8, $sformatf("ready %0d clocks after the sampling edge, wake %0d clocks after reset", clocks_since_edge, offset));
      clocks(4);
      wake = 1'b0;
      clocks(8);
      check(!enable, "still enabled after the wake ended");
    end

    // Fresh hold: no sampling between wake and ready, ready 32 clocks after enable.
    wake = 1'b0;
    reset_pulse();
    wait (sampling_edges > 0);
    clocks(400);
    edges_before = sampling_edges;
    wake = 1'b1;
    wait_ready(100, taken);
    check(ready, "no ready on a fresh wake");
    check(sampling_edges == edges_before, "a sampling edge between wake and ready");
    check(taken >= 34 && taken <= 36, $sformatf("fresh wake took %0d clocks to ready", taken));
    wake = 1'b0;
    clocks(4);

    // Refresh timer: 640 clocks from the sampling edge.
    edges_before = sampling_edges;
    wait (sampling_edges > edges_before);
    check(clocks_since_edge == 0, "timer edge bookkeeping");
    edges_before = sampling_edges;
    clocks(700);
    check(sampling_edges == edges_before + 1, "the refresh period is not 640 clocks from the sampling edge");

    // Wake at the timer's expiry clock and one clock either side: ready stays high through the refresh.
    for (int shift = -1; shift <= 1; shift++) begin
      edges_before = sampling_edges;
      wait (sampling_edges > edges_before);
      @(posedge clk);
      clocks(640 - 3 + shift);
      wake = 1'b1;
      wait_ready(100, taken);
      check(ready, $sformatf("no ready for a wake at the timer expiry %+0d", shift));
      check(taken <= 48, $sformatf("wake at the timer expiry %+0d took %0d clocks", shift, taken));
      repeat (80) begin
        @(posedge clk);
        check(ready, $sformatf("ready fell during a refresh in a wake at expiry %+0d", shift));
      end
      wake = 1'b0;
      clocks(50);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
