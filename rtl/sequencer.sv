// Self-test sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int BLEED_CYCLES = 256,  // shortest power of two in which VOUT settles from the bleed at 1 MHz
    parameter int READ_EDGE = 16
) (
    input  logic clk,
    input  logic test_en,
    input  logic win_ok,
    output logic load_en,
    output logic test_done,
    output logic test_pass
);

  localparam int DECIDE_EDGE = READ_EDGE + 2;
  localparam int COUNT_BITS = $clog2(BLEED_CYCLES > DECIDE_EDGE ? BLEED_CYCLES : DECIDE_EDGE);

  logic [1:0] enable_sync;
  logic [1:0] window_sync;
  logic [COUNT_BITS-1:0] count;
  logic running;

  assign running = enable_sync[1];

  // Synchronise the release of test_en
  always_ff @(posedge clk or negedge test_en) begin
    if (!test_en) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  // Synchronise win_ok
  always_ff @(posedge clk or negedge test_en) begin
    if (!test_en) window_sync <= '0;
    else window_sync <= {window_sync[0], win_ok};
  end

  // Bleed, apply the load, decide
  // The read edge is the one on which window_sync[0] captures win_ok, and the
  // decision follows two edges later, once window_sync[1] holds that sample.
  always_ff @(posedge clk or negedge test_en) begin
    if (!test_en) begin
      count <= '0;
      load_en <= 1'b0;
      test_done <= 1'b0;
      test_pass <= 1'b0;
    end else if (running && !test_done) begin
      if (!load_en) begin
        if (count == COUNT_BITS'(BLEED_CYCLES - 1)) begin
          count <= '0;
          load_en <= 1'b1;
        end else begin
          count <= count + 1'b1;
        end
      end else begin
        if (count == COUNT_BITS'(DECIDE_EDGE - 1)) begin
          load_en <= 1'b0;
          test_done <= 1'b1;
          test_pass <= window_sync[1];
        end else begin
          count <= count + 1'b1;
        end
      end
    end
  end

endmodule
