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

  // filter and detector model
  // The decision is taken on the strobe. A code that has not yet settled for 5.3 us gives
  // the wrong answer, so a search that strobes too early fails.
  real crossing = 13.3;
  int stuck = -1;
  realtime last_change = 0;
  logic model_decision = 1'b0;

  always @(code or half) last_change = $realtime;

  always @(posedge strobe) begin
    strobes++;
    if (stuck >= 0) model_decision = stuck[0];
    else if ($realtime - last_change < SETTLE) model_decision = ~((code + 0.5 * half) < crossing);
    else model_decision = (code + 0.5 * half) < crossing;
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
    int strobes_before;
    bit hold_seen_low;
    crossing = target;
    expected = $floor(target);
    strobes_before = strobes;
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
    check(!hold_seen_low, "hold fell during the search");
    check(!hold, "hold still high after the search");
  endtask

  // one search with the decision stuck, which must restore the code
  task automatic stuck_search(input int level);
    logic [4:0] previous;
    previous = code;
    stuck = level;
    pulse_request();
    wait (!done);
    wait (done);
    #(PERIOD / 4);
    check(err && code == previous && half,
      $sformatf("decision stuck at %0d: err %b, code %0d, expected %0d", level, err, code, previous));
    stuck = -1;
  endtask

  realtime release_time;
  realtime done_time;
  real offsets[6] = '{0.1, 0.5, 0.9, -0.1, -0.5, -0.9};
  int bases[3] = '{13, 6, 24};

  initial begin
    // reset with no clock edge yet
    #1 rst_n = 1'b0;
    checking_unknowns = 1'b1;
    #10;
    check(^outputs !== 1'bx, "outputs known under reset before a clock edge");
    check(code == 5'd13 && hold && !done && !err && !strobe, "reset values");

    // first search after reset release
    #(PERIOD * 3.3);
    crossing = 13.3;
    rst_n = 1'b1;
    release_time = $realtime;
    check(hold, "hold high at reset release");
    wait (done);
    done_time = $realtime;
    check(done_time - release_time >= 41.9 * PERIOD && done_time - release_time <= 43.0 * PERIOD,
      $sformatf("done after %0.2f us", (done_time - release_time) / 1000.0));
    #(PERIOD / 4);
    check(code == 5'd13 && half && !err && !hold, "first search lands on code 13");
    check(strobes == 5, "five strobes in the first search");

    // nearest code on both sides of several codes
    foreach (bases[b])
      foreach (offsets[o])
        search(bases[b] + offsets[o]);

    // code held between searches
    begin
      logic [4:0] kept;
      kept = code;
      crossing = 3.5;
      #(PERIOD * 20);
      check(code == kept && done && strobes % 5 == 0, "code held with no request");
    end

    // stuck decisions restore the code held before the search
    search(20.4);
    stuck_search(1);
    stuck_search(0);
    search(9.6);
    stuck_search(0);

    // stuck decision after reset restores code 13
    rst_n = 1'b0;
    #(PERIOD * 2.2);
    check(code == 5'd13 && hold && !done, "reset during idle");
    stuck = 1;
    rst_n = 1'b1;
    wait (done);
    #(PERIOD / 4);
    check(err && code == 5'd13 && half, "stuck high after reset restores code 13");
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
    crossing = 4.2;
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
    check(code == 5'd13 && hold && !done && !strobe, "asynchronous reset during a search");
    #(PERIOD * 3);
    rst_n = 1'b1;
    crossing = 21.5;
    wait (done);
    #(PERIOD / 4);
    check(code == 5'd21 && !err, "search after reset in a search");

    check(unknown_outputs == 0, $sformatf("%0d unknown outputs", unknown_outputs));
    $fdisplay(STDOUT, "unknown_outputs = %0d", unknown_outputs);
    $fdisplay(STDOUT, "%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0);
    $finish(0);
  end

  initial begin
    #(PERIOD * 3000);
    $fdisplay(STDOUT, "FAIL: time-out");
    $fdisplay(STDOUT, "%0d passed, %0d failed", passed, failed + 1);
    $fatal(0);
  end

endmodule
