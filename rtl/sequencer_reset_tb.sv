// Sequencer reset testbench

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam time PERIOD = 1000;
  localparam int LOAD_EDGE = 2 + 256;
  localparam int READ_EDGE = 16;
  localparam int DECIDE_EDGE = READ_EDGE + 2;

  int failures = 0;
  int unknown_outputs = 0;
  int edge_count = 0;

  logic clk = 1'b0;
  logic win_ok = 1'b0;

  // Keep test_en low from time zero
  logic low_test_en = 1'b0;
  logic low_load_en, low_test_done, low_test_pass;
  logic low_armed = 1'b0;

  // Start test_en high and drop it later
  logic high_test_en = 1'b1;
  logic high_load_en, high_test_done, high_test_pass;
  logic high_armed = 1'b0;

  sequencer low_dut (
      .clk(clk),
      .test_en(low_test_en),
      .win_ok(win_ok),
      .load_en(low_load_en),
      .test_done(low_test_done),
      .test_pass(low_test_pass)
  );

  sequencer high_dut (
      .clk(clk),
      .test_en(high_test_en),
      .win_ok(win_ok),
      .load_en(high_load_en),
      .test_done(high_test_done),
      .test_pass(high_test_pass)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) edge_count <= edge_count + 1;

  // Arm the unknown check once test_en has been low for a clock
  always @(posedge clk) begin
    if (low_test_en === 1'b0) low_armed <= 1'b1;
    if (high_test_en === 1'b0) high_armed <= 1'b1;
  end

  // Count unknown outputs at every edge and output change
  task automatic count_unknown(input logic armed, input logic [2:0] outputs, input string copy);
    if (armed && (^outputs) === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("%0t: unknown output on the %s sequencer", $time, copy);
    end
  endtask

  always @(negedge clk or posedge clk or low_load_en or low_test_done or low_test_pass
           or high_load_en or high_test_done or high_test_pass) begin
    #0;
    count_unknown(low_armed, {low_load_en, low_test_done, low_test_pass}, "low-start");
    count_unknown(high_armed, {high_load_en, high_test_done, high_test_pass}, "high-start");
  end

  task automatic fail(input string message);
    failures = failures + 1;
    $display("%0t: FAIL %s", $time, message);
  endtask

  // Run one test with win_ok at the read edge set to expect_pass
  // win_ok holds the opposite level on every other edge, so a read one edge
  // early or late gives the wrong result.
  task automatic run_test(input logic expect_pass);
    int start_edge;
    int load_edge;
    int done_edge;

    $display("%0t: test expecting pass = %0b", $time, expect_pass);
    win_ok = ~expect_pass;

    // Raise test_en between edges
    @(negedge clk);
    low_test_en = 1'b1;
    #1;
    start_edge = edge_count;

    // Wait for load_en
    while (low_load_en !== 1'b1 && edge_count - start_edge < 400) begin
      @(posedge clk);
      #1;
      if (low_test_done !== 1'b0) fail("test_done before the load");
    end
    load_edge = edge_count;
    if (low_load_en !== 1'b1) fail("load_en never rose");
    else if (load_edge - start_edge != LOAD_EDGE)
      fail($sformatf("load_en rose %0d edges after test_en, expected %0d",
                     load_edge - start_edge, LOAD_EDGE));

    // Present the read level around the read edge only
    while (edge_count - load_edge < READ_EDGE - 1) begin
      @(posedge clk);
      #1;
    end
    @(negedge clk);
    win_ok = expect_pass;
    @(posedge clk);
    #1;
    @(negedge clk);
    win_ok = ~expect_pass;

    // Wait for test_done
    while (low_test_done !== 1'b1 && edge_count - load_edge < 100) begin
      if (low_load_en !== 1'b1) fail("load_en fell before the decision");
      @(posedge clk);
      #1;
    end
    done_edge = edge_count;
    if (low_test_done !== 1'b1) fail("test_done never rose");
    else if (done_edge - load_edge != DECIDE_EDGE)
      fail($sformatf("test_done rose %0d edges after load_en, expected %0d",
                     done_edge - load_edge, DECIDE_EDGE));
    if (low_load_en !== 1'b0) fail("load_en still high after the decision");
    if (low_test_pass !== expect_pass)
      fail($sformatf("test_pass = %0b, expected %0b", low_test_pass, expect_pass));

    // Hold the result while test_en stays high
    win_ok = expect_pass;
    repeat (40) begin
      @(posedge clk);
      #1;
      if (low_test_done !== 1'b1 || low_load_en !== 1'b0 || low_test_pass !== expect_pass)
        fail("result did not hold");
    end

    // Clear asynchronously between edges
    @(negedge clk);
    #(PERIOD / 4);
    low_test_en = 1'b0;
    #1;
    if ({low_load_en, low_test_done, low_test_pass} !== 3'b000)
      fail("outputs not cleared at once by test_en");
    repeat (4) @(posedge clk);
  endtask

  initial begin
    $display("sequencer reset test");

    // Check the high-start sequencer clears when test_en falls
    #(3 * PERIOD + PERIOD / 3);
    high_test_en = 1'b0;
    #1;
    if ({high_load_en, high_test_done, high_test_pass} !== 3'b000)
      fail("high-start outputs not cleared by test_en");

    // Check the low-start sequencer stays idle
    repeat (4) @(posedge clk);
    #1;
    if ({low_load_en, low_test_done, low_test_pass} !== 3'b000)
      fail("low-start outputs not low with test_en low");

    // Run a passing and a failing test
    run_test(1'b1);
    run_test(1'b0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run after a fixed count of clocks
  initial begin
    #(2000 * PERIOD);
    fail("run did not finish");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
