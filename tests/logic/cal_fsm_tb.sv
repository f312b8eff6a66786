`timescale 1ns/1ps

module cal_fsm_tb;

  localparam real PERIOD = 1000.0;
  localparam real SETTLE = 5300.0;

  // vvp -q mutes $display and the $fatal banner, so the summary stays the last line
  localparam int STDOUT = 32'h8000_0001;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_req = 1'b0;
  logic manual = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic decision;
  logic [4:0] code;
  logic half, strobe, hold, done, err;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int strobes = 0;
  bit checking_unknowns = 1'b0;

  cal_fsm dut (
    .clk(clk), .rst_n(rst_n), .cal_req(cal_req), .manual(manual), .code_in(code_in),
    .decision(decision), .code(code), .half(half), .strobe(strobe), .hold(hold),
    .done(done), .err(err)
  );

  always #(PERIOD / 2) clk = ~clk;

  // biq2 phase at the tone and the detector's two-pole filter
  // The crossing is the code, in units, at which biq2 is in quadrature with the half unit off.
  // The product ripple is drawn at a random phase on every strobe from a fixed seed, because the
  // strobe is not synchronous with the tone.
  localparam real FIXED_UNITS = 26.0;
  localparam real Q = 0.735;
  localparam real POLE = 800.0;
  localparam real RIPPLE = 0.16;
  localparam real PI = 3.141592653589793;

  real crossing = 13.3;
  int stuck = -1;
  int ripple_seed = 12;
  real phase_input = 0.0;
  real first_pole = 0.0;
  real detector = 0.0;
  realtime updated = 0;
  realtime last_change = 0;
  logic model_decision = 1'b0;

  int early_strobes = 0;
  int strobes_half_high = 0;
  int strobes_hold_low = 0;
  real smallest_margin = 180.0;

  // degrees beyond quadrature, positive when the filter is too slow
  function automatic real phase_error(input real units);
    real ratio;
    ratio = (FIXED_UNITS + units) / (FIXED_UNITS + crossing);
    return $atan2(ratio / Q, 1.0 - ratio * ratio) * 180.0 / PI - 90.0;
  endfunction

  // exact response of two equal poles to the input held since the last update
  task automatic advance;
    real steps, decay, first_offset, second_offset;
    steps = ($realtime - updated) / POLE;
    decay = $exp(-steps);
    first_offset = first_pole - phase_input;
    second_offset = detector - phase_input;
    first_pole = phase_input + first_offset * decay;
    detector = phase_input + (second_offset + first_offset * steps) * decay;
    updated = $realtime;
  endtask

  task automatic retune(input real target);
    advance();
    crossing = target;
    phase_input = phase_error(code + 0.5 * half);
  endtask

  always @(code or half) begin
    advance();
    phase_input = phase_error(code + 0.5 * half);
    last_change = $realtime;
  end

  always @(posedge strobe) begin
    real ripple, margin;
    strobes++;
    if ($realtime - last_change < SETTLE) early_strobes++;
    if (half) strobes_half_high++;
    if (!hold) strobes_hold_low++;
    advance();
    ripple = RIPPLE * $sin(2.0 * PI * $dist_uniform(ripple_seed, 0, 999_999) / 1.0e6);
    margin = (detector < 0.0 ? -detector : detector) - RIPPLE;
    if (stuck < 0 && margin < smallest_margin) smallest_margin = margin;
    if (stuck >= 0) model_decision = stuck[0];
    else model_decision = detector + ripple < 0.0;
  end

  assign decision = model_decision;

  // no unknown output once reset has been asserted
  wire [9:0] outputs = {code, half, strobe, hold, done, err};

  always @(clk or outputs)
    if (checking_unknowns && (^outputs === 1'bx)) begin
      unknown_outputs++;
      $fdisplay(STDOUT, "unknown output at %0t: code %b half %b strobe %b hold %b done %b err %b",
        $realtime, code, half, strobe, hold, done, err);
    end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $fdisplay(STDOUT, "FAIL at %0t: %s (code %0d half %b done %b err %b hold %b)",
        $realtime, what, code, half, done, err, hold);
    end
  endtask

  task automatic pulse_request;
    #(PERIOD * 0.37) cal_req = 1'b1;
    #(PERIOD * 1.5) cal_req = 1'b0;
  endtask

  // one search started by cal_req, checked against the nearest code
  task automatic search(input real target);
    int expected;
    int strobes_before, early_before, half_before, hold_before;
    bit hold_seen_low;
    retune(target);
    expected = $floor(target);
    strobes_before = strobes;
    early_before = early_strobes;
    half_before = strobes_half_high;
    hold_before = strobes_hold_low;
    hold_seen_low = 1'b0;
    pulse_request();
    wait (!done);
    while (!done) begin
      @(negedge clk);
      if (!hold && !done) hold_seen_low = 1'b1;
    end
    #(PERIOD / 4);
    check(code == expected && half && !err,
      $sformatf("crossing %0.2f gives code %0d, expected %0d", target, code, expected));
    check((code + 0.5 - target) <= 0.5 && (target - code - 0.5) <= 0.5,
      $sformatf("crossing %0.2f is more than half a step from code %0d plus half", target, code));
    check(strobes - strobes_before == 5, $sformatf("%0d strobes in a search", strobes - strobes_before));
    check(early_strobes == early_before,
      $sformatf("%0d strobes less than %0.1f us after a code change", early_strobes - early_before, SETTLE / 1000.0));
    check(strobes_half_high == half_before, "half high at a trial strobe");
    check(!hold_seen_low && strobes_hold_low == hold_before, "hold fell during the search");
    check(!hold, "hold still high after the search");
  endtask

  // one search with the decision stuck, which must restore the code
  task automatic stuck_search(input int level);
    logic [4:0] previous;
    int strobes_before;
    previous = code;
    strobes_before = strobes;
    stuck = level;
    pulse_request();
    wait (!done);
    wait (done);
    #(PERIOD / 4);
    check(err && code == previous && half && !hold,
      $sformatf("decision stuck at %0d: err %b, code %0d, expected %0d", level, err, code, previous));
    check(strobes - strobes_before == 5, $sformatf("%0d strobes in a stuck search", strobes - strobes_before));
    stuck = -1;
  endtask

  // first search after a reset release, timed from the release
  task automatic first_search(input real target, input int expected, input bit expect_err);
    realtime release_time;
    int strobes_before;
    strobes_before = strobes;
    retune(target);
    rst_n = 1'b1;
    release_time = $realtime;
    check(hold && !done, "hold high and done low at reset release");
    wait (done);
    check($realtime - release_time <= 50.0 * PERIOD,
      $sformatf("done %0.2f us after reset release", ($realtime - release_time) / 1000.0));
    check($realtime - release_time >= 41.9 * PERIOD && $realtime - release_time <= 43.0 * PERIOD,
      $sformatf("done after %0.2f us, expected about 42 us", ($realtime - release_time) / 1000.0));
    #(PERIOD / 4);
    check(code == expected && half && err == expect_err && !hold,
      $sformatf("first search at crossing %0.2f gives code %0d err %b, expected %0d err %b",
        target, code, err, expected, expect_err));
    check(strobes - strobes_before == 5, "five strobes in the first search");
  endtask

  real offsets[6] = '{0.1, 0.5, 0.9, -0.1, -0.5, -0.9};
  int bases[3] = '{13, 6, 24};

  initial begin
    // reset with no clock edge yet
    #1 rst_n = 1'b0;
    checking_unknowns = 1'b1;
    #10;
    check(^outputs !== 1'bx, "outputs known under reset before a clock edge");
    check(code == 5'd13 && half && hold && !done && !err && !strobe, "reset values");

    // first search after reset release
    #(PERIOD * 3.3);
    first_search(13.3, 13, 1'b0);

    // nearest code on both sides of several codes
    foreach (bases[b])
      foreach (offsets[o])
        search(bases[b] + offsets[o]);

    // repeated requests at one crossing, then a moved one
    search(17.3);
    search(17.3);
    search(16.7);

    // code held between searches, whatever the filter and the comparator do
    begin
      logic [4:0] kept;
      int strobes_before;
      bit moved;
      kept = code;
      strobes_before = strobes;
      moved = 1'b0;
      retune(3.5);
      repeat (10) begin
        #(PERIOD * 2.3);
        stuck = 1 - stuck[0];
        model_decision = stuck[0];
        if (code != kept || !half || !done || hold) moved = 1'b1;
      end
      stuck = -1;
      check(!moved && strobes == strobes_before, "code held with no request");
    end

    // stuck decisions restore the code held before the search
    search(20.4);
    stuck_search(1);
    stuck_search(0);
    search(9.6);
    stuck_search(0);
    stuck_search(1);

    // stuck decision after reset restores code 13, either way
    rst_n = 1'b0;
    #(PERIOD * 2.2);
    check(code == 5'd13 && hold && !done, "reset during idle");
    stuck = 1;
    first_search(20.0, 13, 1'b1);
    rst_n = 1'b0;
    #(PERIOD * 2.7);
    stuck = 0;
    first_search(20.0, 13, 1'b1);
    stuck = -1;

    // manual code, no search, no strobe
    code_in = 5'd5;
    manual = 1'b1;
    #(PERIOD * 4);
    check(code == 5'd5 && half && done && !err && !hold, "manual loads code_in");
    code_in = 5'd27;
    #(PERIOD * 4);
    check(code == 5'd27, "manual follows code_in");
    begin
      int strobes_before;
      strobes_before = strobes;
      pulse_request();
      #(PERIOD * 45);
      check(strobes == strobes_before && code == 5'd27 && done, "cal_req ignored while manual");
    end

    // manual through reset: no search at release
    rst_n = 1'b0;
    #(PERIOD * 2.5);
    rst_n = 1'b1;
    #(PERIOD * 6);
    check(code == 5'd27 && half && done && !hold, "manual at reset release");

    // back to searching, code held until cal_req
    manual = 1'b0;
    #(PERIOD * 6);
    check(code == 5'd27 && done, "code kept after manual falls");
    search(17.5);

    // manual during a search aborts it
    retune(4.2);
    pulse_request();
    #(PERIOD * 10);
    code_in = 5'd11;
    manual = 1'b1;
    #(PERIOD * 4);
    check(code == 5'd11 && half && done && !hold && !strobe, "manual aborts a search");
    manual = 1'b0;

    // reset asserted in the middle of a search
    pulse_request();
    #(PERIOD * 12.3);
    rst_n = 1'b0;
    #1;
    check(code == 5'd13 && half && hold && !done && !strobe, "asynchronous reset during a search");
    #(PERIOD * 3);
    first_search(21.5, 21, 1'b0);

    check(unknown_outputs == 0, $sformatf("%0d unknown outputs", unknown_outputs));
    $fdisplay(STDOUT, "smallest decision margin over the ripple %0.3f deg", smallest_margin);
    $fdisplay(STDOUT, "%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0);
    $finish(0);
  end

  // no summary line on a time-out, so a hung search never reads as a result
  initial begin
    #(PERIOD * 3000);
    $fdisplay(STDOUT, "FAIL: time-out at %0t", $realtime);
    $fatal(0);
  end

endmodule
