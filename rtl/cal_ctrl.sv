// Bracketing search of the LO trim code from the detector comparisons.
`timescale 1ns/10ps

module cal_ctrl (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              fine,
  input  logic              load,
  input  logic signed [5:0] code_in,
  input  logic              lower,      // present level below the one a cycle before
  output logic              busy,
  output logic              done,
  output logic signed [5:0] code,
  output logic              az_a,       // half a auto-zeroes, clock high
  output logic              az_b,
  output logic              lat_a,      // half a decides, clock low
  output logic              lat_b
);

  localparam logic signed [6:0] CODE_MIN = -7'sd32;
  localparam logic signed [6:0] CODE_MAX = 7'sd31;

  typedef enum logic [2:0] {
    IDLE,
    WARM_1,
    WARM_2,
    PROBE_LOW,
    PROBE_MID,
    PROBE_HIGH
  } state_t;

  state_t            state;
  logic signed [5:0] centre;
  logic        [5:0] step;      // h, one of 32, 16, 8, 4, 2
  logic              mid_lower; // decision 1, level(m) < level(m - h/2)

  // PROBE CODES
  function automatic logic signed [5:0] clamp(input logic signed [6:0] value);
    if (value < CODE_MIN)
      return CODE_MIN[5:0];
    if (value > CODE_MAX)
      return CODE_MAX[5:0];
    return value[5:0];
  endfunction

  logic signed [6:0] half_step;
  logic signed [6:0] quarter_step;
  logic signed [5:0] probe_low;
  logic signed [5:0] probe_high;

  assign half_step    = 7'(step >> 1);
  assign quarter_step = 7'(step >> 2);
  assign probe_low    = clamp(7'(centre) - half_step);
  assign probe_high   = clamp(7'(centre) + half_step);

  // NEXT CENTRE CANDIDATES
  // A probe clamped onto m counts as not lower, because it compares m with itself.
  logic              low_wins;
  logic              high_allowed;
  logic signed [5:0] centre_if_high;
  logic signed [5:0] centre_if_not;
  logic signed [5:0] first_probe_if_high;
  logic signed [5:0] first_probe_if_not;
  logic              last_halving;

  // When both probes read lower the response is not convex there, so m stays.
  assign low_wins       = !mid_lower && (probe_low != centre);
  assign high_allowed   = probe_high != centre;
  assign centre_if_high = !high_allowed ? centre_if_not : low_wins ? centre : probe_high;
  assign centre_if_not  = low_wins ? probe_low : centre;
  assign last_halving   = (step == 6'd2);

  assign first_probe_if_high = clamp(7'(centre_if_high) - quarter_step);
  assign first_probe_if_not  = clamp(7'(centre_if_not) - quarter_step);

  // Decision 2 comes from the falling edge, so it only drives the select of the last muxes
  // to keep the half-cycle path short.
  logic              high_lower;
  logic signed [5:0] centre_next;
  logic signed [5:0] first_probe_next;

  assign high_lower       = lower;
  assign centre_next      = high_lower ? centre_if_high : centre_if_not;
  assign first_probe_next = high_lower ? first_probe_if_high : first_probe_if_not;

  // SEARCH CONTROL
  logic signed [5:0] start_centre;

  // A restart in bracket mode keeps the centre reached so far.
  assign start_centre = !fine ? 6'sd0 : busy ? centre : load ? code_in : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      centre    <= '0;
      step      <= '0;
      code      <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else if (start) begin
      state     <= WARM_1;
      centre    <= start_centre;
      step      <= fine ? 6'd8 : 6'd32;
      code      <= start_centre;
      busy      <= 1'b1;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (load) begin
            code <= code_in;
            done <= 1'b0;
          end
        end

        // detector power-up on the centre code
        WARM_1: state <= WARM_2;

        WARM_2: begin
          code  <= probe_low;
          state <= PROBE_LOW;
        end

        PROBE_LOW: begin
          code  <= centre;
          state <= PROBE_MID;
        end

        PROBE_MID: begin
          code  <= probe_high;
          state <= PROBE_HIGH;
        end

        PROBE_HIGH: begin
          centre <= centre_next;
          step   <= step >> 1;
          if (last_halving) begin
            code  <= centre_next;
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            code  <= first_probe_next;
            state <= PROBE_LOW;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // DECISION 1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      mid_lower <= 1'b0;
    else if (state == PROBE_MID)
      mid_lower <= lower;
  end

  // COMPARATOR PHASES
  // Half a samples at one falling edge and decides at the next, while half b does the reverse,
  // so both levels of a decision are taken at the same phase of the clock. Each enable changes
  // only while the clock gate that it feeds is closed, so no phase can glitch.
  logic sample_a;  // half a auto-zeroes in the coming high phase
  logic sample_b;
  logic decide_a;  // half a decides in the coming low phase
  logic decide_b;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_a <= 1'b1;
      sample_b <= 1'b1;
    end else begin
      sample_a <= !sample_a;
      sample_b <= sample_a;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decide_a <= 1'b0;
      decide_b <= 1'b0;
    end else begin
      decide_a <= !sample_a;
      decide_b <= !sample_b;
    end
  end

  // Both halves auto-zero through reset, so that no preamplifier input floats at the operating point.
  assign az_a  = (clk && sample_a) || !rst_n;
  assign az_b  = (clk && sample_b) || !rst_n;
  assign lat_a = !clk && decide_a;
  assign lat_b = !clk && decide_b;

endmodule
