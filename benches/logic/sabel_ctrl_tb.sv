`timescale 1ns / 1ps

// Self-checking testbench of sabel_ctrl around the loop model (model/sabel_loop.sv), with
// random and patterned comparator bits where the logic alone is checked
module sabel_ctrl_tb;

  localparam time PERIOD = 1000;
  localparam logic [6:0] MIDDLE = 7'b100_0000;
  localparam real UNIT_F = 31.25e-15;

  typedef enum int {RANDOM_INPUTS, MODEL, PATTERN} comparator_mode_t;

  logic clk = 1'b0;
  logic en, cal, rst_n, comp_bit;
  wire dout, busy, half, int_rst, cq_en;
  wire [6:0] trim, code;

  sabel_ctrl dut (
      .clk, .en, .cal, .rst_n, .comp_bit,
      .dout, .busy, .trim, .code, .half, .int_rst, .cq_en
  );

  // Loop model at its typical parameters, without noise. The offsets below keep every search
  // decision at least a tenth of a unit from its threshold; a check step that leaves exactly
  // nothing reads zero on the model as in decision().
  wire model_bit;

  sabel_loop #(.C_UNIT(UNIT_F), .C_HALF(UNIT_F / 2)) loop (
      .clk, .en, .int_rst, .cq_en, .half, .code, .comp_bit(model_bit)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Results
  int passed = 0;
  int failed = 0;
  int unknown_samples = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  function automatic string state_text();
    return $sformatf("busy=%b half=%b cq_en=%b int_rst=%b code=%0d trim=%0d dout=%b",
                     busy, half, cq_en, int_rst, $signed(code), $signed(trim), dout);
  endfunction

  // Reduction XOR turns any x or z bit into x. Icarus gives wrong answers for $isunknown
  // on a concatenation, so it is not used here.
  function automatic bit outputs_unknown();
    logic [18:0] outputs;
    outputs = {dout, busy, trim, code, half, int_rst, cq_en};
    return (^outputs) === 1'bx;
  endfunction

  function automatic bit state_is(input logic busy_value, half_value, cq_en_value,
                                  int_rst_value, input logic [6:0] code_value,
                                  trim_value);
    return busy === busy_value && half === half_value && cq_en === cq_en_value &&
        int_rst === int_rst_value && code === code_value && trim === trim_value;
  endfunction

  // Expected decisions

  // The comparator fires at the rising edge on the residual integrated while the
  // previous cycle's code was applied, so the code is taken in that cycle's phase 2.
  function automatic logic decision(input real offset_units, input logic [6:0] dac_code,
                                    input logic half_unit);
    int dac_value;
    dac_value = $signed(dac_code);
    return offset_units + (half_unit ? 0.5 : 0.0) - dac_value > 0.0;
  endfunction

  // Code that the search must end with: the largest one below offset + 0.5
  function automatic int expected_code(input real offset_units);
    expected_code = -64;
    for (int value = -64; value <= 63; value++)
      if (offset_units + 0.5 - value > 0.0)
        expected_code = value;
  endfunction

  comparator_mode_t comparator_mode = RANDOM_INPUTS;
  real offset = 0.0;
  logic [15:0] pattern = 16'b1011_0010_1110_0100;
  int pattern_index = 0;

  always @(offset)
    loop.offset = offset * UNIT_F;

  always @(posedge clk) begin
    #2;
    case (comparator_mode)
      MODEL: comp_bit = model_bit;
      PATTERN: begin
        comp_bit = pattern[pattern_index % 16];
        pattern_index++;
      end
      default: comp_bit = $urandom_range(2) == 2 ? 1'bx : 1'($urandom_range(1));
    endcase
  end

  // Invariants at every sample point once reset was applied

  bit watching = 1'b0;
  logic [6:0] last_trim = 7'd0;
  logic last_half = 1'b0;

  task automatic check_invariants(input bit after_rising_edge);
    string problem;
    problem = "";
    if (outputs_unknown()) begin
      unknown_samples++;
      problem = "unknown output";
    end else if ((!en || !rst_n) && !int_rst)
      problem = "int_rst low while en or rst_n is low";
    else if (half && cq_en)
      problem = "half unit driven while CQ moves";
    else if (!cq_en && !busy)
      problem = "CQ held still without busy";
    else if (!half && code !== trim)
      problem = "code differs from trim outside a search";
    else if (!busy && half)
      problem = "search without busy";
    else if (after_rising_edge && trim !== last_trim && !(last_half && !half && busy))
      problem = "trim changed other than at the end of a search";
    check(problem == "", $sformatf("invariant, %s (%s)", problem, state_text()));
    if (after_rising_edge) begin
      last_trim = trim;
      last_half = half;
    end
  endtask

  always @(posedge clk) begin
    #250;
    if (watching)
      check_invariants(1'b1);
  end

  always @(negedge clk) begin
    #250;
    if (watching)
      check_invariants(1'b0);
  end

  always @(negedge rst_n) begin
    last_trim = 7'd0;
    last_half = 1'b0;
  end

  // Host steps

  // Move to the sample point of the n-th cycle from now (250 ns after its rising edge)
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #250;
  endtask

  // The host changes en and cal just after a falling edge
  task automatic host_step();
    @(negedge clk);
    #5;
  endtask

  // Search follower

  // Starts at the sample point of the cycle that begins at the rising edge after the
  // request or the wake-up. It checks every cycle before the search (`lead` of them, the
  // first a wake-up cycle when wake is set), of the search and of the check step that
  // follows it. With abort_at set, en falls in that cycle (1 to 64) and the task returns
  // after the edge that follows.
  task automatic follow_search(input real target, input int lead, input bit wake,
                               input int abort_at, input string name);
    logic [6:0] trim_before;
    logic [6:0] trial;
    logic bit_value;
    int step_number;
    int cycle_number;
    bit aborted;

    trim_before = trim;
    trial = MIDDLE;
    offset = target;
    aborted = 1'b0;

    for (int n = 1; n <= lead; n++) begin
      check(state_is(1'b1, 1'b0, 1'b1, wake && n == 1, trim_before, trim_before),
            $sformatf("%s, lead-in cycle_number %0d (%s)", name, n, state_text()));
      cycles(1);
    end

    for (int n = 1; n <= 64 && !aborted; n++) begin
      step_number = (n - 1) / 8;
      cycle_number = (n - 1) % 8 + 1;
      if (n <= 56)
        check(state_is(1'b1, 1'b1, 1'b0, cycle_number == 1, trial ^ MIDDLE, trim_before),
              $sformatf("%s, step_number %0d cycle_number %0d expects code %0d (%s)", name,
                        step_number + 1, cycle_number, $signed(trial ^ MIDDLE), state_text()));
      else
        check(state_is(1'b1, 1'b0, 1'b0, cycle_number == 1, trial ^ MIDDLE, trial ^ MIDDLE) &&
                  $signed(trim) == expected_code(target),
              $sformatf("%s, check step cycle_number %0d with trim %0d and no half unit (%s)",
                        name, cycle_number, expected_code(target), state_text()));

      @(negedge clk);
      #5;
      if (n == abort_at) begin
        en = 1'b0;
        #1;
        check(int_rst === 1'b1 && busy === 1'b1 && half === (n <= 56),
              $sformatf("%s, int_rst at once when en falls (%s)", name, state_text()));
      end
      #244;

      if (cycle_number == 8 && n <= 56) begin
        bit_value = decision(target, trial ^ MIDDLE, 1'b1);
        check(dout === bit_value, $sformatf("%s, step_number %0d decision registered as dout (%s)",
                                            name, step_number + 1, state_text()));
        if (!bit_value)
          trial[6-step_number] = 1'b0;
        if (step_number < 6)
          trial[5-step_number] = 1'b1;
      end
      if (n == 64) begin
        bit_value = decision(target, trial ^ MIDDLE, 1'b0);
        check(dout === bit_value,
              $sformatf("%s, check step's decision registered as dout (%s)", name, state_text()));
      end

      cycles(1);
      if (n == abort_at) begin
        aborted = 1'b1;
        check(busy === 1'b1 && half === 1'b0 && cq_en === 1'b1 && int_rst === 1'b1 &&
                  code === trim &&
                  trim === (n <= 56 ? trim_before : 7'(expected_code(target))),
              $sformatf("%s, calibration dropped after en fell in cycle_number %0d (%s)", name,
                        n, state_text()));
      end
    end

    if (!aborted) begin
      check(state_is(1'b0, 1'b0, 1'b1, 1'b1, trial ^ MIDDLE, trial ^ MIDDLE) &&
                $signed(trim) == expected_code(target),
            $sformatf("%s, offset %0.2f ends with trim %0d (%s)", name, target,
                      expected_code(target), state_text()));
      cycles(1);
      check(state_is(1'b0, 1'b0, 1'b1, 1'b0, trim, trim),
            $sformatf("%s, conversion after the search (%s)", name, state_text()));
    end
  endtask

  // Cases

  real search_offsets[] = '{48.0, -54.4, 1.6, -0.4, 0.0, -63.4, -63.6, -64.4, -70.0, 62.4,
                            62.6, 63.4, 70.0, 15.2, -15.2};
  real abort_offsets[] = '{48.0, -54.4, 1.6, -0.4, 30.7, 62.6, -63.6, 48.0, 20.2, -33.6, 9.4};
  int abort_cycles[] = '{15, 3, 12, 16, 8, 50, 56, 1, 57, 60, 64};
  real short_offsets[] = '{48.0, -54.4, 1.6, -0.4, 20.2};
  int short_cycles[] = '{3, 20, 41, 55, 60};

  initial begin
    logic [6:0] kept_trim;
    logic [6:0] start_trim;
    logic held_dout;
    logic expected_dout;
    int differing;

    $timeformat(-9, 0, " ns", 0);

    // Reset with unknown inputs
    en = 1'bx;
    cal = 1'bx;
    rst_n = 1'bx;
    repeat (2) host_step();
    en = 1'b1;
    cal = 1'bz;
    rst_n = 1'b1;
    host_step();
    en = 1'bx;
    cal = 1'b1;
    #330;
    rst_n = 1'b0;
    #1;
    check(!outputs_unknown(),
          $sformatf("outputs known at once when rst_n falls (%s)", state_text()));
    check(state_is(1'b0, 1'b0, 1'b1, 1'b1, 7'd0, 7'd0) && dout === 1'b0,
          $sformatf("reset values (%s)", state_text()));
    cycles(2);
    check(state_is(1'b0, 1'b0, 1'b1, 1'b1, 7'd0, 7'd0) && dout === 1'b0,
          $sformatf("reset holds with unknown inputs and a running clock (%s)", state_text()));

    host_step();
    en = 1'b0;
    cal = 1'b0;
    comparator_mode = MODEL;
    host_step();
    rst_n = 1'b1;
    watching = 1'b1;
    cycles(3);
    check(state_is(1'b0, 1'b0, 1'b1, 1'b1, 7'd0, 7'd0),
          $sformatf("asleep after reset (%s)", state_text()));

    // Wake-up without a request
    host_step();
    en = 1'b1;
    #1;
    check(int_rst === 1'b1, "int_rst still high before the first edge after en rose");
    cycles(1);
    check(state_is(1'b0, 1'b0, 1'b1, 1'b1, 7'd0, 7'd0),
          $sformatf("wake-up cycle 1 holds the integrator in reset (%s)", state_text()));
    for (int n = 2; n <= 10; n++) begin
      cycles(1);
      check(state_is(1'b0, 1'b0, 1'b1, 1'b0, 7'd0, 7'd0),
            $sformatf("wake-up cycle %0d converts (%s)", n, state_text()));
    end

    // Searches while awake, both offset signs and the ends of the range
    foreach (search_offsets[i]) begin
      host_step();
      check(busy === 1'b0, "idle before the request");
      cal = 1'b1;
      cycles(1);
      follow_search(search_offsets[i], 0, 1'b0, 0,
                    $sformatf("search %0.2f", search_offsets[i]));
      host_step();
      cal = 1'b0;
      cycles(2);
      check(busy === 1'b0 && half === 1'b0, "cal held high makes no second request");
    end

    // A request while busy is ignored
    host_step();
    cal = 1'b1;
    fork
      begin
        repeat (20) host_step();
        cal = 1'b0;
        host_step();
        cal = 1'b1;
        host_step();
        cal = 1'b0;
      end
    join_none
    cycles(1);
    follow_search(-20.3, 0, 1'b0, 0, "search with a second request");
    repeat (10) begin
      cycles(1);
      check(busy === 1'b0 && half === 1'b0,
            $sformatf("no search follows a request made while busy (%s)", state_text()));
    end

    // Trim kept across en low
    kept_trim = trim;
    host_step();
    en = 1'b0;
    for (int n = 1; n <= 20; n++) begin
      cycles(1);
      check(state_is(1'b0, 1'b0, 1'b1, 1'b1, kept_trim, kept_trim),
            $sformatf("asleep cycle %0d keeps trim %0d (%s)", n, $signed(kept_trim),
                      state_text()));
    end
    host_step();
    en = 1'b1;
    cycles(1);
    check(state_is(1'b0, 1'b0, 1'b1, 1'b1, kept_trim, kept_trim),
          $sformatf("wake-up keeps trim (%s)", state_text()));
    cycles(1);
    check(state_is(1'b0, 1'b0, 1'b1, 1'b0, kept_trim, kept_trim),
          $sformatf("conversion with the kept trim (%s)", state_text()));

    // Request together with en, as the calibration bench makes it
    host_step();
    en = 1'b0;
    cycles(4);
    host_step();
    en = 1'b1;
    cal = 1'b1;
    cycles(1);
    follow_search(48.0, 3, 1'b1, 0, "request with en");
    host_step();
    cal = 1'b0;

    // Request in the second cycle after wake-up waits for the fourth
    host_step();
    en = 1'b0;
    cycles(3);
    host_step();
    en = 1'b1;
    cycles(1);
    host_step();
    cal = 1'b1;
    cycles(1);
    follow_search(-1.6, 2, 1'b0, 0, "request during wake-up");
    host_step();
    cal = 1'b0;

    // Request while en is low runs after wake-up
    host_step();
    en = 1'b0;
    cycles(3);
    kept_trim = trim;
    host_step();
    cal = 1'b1;
    cycles(1);
    check(state_is(1'b1, 1'b0, 1'b1, 1'b1, kept_trim, kept_trim),
          $sformatf("request caught while en is low (%s)", state_text()));
    host_step();
    cal = 1'b0;
    for (int n = 1; n <= 8; n++) begin
      cycles(1);
      check(state_is(1'b1, 1'b0, 1'b1, 1'b1, kept_trim, kept_trim),
            $sformatf("request kept while en is low, cycle %0d (%s)", n, state_text()));
    end
    host_step();
    en = 1'b1;
    cycles(1);
    follow_search(-54.4, 3, 1'b1, 0, "request made while en was low");

    // en falling during a search drops it, and all seven steps run after wake-up
    foreach (abort_offsets[i]) begin
      start_trim = trim;
      host_step();
      cal = 1'b1;
      cycles(1);
      follow_search(abort_offsets[i], 0, 1'b0, abort_cycles[i],
                    $sformatf("search %0.2f cut in cycle %0d", abort_offsets[i],
                              abort_cycles[i]));
      kept_trim = trim;
      host_step();
      cal = 1'b0;
      for (int n = 1; n <= 5; n++) begin
        if (n == 3) begin
          host_step();
          cal = 1'b1;
        end
        cycles(1);
        check(state_is(1'b1, 1'b0, 1'b1, 1'b1, kept_trim, kept_trim),
              $sformatf("cut search stays pending, cycle %0d (%s)", n, state_text()));
      end
      host_step();
      cal = 1'b0;
      en = 1'b1;
      cycles(1);
      follow_search(abort_offsets[i], 3, 1'b1, 0,
                    $sformatf("search %0.2f rerun", abort_offsets[i]));
      check(trim !== start_trim, "the rerun search changed the trim");
    end

    // en low for 400 ns between two rising edges drops the search as a longer low would
    foreach (short_offsets[i]) begin
      host_step();
      cal = 1'b1;
      cycles(short_cycles[i]);
      check(busy === 1'b1, $sformatf("search running before the short en low (%s)",
                                     state_text()));
      host_step();
      cal = 1'b0;
      en = 1'b0;
      #1;
      check(int_rst === 1'b1, "int_rst at once when en falls for 400 ns");
      #399;
      en = 1'b1;
      cycles(1);
      follow_search(short_offsets[i], 3, 1'b1, 0,
                    $sformatf("search %0.2f rerun after 400 ns of en low in cycle %0d",
                              short_offsets[i], short_cycles[i]));
    end

    // dout on the falling edge
    comparator_mode = PATTERN;
    differing = 0;
    repeat (20) begin
      @(negedge clk);
      expected_dout = comp_bit;
      #1;
      check(dout === expected_dout, "dout takes comp_bit at the falling edge");
      @(posedge clk);
      #250;
      check(dout === expected_dout, "dout holds through the rising edge");
      if (comp_bit !== dout)
        differing++;
    end
    check(differing > 3, "the pattern moved comp_bit away from dout at rising edges");

    host_step();
    en = 1'b0;
    held_dout = dout;
    differing = 0;
    repeat (12) begin
      @(negedge clk);
      #1;
      check(dout === held_dout, "dout holds while en is low");
      if (comp_bit !== held_dout)
        differing++;
    end
    check(differing > 2, "the pattern moved comp_bit while en was low");
    host_step();
    en = 1'b1;
    @(negedge clk);
    expected_dout = comp_bit;
    #1;
    check(dout === expected_dout, "dout follows comp_bit again after wake-up");
    comparator_mode = MODEL;
    cycles(4);

    // rst_n during a search clears the trim, the search and the request
    offset = 33.3;
    host_step();
    cal = 1'b1;
    cycles(23);
    check(busy === 1'b1 && half === 1'b1 && trim !== 7'd0, "search running before the reset");
    #137;
    rst_n = 1'b0;
    #1;
    check(state_is(1'b0, 1'b0, 1'b1, 1'b1, 7'd0, 7'd0) && dout === 1'b0,
          $sformatf("rst_n clears at once (%s)", state_text()));
    host_step();
    cal = 1'b0;
    host_step();
    rst_n = 1'b1;
    for (int n = 1; n <= 70; n++) begin
      cycles(1);
      check(state_is(1'b0, 1'b0, 1'b1, n == 1, 7'd0, 7'd0),
            $sformatf("no search after reset, cycle %0d (%s)", n, state_text()));
    end

    // cal held high through the release of rst_n is no request; its next rising edge is
    host_step();
    cal = 1'b1;
    rst_n = 1'b0;
    host_step();
    host_step();
    rst_n = 1'b1;
    for (int n = 1; n <= 20; n++) begin
      cycles(1);
      check(busy === 1'b0 && half === 1'b0,
            $sformatf("cal high through reset starts no search, cycle %0d (%s)", n,
                      state_text()));
    end
    host_step();
    cal = 1'b0;
    host_step();
    cal = 1'b1;
    cycles(1);
    follow_search(-33.6, 0, 1'b0, 0, "search on the rising edge of cal after reset");
    host_step();
    cal = 1'b0;

    $display("unknown_samples = %0d", unknown_samples);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  initial begin
    #(PERIOD * 6000);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
