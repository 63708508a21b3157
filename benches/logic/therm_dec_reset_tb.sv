`timescale 1ns / 1ps

// Reset of therm_dec from unknown inputs: every output must be a known 0 under reset and known after it
module therm_dec_reset_tb;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [5:0]  code = 'x;
  logic [63:1] en;

  logic [63:1] unknown_seen = '0;
  int failures = 0;
  int checks = 0;

  therm_dec dut (
      .clk,
      .rst_n,
      .code,
      .en
  );

  // A bit that is x or z is counted once as unknown, and a known bit that differs is a failure.
  // Icarus 13 returns 1 from $isunknown(en[position]) for every variable index, so each bit is
  // tested with === and the whole word with $isunknown, and the two must agree.
  task automatic check(string where, logic [63:1] expected);
    logic [63:1] unknown = '0;
    logic [63:1] wrong = '0;
    checks++;
    for (int position = 1; position <= 63; position++) begin
      if (en[position] === 1'bx || en[position] === 1'bz) unknown[position] = 1'b1;
      else if (en[position] !== expected[position]) wrong[position] = 1'b1;
    end
    if ($isunknown(en) !== (unknown != '0)) begin
      failures++;
      $display("FAIL %t %s: bitwise and whole-word unknown tests disagree on %h", $realtime, where, en);
    end
    if (unknown != '0)
      $display("UNKNOWN %t %s: code %b expected %h got %h", $realtime, where, code, expected, en);
    if (wrong != '0) begin
      failures++;
      $display("FAIL %t %s: code %b expected %h got %h", $realtime, where, code, expected, en);
    end
    unknown_seen |= unknown;
  endtask

  task automatic clock_cycle(string where, logic [63:1] expected);
    #5 clk = 1'b1;
    #1 check(where, expected);
    #4 clk = 1'b0;
    #1 check(where, expected);
  endtask

  // Release with a known code: the enables stay low for the first edge and follow on the second
  task automatic release_with(int value);
    code = value;
    #2 rst_n = 1'b1;
    #1 check("reset released", '0);
    clock_cycle("first edge after release", '0);
    clock_cycle("second edge after release", thermometer(value));
  endtask

  function automatic logic [63:1] thermometer(int value);
    logic [63:1] word = '0;
    for (int position = 1; position <= value; position++) word[position] = 1'b1;
    return word;
  endfunction

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // Power-up with every input unknown, not checked
    #20;

    // Reset asserted while clk and code are still unknown
    rst_n = 1'b0;
    #1 check("reset asserted, clk unknown", '0);
    repeat (4) #5 check("reset held, clk unknown", '0);

    // Clock leaving x in both directions, then toggling, code still unknown
    clk = 1'b1;
    #1 check("clk from x to 1", '0);
    #4 clk = 1'bx;
    #1 check("clk from 1 to x", '0);
    #4 clk = 1'b0;
    #1 check("clk from x to 0", '0);
    repeat (4) clock_cycle("reset held, code unknown", '0);

    // Release with a known code
    release_with(37);
    code = 6'd5;
    clock_cycle("running", thermometer(37));
    clock_cycle("running", thermometer(5));

    // Unknown code while running fills both ranks with x, not checked
    code = 'x;
    repeat (3) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end

    // Reset out of that unknown state
    #2 rst_n = 1'b0;
    #1 check("reset asserted from unknown state", '0);
    repeat (2) clock_cycle("reset held, code unknown", '0);
    release_with(63);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
