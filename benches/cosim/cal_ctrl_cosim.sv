// cal_ctrl on one input and one output vector for the ngspice d_cosim bridge.
`timescale 1ns/10ps

// The Icarus shim maps the first d_cosim pin of a port to its MSB.
module cal_ctrl_cosim (
  input  logic [11:0] digital_in,  // clk rst_n start fine load ci0..ci5 lower
  output logic [11:0] digital_out  // busy done c0..c5 az_a_n az_b_n lat_a lat_b
);

  logic az_a;
  logic az_b;

  logic signed [5:0] code_in;
  logic signed [5:0] code;

  // BIT ORDER
  // ci0 (code bit 0) comes first in the bridge lists, so the code buses are reversed here.
  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : g_code
    assign code_in[bit_index]         = digital_in[6 - bit_index];
    assign digital_out[9 - bit_index] = code[bit_index];
  end

  // The auto-zero phases leave inverted, because every d_cosim output starts at 0 before the
  // operating point, and both halves must be in auto-zero there so that no input floats.
  assign digital_out[3] = !az_a;
  assign digital_out[2] = !az_b;

  cal_ctrl logic_core (
    .clk(digital_in[11]),
    .rst_n(digital_in[10]),
    .start(digital_in[9]),
    .fine(digital_in[8]),
    .load(digital_in[7]),
    .code_in(code_in),
    .lower(digital_in[0]),
    .busy(digital_out[11]),
    .done(digital_out[10]),
    .code(code),
    .az_a(az_a),
    .az_b(az_b),
    .lat_a(digital_out[1]),
    .lat_b(digital_out[0])
  );

endmodule
