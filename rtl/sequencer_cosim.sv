// Sequencer for d_cosim

`timescale 1ns / 1ps

// Pack the ports into one input and one output vector
// The d_cosim shim built by vlnggen lists separate ports in its own order,
// so only vectors give a fixed mapping. Bridge line 0 is bit 2.
module sequencer_cosim (
    input  logic [2:0] inputs,
    output logic [2:0] outputs
);

  sequencer core (
      .clk(inputs[2]),
      .test_en(inputs[1]),
      .win_ok(inputs[0]),
      .load_en(outputs[2]),
      .test_done(outputs[1]),
      .test_pass(outputs[0])
  );

endmodule
