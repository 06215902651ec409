`timescale 1ns/1ps

module cal_ctrl_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              start = 1'b0;
  logic              fine = 1'b0;
  logic              load = 1'b0;
  logic signed [5:0] code_in = '0;
  logic              lower = 1'b0;
  wire               busy;
  wire               done;
  wire signed  [5:0] code;
  wire               az_a;
  wire               az_b;
  wire               lat_a;
  wire               lat_b;

  cal_ctrl dut (
    .clk(clk), .rst_n(rst_n), .start(start), .fine(fine), .load(load), .code_in(code_in),
    .lower(lower), .busy(busy), .done(done), .code(code),
    .az_a(az_a), .az_b(az_b), .lat_a(lat_a), .lat_b(lat_b)
  );

  always #5 clk = ~clk;

  // DETECTOR AND COMPARATOR MODEL
  // Levels are integers so that ties are exact. The null is placed in quarter codes.
  // One code step near the null is 8 units for the V shape and 16 for the parabola.
  // Each half holds the level when its auto-zero ends and decides when its latch opens,
  // so the search only works if the phases of the logic are right.
  localparam int V_SHAPE = 0;
  localparam int PARABOLA = 1;

  int     shape = V_SHAPE;
  int     null_quarters = 0;
  int     offset = 0;        // comparator offset in level units, positive favours lower
  int     skew = 0;          // added to the offset of half a, taken from that of half b
  bit     tie_lower = 1'b0;  // how an exact tie resolves
  longint held_a = 0;
  longint held_b = 0;
  int     ties = 0;

  function automatic longint level(input int value);
    longint distance = 4 * value - null_quarters;
    if (shape == V_SHAPE)
      return 2 * (distance < 0 ? -distance : distance);
    return distance * distance;
  endfunction

  function automatic longint present_level();
    return $isunknown(code) ? 0 : level(code);
  endfunction

  task automatic decide(input longint held, input int half_offset);
    longint margin = held + half_offset - present_level();
    if (margin == 0)
      ties++;
    lower <= (margin > 0) || (margin == 0 && tie_lower);
  endtask

  always @(negedge az_a) held_a = present_level();
  always @(negedge az_b) held_b = present_level();
  always @(posedge lat_a) decide(held_a, offset + skew);
  always @(posedge lat_b) decide(held_b, offset - skew);

  // UNKNOWN OUTPUT MONITOR
  int  failures = 0;
  int  unknown_outputs = 0;
  bit  reset_seen = 1'b0;

  always @(clk or negedge rst_n) begin
    #0.5;
    // Test each output on its own, because Icarus 13 reports a concatenation of wires as unknown.
    if (reset_seen && ($isunknown(busy) || $isunknown(done) || $isunknown(code) || $isunknown(az_a)
                       || $isunknown(az_b) || $isunknown(lat_a) || $isunknown(lat_b))) begin
      unknown_outputs++;
      $display("FAIL unknown output at %0.1f ns: busy=%b done=%b code=%b az=%b%b lat=%b%b", $realtime,
               busy, done, code, az_a, az_b, lat_a, lat_b);
    end
  end

  // PHASE MONITOR
  // A phase may change only at a clock edge, at most once, and only in the direction that the edge
  // allows: auto-zero opens at the rising edge and ends at the falling one, the latch the reverse.
  // Windows that hold a reset edge are skipped.
  localparam realtime PERIOD = 10.0;

  int      phase_failures = 0;
  int      phase_changes[4];
  realtime phase_changed_at[4];
  realtime sampled_at[2];
  realtime reset_changed_at = -1.0;
  realtime last_check = 0.0;
  int      falling_edges = 0;  // since the last reset release

  function automatic void note_phase(input int index);
    phase_changes[index]++;
    phase_changed_at[index] = $realtime;
  endfunction

  always @(az_a) note_phase(0);
  always @(az_b) note_phase(1);
  always @(lat_a) note_phase(2);
  always @(lat_b) note_phase(3);
  always @(rst_n) reset_changed_at = $realtime;

  task automatic phase_fail(input string message);
    phase_failures++;
    failures++;
    if (phase_failures <= 20)
      $display("FAIL phases at %0.1f ns: %s", $realtime, message);
  endtask

  always @(clk) begin : phase_check
    realtime edge_time;
    bit      rising;
    logic    value[4];
    edge_time = $realtime;
    rising = clk;
    #0.1;
    value = '{az_a, az_b, lat_a, lat_b};
    for (int half = 0; half < 2; half++)
      if (rst_n !== 1'b1)
        sampled_at[half] = -1.0;
      else if (!rising && phase_changes[half] != 0 && value[half] == 1'b0)
        sampled_at[half] = edge_time;

    if (!reset_seen || rst_n !== 1'b1 || reset_changed_at > last_check) begin
      falling_edges = 0;
    end else begin
      if (!rising)
        falling_edges++;
      for (int k = 0; k < 4; k++) begin
        if (phase_changes[k] > 1)
          phase_fail($sformatf("phase %0d changed %0d times at one edge", k, phase_changes[k]));
        else if (phase_changes[k] == 1 && phase_changed_at[k] != edge_time)
          phase_fail($sformatf("phase %0d changed away from a clock edge", k));
        else if (phase_changes[k] == 1 && (value[k] == rising) != (k < 2))
          phase_fail($sformatf("phase %0d went %0d at a %s edge", k, value[k],
                               rising ? "rising" : "falling"));
      end
      if ((az_a && lat_a) || (az_b && lat_b))
        phase_fail("auto-zero and latch of one half overlap");
      if (lat_a && lat_b)
        phase_fail("both latches at once");
      if (rising && falling_edges >= 1 && (az_a == az_b))
        phase_fail($sformatf("auto-zero of both halves or of none (%b%b)", az_a, az_b));
      if (!rising && falling_edges >= 2 && (lat_a == lat_b))
        phase_fail($sformatf("latch of both halves or of none (%b%b)", lat_a, lat_b));

      // a half decides exactly one period after it sampled
      for (int half = 0; half < 2; half++)
        if (!rising && phase_changes[half + 2] == 1 && value[half + 2] == 1'b1
            && edge_time - sampled_at[half] != PERIOD)
          phase_fail($sformatf("half %0d decided %0.1f ns after it sampled", half,
                               edge_time - sampled_at[half]));
    end
    phase_changes = '{0, 0, 0, 0};
    last_check = $realtime;
  end

  // CASE BOOKKEEPING
  string case_name;
  int    case_runs;
  int    case_failures;
  int    case_cycles;

  task automatic begin_case(input string name);
    case_name = name;
    case_runs = 0;
    case_failures = 0;
    case_cycles = 0;
  endtask

  task automatic fail(input string message);
    failures++;
    case_failures++;
    $display("FAIL %s: %s (shape %0d, null %0.2f codes, offset %0d, skew %0d, tie %s)", case_name,
             message, shape, null_quarters / 4.0, offset, skew, tie_lower ? "lower" : "not lower");
  endtask

  task automatic end_case();
    $display("case %s: %s, %0d runs, %0d failed, at most %0d cycles", case_name,
             case_failures == 0 ? "pass" : "FAIL", case_runs, case_failures, case_cycles);
  endtask

  // SEARCH HELPERS
  function automatic bit near_best(input int value);
    longint best = level(-32);
    for (int k = -31; k <= 31; k++)
      if (level(k) < best)
        best = level(k);
    for (int k = value - 1; k <= value + 1; k++)
      if (k >= -32 && k <= 31 && level(k) == best)
        return 1'b1;
    return 1'b0;
  endfunction

  // Inputs change at falling edges, so every rising edge sees them settled.
  task automatic load_code(input int value);
    @(negedge clk);
    load = 1'b1;
    code_in = 6'(value);
    @(negedge clk);
    load = 1'b0;
    if (code !== 6'(value))
      fail($sformatf("load of %0d gave code %0d", value, code));
  endtask

  task automatic pulse_start(input bit bracket);
    @(negedge clk);
    start = 1'b1;
    fine = bracket;
    @(negedge clk);
    start = 1'b0;
  endtask

  // Counts rising edges from the start edge to the one that raises done.
  task automatic wait_done(output int cycles);
    cycles = 0;
    while (done !== 1'b1 && cycles < 100) begin
      if (busy !== 1'b1)
        fail($sformatf("busy low %0d cycles into the search", cycles));
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic check_result(input int cycles, input int limit);
    int held;
    case_runs++;
    if (cycles > case_cycles)
      case_cycles = cycles;
    if (done !== 1'b1 || busy !== 1'b0)
      fail($sformatf("no done after %0d cycles", cycles));
    else if (cycles > limit)
      fail($sformatf("%0d cycles against %0d", cycles, limit));
    if (!near_best(code))
      fail($sformatf("final code %0d not within 1 of the best", code));
    held = code;
    @(negedge clk);
    if (code !== 6'(held) || done !== 1'b1 || busy !== 1'b0)
      fail("result not held after done");
  endtask

  task automatic full_search();
    int cycles;
    pulse_start(1'b0);
    wait_done(cycles);
    check_result(cycles, 64);
  endtask

  task automatic bracket_search(input int centre);
    int cycles;
    load_code(centre);
    pulse_start(1'b1);
    wait_done(cycles);
    check_result(cycles, 16);
  endtask

  task automatic sweep_full(input bit tie, input int offset_v, input int offset_p);
    tie_lower = tie;
    for (int s = V_SHAPE; s <= PARABOLA; s++) begin
      shape = s;
      offset = (s == V_SHAPE) ? offset_v : offset_p;
      for (int q = -4 * 34; q <= 4 * 33; q++) begin
        null_quarters = q;
        full_search();
      end
    end
  endtask

  task automatic sweep_bracket(input int first, input int last, input bit tie, input int offset_v,
                               input int offset_p);
    tie_lower = tie;
    for (int s = V_SHAPE; s <= PARABOLA; s++) begin
      shape = s;
      offset = (s == V_SHAPE) ? offset_v : offset_p;
      for (int centre = first; centre <= last; centre++)
        for (int q = 4 * (centre - 8); q <= 4 * (centre + 8); q++) begin
          null_quarters = q;
          bracket_search(centre);
        end
    end
  endtask

  // SEQUENCE
  // Nulls for the restart case, and bracket centres within 8 codes of them
  function automatic int restart_null(input int n);
    case (n)
      0: return -31;
      1: return -9;
      2: return 0;
      3: return 6;
      default: return 30;
    endcase
  endfunction

  function automatic int restart_centre(input int n);
    case (n)
      0: return -26;
      1: return -13;
      2: return 5;
      3: return 1;
      default: return 31;
    endcase
  endfunction

  initial begin
    int cycles;

    // RESET
    begin_case("reset");
    #2 rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    if (busy !== 1'b0 || done !== 1'b0 || code !== 6'sd0)
      fail($sformatf("after reset busy=%b done=%b code=%b", busy, done, code));
    // both halves auto-zero through reset, with the clock low as well
    if ({az_a, az_b, lat_a, lat_b} !== 4'b1100)
      fail($sformatf("in reset az=%b%b lat=%b%b", az_a, az_b, lat_a, lat_b));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if (busy !== 1'b0 || done !== 1'b0 || code !== 6'sd0)
      fail($sformatf("after release busy=%b done=%b code=%b", busy, done, code));
    case_runs++;

    // Reset in the middle of a search, away from any edge.
    null_quarters = 4 * 13;
    pulse_start(1'b0);
    repeat (7) @(negedge clk);
    #2.3 rst_n = 1'b0;
    #0.1;
    if (busy !== 1'b0 || done !== 1'b0 || code !== 6'sd0)
      fail($sformatf("reset during a search left busy=%b done=%b code=%b", busy, done, code));
    @(negedge clk);
    rst_n = 1'b1;
    case_runs++;
    full_search();
    end_case();

    // FULL SEARCH
    begin_case("full_every_null_tie_not_lower");
    ties = 0;
    sweep_full(1'b0, 0, 0);
    if (ties == 0)
      fail("no comparator tie was met");
    end_case();

    begin_case("full_every_null_tie_lower");
    ties = 0;
    sweep_full(1'b1, 0, 0);
    if (ties == 0)
      fail("no comparator tie was met");
    end_case();

    // Offsets of 3/8 of the one-code step near the null, both signs.
    begin_case("full_offset_plus_3_8_step");
    sweep_full(1'b0, 3, 6);
    end_case();

    begin_case("full_offset_minus_3_8_step");
    sweep_full(1'b0, -3, -6);
    end_case();

    // Halves with offsets of opposite sign
    begin_case("full_half_offsets_opposite");
    skew = 3;
    sweep_full(1'b0, 0, 0);
    skew = -3;
    sweep_full(1'b1, 0, 0);
    skew = 0;
    end_case();

    // BRACKET SEARCH
    // Held codes two codes short of an end, with the null at the end
    begin_case("bracket_held_near_ends");
    for (int s = V_SHAPE; s <= PARABOLA; s++)
      for (int tie = 0; tie <= 1; tie++) begin
        shape = s;
        offset = 0;
        tie_lower = tie;
        null_quarters = 4 * 31;
        bracket_search(29);
        null_quarters = -4 * 32;
        bracket_search(-30);
      end
    end_case();

    begin_case("bracket_range_ends");
    for (int tie = 0; tie <= 1; tie++) begin
      sweep_bracket(-32, -32, tie, 0, 0);
      sweep_bracket(31, 31, tie, 0, 0);
    end
    sweep_bracket(-32, -32, 1'b0, 3, 6);
    sweep_bracket(31, 31, 1'b0, -3, -6);
    end_case();

    begin_case("bracket_every_position");
    ties = 0;
    sweep_bracket(-32, 31, 1'b0, 0, 0);
    sweep_bracket(-32, 31, 1'b1, 0, 0);
    if (ties == 0)
      fail("no comparator tie was met");
    end_case();

    // LOAD
    begin_case("load");
    shape = V_SHAPE;
    offset = 0;
    tie_lower = 1'b0;
    null_quarters = 4 * 20;
    load_code(-7);
    if (done !== 1'b0)
      fail("done not cleared by load");
    pulse_start(1'b0);
    repeat (5) @(negedge clk);
    load = 1'b1;
    code_in = 6'sd0;
    @(negedge clk);
    load = 1'b0;
    @(negedge clk);
    if (busy !== 1'b1)
      fail("load during a search stopped it");
    wait_done(cycles);
    check_result(cycles + 7, 64);

    // Load and start on the same edge take the loaded code as the centre.
    null_quarters = -4 * 25;
    @(negedge clk);
    load = 1'b1;
    code_in = -6'sd28;
    start = 1'b1;
    fine = 1'b1;
    @(negedge clk);
    load = 1'b0;
    start = 1'b0;
    wait_done(cycles);
    check_result(cycles, 16);
    end_case();

    // RESTART
    begin_case("start_during_search");
    for (int s = V_SHAPE; s <= PARABOLA; s++) begin
      shape = s;
      for (int n = 0; n < 5; n++) begin
        null_quarters = 4 * restart_null(n) + n;
        for (int k = 0; k <= 17; k++) begin
          pulse_start(1'b0);
          repeat (k) @(negedge clk);
          pulse_start(1'b0);
          wait_done(cycles);
          check_result(cycles, 64);
        end
        for (int k = 0; k <= 11; k++) begin
          load_code(restart_centre(n));
          pulse_start(1'b1);
          repeat (k) @(negedge clk);
          pulse_start(1'b1);
          wait_done(cycles);
          check_result(cycles, 16);
        end
      end
    end
    end_case();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
