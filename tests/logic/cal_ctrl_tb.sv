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

  cal_ctrl dut (
    .clk(clk), .rst_n(rst_n), .start(start), .fine(fine), .load(load), .code_in(code_in),
    .lower(lower), .busy(busy), .done(done), .code(code)
  );

  always #5 clk = ~clk;

  // DETECTOR AND COMPARATOR MODEL
  // Levels are integers so that ties are exact. The null is placed in quarter codes.
  // One code step near the null is 8 units for the V shape and 16 for the parabola.
  localparam int V_SHAPE = 0;
  localparam int PARABOLA = 1;

  int     shape = V_SHAPE;
  int     null_quarters = 0;
  int     offset = 0;        // comparator offset in level units, positive favours lower
  bit     tie_lower = 1'b0;  // how an exact tie resolves
  longint previous_level = 0;
  int     ties = 0;

  function automatic longint level(input int value);
    longint distance = 4 * value - null_quarters;
    if (shape == V_SHAPE)
      return 2 * (distance < 0 ? -distance : distance);
    return distance * distance;
  endfunction

  always @(negedge clk) begin
    longint present;
    longint margin;
    if ($isunknown(code)) begin
      lower <= 1'b0;
    end else begin
      present = level(code);
      margin = previous_level + offset - present;
      if (margin == 0)
        ties++;
      lower <= (margin > 0) || (margin == 0 && tie_lower);
      previous_level = present;
    end
  end

  // UNKNOWN OUTPUT MONITOR
  int  failures = 0;
  int  unknown_outputs = 0;
  bit  reset_seen = 1'b0;

  always @(clk or negedge rst_n) begin
    #0.5;
    // Test each output on its own, because Icarus 13 reports a concatenation of wires as unknown.
    if (reset_seen && ($isunknown(busy) || $isunknown(done) || $isunknown(code))) begin
      unknown_outputs++;
      $display("FAIL unknown output at %0.1f ns: busy=%b done=%b code=%b", $realtime, busy, done, code);
    end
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
    $display("FAIL %s: %s (shape %0d, null %0.2f codes, offset %0d, tie %s)", case_name, message,
             shape, null_quarters / 4.0, offset, tie_lower ? "lower" : "not lower");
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

    // BRACKET SEARCH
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
