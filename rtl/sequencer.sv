// Power-down, wake and refresh sequencer of the Craholt sample-and-hold.
`timescale 1ns / 1ps

module sequencer #(
    parameter int PERIOD_CLOCKS = 640,        // refresh period from the sampling edge, 160 us
    parameter int SETTLE_CLOCKS = 32,         // bias, buffer and reference from sleep, 8 us
    parameter int REFERENCE_CLOCKS = 20,      // reference alone, its 5 us settling limit
    parameter int TRACK_CLOCKS = 7,           // sample window, 1.75 us
    parameter int RELEASE_CLOCKS = 2,         // awake after the sampling edge
    parameter int READY_CLOCKS = 32,          // enable to ready, 8 us
    parameter int OUTPUT_SETTLE_CLOCKS = 8    // sampling edge to ready on a stale wake, 2 us
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic enable,
    output logic sample,
    output logic ready,
    output logic reference_request
);

  typedef enum logic [2:0] {
    SLEEP,
    SETTLE,
    TRACK,
    RELEASE,
    AWAKE
  } state_t;

  state_t state;
  logic [1:0] wake_sync;
  logic [5:0] count;
  logic [5:0] settle_last;
  logic [5:0] enabled;
  logic [9:0] age;
  logic stale;

  logic woken;
  logic refresh_due;
  logic output_valid;
  assign woken = wake_sync[1];
  assign refresh_due = stale || (age >= 10'(PERIOD_CLOCKS - 1));
  assign output_valid = enable && !stale && (enabled >= 6'(READY_CLOCKS - 1))
                        && (age >= 10'(OUTPUT_SETTLE_CLOCKS - 1));

  // WAKE SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) wake_sync <= 2'b00;
    else wake_sync <= {wake_sync[0], wake};

  // HOLD AGE
  // Counted from the sampling edge, so a wake never shortens the refresh period.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) age <= '0;
    else if (state == TRACK && count == 6'(TRACK_CLOCKS - 1)) age <= '0;
    else if (age != '1) age <= age + 10'd1;

  // TIME AWAKE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) enabled <= '0;
    else if (!enable) enabled <= '0;
    else if (enabled != '1) enabled <= enabled + 6'd1;

  // READY
  // A stale hold gives no ready until its refresh has sampled and the output has settled.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ready <= 1'b0;
    else if (!woken || !enable) ready <= 1'b0;
    else if (output_valid) ready <= 1'b1;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SLEEP;
      count <= '0;
      settle_last <= 6'(SETTLE_CLOCKS - 1);
      stale <= 1'b1;
      enable <= 1'b0;
      sample <= 1'b0;
      reference_request <= 1'b0;
    end else begin
      count <= count + 6'd1;
      case (state)
        SLEEP: begin
          count <= '0;
          if (refresh_due) begin
            state <= SETTLE;
            settle_last <= 6'(SETTLE_CLOCKS - 1);
            enable <= 1'b1;
            reference_request <= 1'b1;
          end else if (woken) begin
            state <= AWAKE;
            enable <= 1'b1;
          end
        end

        SETTLE:
          if (count == settle_last) begin
            state <= TRACK;
            count <= '0;
            sample <= 1'b1;
          end

        TRACK:
          if (count == 6'(TRACK_CLOCKS - 1)) begin
            state <= RELEASE;
            count <= '0;
            sample <= 1'b0;
            stale <= 1'b0;
          end

        RELEASE: begin
          reference_request <= 1'b0;
          if (woken) begin
            state <= AWAKE;
            count <= '0;
          end else if (count == 6'(RELEASE_CLOCKS - 1)) begin
            state <= SLEEP;
            count <= '0;
            enable <= 1'b0;
          end
        end

        AWAKE: begin
          count <= '0;
          if (!woken) begin
            state <= SLEEP;
            enable <= 1'b0;
          end else if (refresh_due && ready) begin
            // Refresh during a wake: bias and buffer are up, so only the reference must settle.
            state <= SETTLE;
            settle_last <= 6'(REFERENCE_CLOCKS - 1);
            reference_request <= 1'b1;
          end
        end

        default: begin
          state <= SLEEP;
          count <= '0;
          enable <= 1'b0;
          sample <= 1'b0;
          reference_request <= 1'b0;
        end
      endcase
    end
  end

endmodule
