`timescale 1ns/1ps

module cal_fsm_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam int STDOUT = 32'h8000_0001;
  localparam int RESETS = 12;
  localparam int REPORTED = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic cal_req;
  logic manual;
  logic [4:0] code_in;
  logic decision;
  logic [4:0] code;
  logic half, strobe, hold, done, err;

  int seed = 29;
  int resets = 0;
  int samples = 0;
  int unknown_outputs = 0;
  bit checking = 1'b0;
  real crossing = 13.3;

  cal_fsm dut (
    .clk(clk), .rst_n(rst_n), .cal_req(cal_req), .manual(manual), .code_in(code_in),
    .decision(decision), .code(code), .half(half), .strobe(strobe), .hold(hold),
    .done(done), .err(err)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator
  // Its output is unknown from reset until it is first strobed, so a search that uses a
  // decision it has not asked for turns the code unknown.
  always @(posedge strobe)
    decision = (code + 0.5 * half) < crossing;

  always @(negedge rst_n)
    decision = 1'bx;

  // every output, on every clock edge and every change
  task automatic sample;
    samples++;
    if (^code === 1'bx) count("code", code);
    if (^half === 1'bx) count("half", half);
    if (^strobe === 1'bx) count("strobe", strobe);
    if (^hold === 1'bx) count("hold", hold);
    if (^done === 1'bx) count("done", done);
    if (^err === 1'bx) count("err", err);
  endtask

  task automatic count(input string name, input logic [4:0] value);
    unknown_outputs++;
    if (unknown_outputs <= REPORTED)
      $fdisplay(STDOUT, "unknown output at %0t: %s %b", $realtime, name, value);
  endtask

  always @(clk or code or half or strobe or hold or done or err)
    if (checking) sample();

  // inputs unknown, then known a little before the release
  task automatic release_after(input real low_periods);
    #(PERIOD * (low_periods - 0.6));
    cal_req = 1'b0;
    manual = 1'b0;
    #(PERIOD * 0.6);
    rst_n = 1'b1;
  endtask

  task automatic request;
    #(PERIOD * 0.37) cal_req = 1'b1;
    #(PERIOD * 1.5) cal_req = 1'b0;
  endtask

  initial begin
    // reset at time 0
    // The nonblocking assignment lands after every process has reached its event control, so
    // the x to 0 step of rst_n is seen as an edge. Checking starts 1 ps later, once the
    // reset has been taken.
    rst_n <= 1'b0;
    resets++;
    #0.001 checking = 1'b1;
    release_after(3.3 + $dist_uniform(seed, 0, 1000) / 1000.0);
    wait (done);

    // resets at random times in a search, with the inputs unknown ahead of them
    repeat (RESETS) begin
      real delay, lead, low;
      crossing = $dist_uniform(seed, 150, 3050) / 100.0;
      request();
      wait (!done);
      delay = $dist_uniform(seed, 0, 36_000) / 1000.0;
      lead = $dist_uniform(seed, 0, 2_000) / 1000.0;
      low = $dist_uniform(seed, 1_200, 4_000) / 1000.0;
      #(PERIOD * delay);
      cal_req = 1'bx;
      code_in = 5'bx;
      #(PERIOD * lead);
      rst_n = 1'b0;
      resets++;
      manual = 1'bx;
      release_after(low);
      wait (done);
    end

    // a reset in manual, with code_in known
    code_in = 5'd9;
    manual = 1'b1;
    #(PERIOD * 4.2);
    rst_n = 1'b0;
    resets++;
    #(PERIOD * 2.3);
    rst_n = 1'b1;
    #(PERIOD * 5);
    manual = 1'b0;
    crossing = 18.6;
    request();
    wait (!done);
    wait (done);
    #(PERIOD * 3);

    $fdisplay(STDOUT, "unknown_outputs = %0d in %0d samples after %0d resets", unknown_outputs, samples, resets);
    if (unknown_outputs != 0) $fatal(0);
    $finish(0);
  end

  // no summary line on a time-out
  initial begin
    #(PERIOD * 2000);
    $fdisplay(STDOUT, "FAIL: time-out at %0t", $realtime);
    $fatal(0);
  end

endmodule
