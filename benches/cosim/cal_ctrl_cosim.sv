// cal_ctrl on one input and one output vector for the ngspice d_cosim bridge.
`timescale 1ns/1ps

// The Icarus shim maps the first d_cosim pin of a port to its MSB.
module cal_ctrl_cosim (
  input  logic [11:0] digital_in,  // clk rst_n start fine load ci0..ci5 lower
  output logic [7:0]  digital_out  // busy done c0..c5
);

  logic signed [5:0] code_in;
  logic signed [5:0] code;
  logic              busy;
  logic              done;

  // BIT ORDER
  // ci0 (code bit 0) comes first in the bridge lists, so the code buses are reversed here.
  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : g_code
    assign code_in[bit_index]         = digital_in[6 - bit_index];
    assign digital_out[5 - bit_index] = code[bit_index];
  end

  assign digital_out[7] = busy;
  assign digital_out[6] = done;

  cal_ctrl logic_core (
    .clk(digital_in[11]),
    .rst_n(digital_in[10]),
    .start(digital_in[9]),
    .fine(digital_in[8]),
    .load(digital_in[7]),
    .code_in(code_in),
    .lower(digital_in[0]),
    .busy(busy),
    .done(done),
    .code(code)
  );

endmodule
