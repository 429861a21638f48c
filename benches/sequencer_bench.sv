// Self-checking bench of the sequencer driving the macro's real-number model.
`timescale 1ns / 1ps

module sequencer_bench;

  localparam real CLOCK_NS = 250.0;
  localparam real STEP_NS = 5.0;
  localparam real REFERENCE_SETTLE_NS = 5000.0;  // PMU limit, to 0.1 mV
  localparam real REFERENCE_ERROR_V = 1e-4;
  localparam real READY_ERROR_V = 1e-3;
  localparam real SAMPLE_ERROR_V = 0.3e-3;       // refresh settling and pedestal limits
  localparam real CLOCK_STOP_NS = 2e6;           // 2 ms
  localparam int PERIOD_CLOCKS = 640;
  localparam int READY_CLOCKS = 32;
  localparam int OUTPUT_SETTLE_CLOCKS = 8;
  localparam int REFERENCE_CLOCKS = 20;

  // PMU SIDE
  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  real level = 0.30;  // reference level the PMU is set to
  real reference = 0.0;
  real vout;
  logic enable, sample, ready, reference_request;

  sequencer dut (.*);

  sample_hold_model model (
      .vin(reference),
      .vout(vout),
      .sample(sample),
      .enable(enable),
      .trim(9'd256)
  );

  always #(CLOCK_NS / 2) clk = clock_running ? ~clk : 1'b0;

  // The reference sleeps at 0 V and settles as a single pole that reaches 0.1 mV of its level
  // exactly at the 5 us limit, the slowest reference the PMU may have.
  real reference_tau;
  always #(STEP_NS) begin
    reference_tau = REFERENCE_SETTLE_NS / $ln(level / REFERENCE_ERROR_V);
    reference = reference + ((reference_request ? level : 0.0) - reference)
                * (1.0 - $exp(-STEP_NS / reference_tau));
  end

  // LISTED MISSES
  string listed[$];
  int listed_seen[$];

  initial begin
    string path, line;
    int file;
    $timeformat(-9, 0, "", 1);
    if (!$value$plusargs("misses=%s", path)) $fatal(1, "no +misses= list given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    for (int n = 0; n < 1000 && $fgets(line, file) > 0; n++) begin
      if (line.len() > 0 && line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      if (line.len() > 0 && line.substr(0, 0) != "#") begin
        listed.push_back(line);
        listed_seen.push_back(0);
      end
    end
    $fclose(file);
  end

  int checks = 0;
  int failures = 0;
  int listed_misses = 0;

  task automatic check(input logic condition, input string what);
    bit known;
    checks++;
    if (condition !== 1'b1) begin
      known = 0;
      foreach (listed[i])
        if (listed[i] == what) begin
          known = 1;
          listed_seen[i]++;
        end
      if (known) begin
        listed_misses++;
        $display("LISTED MISS at %0t ns: %s", $time, what);
      end else begin
        failures++;
        $display("MISS at %0t ns: %s", $time, what);
      end
    end
  endtask

  // MONITOR
  // Every output is read 1 ns after each rising clock edge, once the registers have settled.
  int clocks_since_edge = 0;
  int clocks_enabled = 0;
  int reference_clocks = 0;
  int sampling_edges = 0;
  int enable_rises = 0;
  int ready_rises = 0;
  int edges_this_enable = 0;
  logic wake_started = 1'b0;  // the present enable began with a wake, not a refresh
  logic late_refresh = 1'b0;  // the sequencer was awake when the refresh fell due
  logic sampled_since_reset = 1'b0;
  logic last_sample = 1'b0;
  logic last_enable = 1'b0;
  logic last_ready = 1'b0;
  logic last_request = 1'b0;
  real error_v;

  // A sample window that a reset cuts short is no sampling edge.
  always @(negedge rst_n) begin
    sampled_since_reset = 1'b0;
    last_sample = 1'b0;
  end

  always @(posedge clk) begin
    #1;
    clocks_since_edge++;
    clocks_enabled = enable ? clocks_enabled + 1 : 0;
    reference_clocks = reference_request ? reference_clocks + 1 : 0;

    if (!last_enable && enable) begin
      enable_rises++;
      clocks_enabled = 0;
      edges_this_enable = 0;
      wake_started = !reference_request;
    end

    if (last_sample && !sample) begin
      error_v = model.hold - level;
      check(error_v <= SAMPLE_ERROR_V && error_v >= -SAMPLE_ERROR_V, $sformatf(
            "hold %.3f mV from the reference after the sampling edge", error_v * 1e3));
      sampling_edges++;
      edges_this_enable++;
      clocks_since_edge = 0;
      sampled_since_reset = 1'b1;
      late_refresh = 1'b0;
    end

    if (clocks_since_edge == PERIOD_CLOCKS && last_enable) late_refresh = 1'b1;

    // A sample window opens only with the reference settled and the buffer awake.
    if (!last_sample && sample) begin
      check(reference_clocks >= REFERENCE_CLOCKS, "sample rose before the reference's 5 us settling time");
      check(clocks_enabled >= REFERENCE_CLOCKS, "sample rose before bias and buffer were up");
    end

    // The period counts from the sampling edge, so a refresh from sleep starts 640 clocks after
    // it. It may start later only when a wake held it back until ready.
    if (!last_request && reference_request) begin
      check(!last_enable || last_ready, "a refresh started during a wake before ready");
      if (sampled_since_reset) begin
        check(clocks_since_edge >= PERIOD_CLOCKS, $sformatf(
              "refresh %0d clocks after the sampling edge, before the 640-clock period", clocks_since_edge));
        check(clocks_since_edge <= PERIOD_CLOCKS || late_refresh, $sformatf(
              "refresh %0d clocks after the sampling edge, later than the 640-clock period", clocks_since_edge));
      end
    end

    // Ready only on a refreshed hold, with the output settled to the reference.
    if (!last_ready && ready) begin
      ready_rises++;
      error_v = vout - level;
      check(sampled_since_reset, "ready rose on a stale hold");
      check(clocks_enabled >= READY_CLOCKS, "ready rose less than 32 clocks after enable");
      check(clocks_since_edge >= OUTPUT_SETTLE_CLOCKS, "ready rose less than 8 clocks after a sampling edge");
      check(error_v <= READY_ERROR_V && error_v >= -READY_ERROR_V, $sformatf(
            "ready rose with vout %.2f mV from the reference", error_v * 1e3));
      check(!wake_started || edges_this_enable == 0, "a sampling edge between wake and ready");
      check(enable, "ready rose with enable low");
    end
    if (last_enable && !enable) check(!ready, "ready high after enable fell");

    last_sample = sample;
    last_enable = enable;
    last_ready = ready;
    last_request = reference_request;
  end

  // HELPERS
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_pulse(input real new_level);
    @(negedge clk) rst_n = 1'b0;
    level = new_level;
    clocks(2);
    @(negedge clk) rst_n = 1'b1;
  endtask

  task automatic wait_ready(input int limit, output int taken);
    taken = 0;
    while (!ready && taken < limit) begin
      @(posedge clk);
      #2 taken++;
    end
  endtask

  task automatic wait_sampling_edge(input int limit);
    int edges = sampling_edges;
    for (int n = 0; n < limit && sampling_edges == edges; n++) @(posedge clk) #2;
    check(sampling_edges > edges, "no sampling edge where the timer should have given one");
  endtask

  task automatic end_wake();
    wake = 1'b0;
    clocks(50);
    #2 check(!enable && !ready, "still enabled 50 clocks after the wake ended");
  endtask

  // Stop clk 5 clocks after a refresh, restart it 2 ms later and wake, with or without a
  // reset pulse in between; a sampling edge must come before ready.
  task automatic clock_stop(input logic with_reset, input string what);
    int taken;
    int edges;
    wait_sampling_edge(PERIOD_CLOCKS + 100);
    clocks(5);
    @(negedge clk) clock_running = 1'b0;
    #(CLOCK_STOP_NS);
    clock_running = 1'b1;
    clocks(4);
    if (with_reset) reset_pulse(level);
    edges = sampling_edges;
    wake = 1'b1;
    wait_ready(200, taken);
    check(ready, $sformatf("no ready after a 2 ms clock stop %s", what));
    check(sampling_edges > edges, $sformatf("ready without a refresh after a 2 ms clock stop %s", what));
    end_wake();
  endtask

  // CASES
  int taken;
  int edges_before;
  int enables_before;
  int readies_before;
  int enabled;

  initial begin
    // Wake raised through reset (offset -1), at reset release and at each clock of the first
    // refresh. Ready must wait for the first sampling edge and the output's settling; the
    // level alternates so that an old hold would be seen.
    for (int offset = -1; offset <= 44; offset++) begin
      wake = 1'b0;
      @(negedge clk) rst_n = 1'b0;
      level = (offset % 2) ? 0.25 : 0.35;
      if (offset < 0) wake = 1'b1;
      clocks(2);
      @(negedge clk) rst_n = 1'b1;
      clocks(offset < 0 ? 0 : offset);
      #1 wake = 1'b1;
      wait_ready(200, taken);
      check(ready, $sformatf("no ready for a wake %0d clocks after reset", offset));
      check(sampled_since_reset, $sformatf("ready before the first sampling edge, wake %0d clocks after reset", offset));
      check(clocks_since_edge >= OUTPUT_SETTLE_CLOCKS, $sformatf(
            "ready %0d clocks after the sampling edge, wake %0d clocks after reset", clocks_since_edge, offset));
      clocks(4);
      wake = 1'b0;
      clocks(8);
      check(!enable, "still enabled after the wake ended");
    end

    // Fresh hold: no sampling between wake and ready, ready 34 to 36 clocks after wake.
    reset_pulse(0.30);
    wait_sampling_edge(100);
    clocks(400);
    edges_before = sampling_edges;
    #1 wake = 1'b1;
    wait_ready(100, taken);
    check(ready, "no ready on a fresh wake");
    check(sampling_edges == edges_before, "a sampling edge between wake and ready");
    check(taken >= 34 && taken <= 36, $sformatf("fresh wake took %0d clocks to ready", taken));
    wake = 1'b0;
    clocks(4);

    // Refresh timer: one sampling edge in 700 clocks after the last.
    wait_sampling_edge(PERIOD_CLOCKS + 100);
    edges_before = sampling_edges;
    clocks(700);
    check(sampling_edges == edges_before + 1, "not one sampling edge in the 700 clocks after the last");

    // Wake at the timer's expiry clock and one clock either side; ready stays high through the
    // refresh that follows. In the middle case the sequencer sees the synchronised wake on the
    // same clock as the expired timer.
    for (int shift = -1; shift <= 1; shift++) begin
      wait_sampling_edge(PERIOD_CLOCKS + 100);
      clocks(PERIOD_CLOCKS - 3 + shift);
      #1 wake = 1'b1;
      wait_ready(100, taken);
      check(ready, $sformatf("no ready for a wake at the timer expiry %+0d", shift));
      check(taken <= 48, $sformatf("wake at the timer expiry %+0d took %0d clocks", shift, taken));
      repeat (80) begin
        @(posedge clk);
        #2 check(ready, $sformatf("ready fell during a refresh in a wake at expiry %+0d", shift));
      end
      end_wake();
    end

    // Wake glitches shorter than a clock. One between two rising edges never reaches the
    // synchroniser. One across a rising edge is caught, and wakes the macro for one clock only.
    wait_sampling_edge(PERIOD_CLOCKS + 100);
    clocks(100);
    for (int width = 10; width <= 210; width += 50) begin
      enables_before = enable_rises;
      readies_before = ready_rises;
      @(posedge clk);
      #20 wake = 1'b1;
      #(width) wake = 1'b0;
      clocks(40);
      check(enable_rises == enables_before, $sformatf("enable rose on a %0d ns wake glitch", width));
      check(ready_rises == readies_before, $sformatf("ready rose on a %0d ns wake glitch", width));
    end
    for (int width = 20; width <= 220; width += 100) begin
      readies_before = ready_rises;
      enabled = 0;
      @(posedge clk);
      #(CLOCK_NS - width / 2) wake = 1'b1;
      #(width) wake = 1'b0;
      repeat (40) begin
        @(posedge clk);
        #2 if (enable) enabled++;
      end
      check(ready_rises == readies_before, $sformatf("ready rose on a %0d ns wake glitch across a clock edge", width));
      check(enabled <= 1, $sformatf("enable held %0d clocks by a %0d ns wake glitch across a clock edge", enabled, width));
    end

    // Reset in the settle wait and in the sample window of a refresh, with the wake low and
    // with it already high. Outputs drop at once, and ready waits for a new sampling edge.
    for (int point = 0; point < 4; point++) begin
      wait_sampling_edge(PERIOD_CLOCKS + 100);
      for (int n = 0; n < PERIOD_CLOCKS + 100 && !reference_request; n++) @(posedge clk) #2;
      clocks(point % 2 ? 35 : 10);
      if (point >= 2) wake = 1'b1;
      @(negedge clk) rst_n = 1'b0;
      #1 check(!enable && !sample && !ready && !reference_request, "outputs high during reset");
      clocks(2);
      @(negedge clk) rst_n = 1'b1;
      wake = 1'b1;
      wait_ready(200, taken);
      check(ready, $sformatf("no ready after a reset %0d clocks into a refresh", point % 2 ? 35 : 10));
      check(sampled_since_reset, "ready before a sampling edge after a reset in a refresh");
      end_wake();
    end

    // Finding R9: the hold is valid only while clk runs. With the rst_n pulse that the PMU must
    // give, a refresh precedes ready; without it the old hold still counts as fresh.
    clock_stop(1'b1, "and a reset");
    clock_stop(1'b0, "without reset");

    foreach (listed[i])
      if (listed_seen[i] == 0) $display("listed miss not seen: %s", listed[i]);
    $display("checks = %0d", checks);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
