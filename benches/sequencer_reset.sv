// Reset test of the sequencer: unknown outputs after inputs settle in any order and rst_n pulses.
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real CLOCK_NS = 250.0;
  localparam int ORDERS = 6;
  localparam int RUN_CLOCKS = 1500;

  // Each copy starts with every register unknown, as Icarus leaves them, and sees its inputs
  // become known in its own order (rst_n high): clk, wake, rst_n in copies 0 and 3, wake,
  // rst_n, clk in copies 1 and 4, and rst_n, clk, wake in copies 2 and 5. In copies 0 to 2
  // the clock runs from the moment it is known. In copies 3 to 5 it stays low until the reset
  // pulse has ended, so that the registers are still unknown when it arrives.
  logic clk[ORDERS];
  logic rst_n[ORDERS];
  logic wake[ORDERS];
  logic enable[ORDERS], sample[ORDERS], ready[ORDERS], reference_request[ORDERS];
  logic clock_running[ORDERS];
  logic counting = 1'b0;
  int unknowns = 0;
  int readies[ORDERS];

  for (genvar order = 0; order < ORDERS; order++) begin : copy
    sequencer dut (
        .clk(clk[order]),
        .rst_n(rst_n[order]),
        .wake(wake[order]),
        .enable(enable[order]),
        .sample(sample[order]),
        .ready(ready[order]),
        .reference_request(reference_request[order])
    );

    initial begin
      clk[order] = 1'bx;
      clock_running[order] = 1'b0;
    end

    always #(CLOCK_NS / 2)
      if (clock_running[order]) clk[order] = (clk[order] === 1'b1) ? 1'b0 : 1'b1;

    // Outputs are read at every falling edge once the pulse has started.
    always @(negedge clk[order]) if (counting) unknowns += unknown_outputs(order);

    always @(posedge ready[order]) readies[order]++;
  end

  function automatic int unknown_outputs(input int order);
    return int'($isunknown(enable[order])) + int'($isunknown(sample[order]))
           + int'($isunknown(ready[order])) + int'($isunknown(reference_request[order]));
  endfunction

  task automatic settle(input int order, input int input_index);
    case (input_index)
      0: if (order < 3) clock_running[order] = 1'b1;
         else clk[order] = 1'b0;
      1: wake[order] = 1'b0;
      2: rst_n[order] = 1'b1;
      default: ;
    endcase
  endtask

  initial begin
    for (int order = 0; order < ORDERS; order++) begin
      rst_n[order] = 1'bx;
      wake[order] = 1'bx;
      readies[order] = 0;
    end

    // INPUTS BECOME KNOWN
    for (int step = 0; step < 3; step++) begin
      #(10 * CLOCK_NS);
      for (int order = 0; order < ORDERS; order++) settle(order, (order % 3 + step) % 3);
    end
    #(10 * CLOCK_NS);

    // RESET PULSE
    // Outputs count from the falling edge of rst_n on, through the reset itself.
    for (int order = 0; order < ORDERS; order++) rst_n[order] = 1'b0;
    #1 counting = 1'b1;
    for (int order = 0; order < ORDERS; order++) unknowns += unknown_outputs(order);
    #(3 * CLOCK_NS);
    for (int order = 0; order < ORDERS; order++) begin
      unknowns += unknown_outputs(order);
      rst_n[order] = 1'b1;
    end
    #(CLOCK_NS / 4);
    for (int order = 3; order < ORDERS; order++) clock_running[order] = 1'b1;

    // AFTER RESET
    // The first refresh, a wake through ready and back to sleep.
    #(100 * CLOCK_NS);
    for (int order = 0; order < ORDERS; order++) wake[order] = 1'b1;
    #(100 * CLOCK_NS);
    for (int order = 0; order < ORDERS; order++) wake[order] = 1'b0;
    #((RUN_CLOCKS - 200) * CLOCK_NS);

    // A copy that never reached ready did not run the sequence.
    for (int order = 0; order < ORDERS; order++)
      if (readies[order] == 0) $fatal(1, "copy %0d never reached ready", order);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
