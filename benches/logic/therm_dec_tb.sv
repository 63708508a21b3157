`timescale 1ns / 1ps

// Self-checking bench for therm_dec: every ordered pair of codes, then a random run with resets
module therm_dec_tb;

  localparam int Period = 10;
  localparam int RandomCycles = 4000;
  localparam int ResetOdds = 40;
  localparam int CycleLimit = 20000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  code = '0;
  logic [63:1] en;

  int failures = 0;
  int checks = 0;
  int resets = 0;
  int cycles = 0;
  integer seed = 1234;

  // Reference pipeline: the code seen by the input rank, and the code that en must show
  int sampled_code = 0;
  int shown_code = 0;

  // Pair coverage at the outputs
  bit covered[64][64];
  int last_shown = -1;

  therm_dec dut (
      .clk,
      .rst_n,
      .code,
      .en
  );

  always #(Period / 2) clk = ~clk;

  // Expected words, built once
  logic [63:1] thermometer[64];

  initial begin
    for (int value = 0; value < 64; value++) begin
      thermometer[value] = '0;
      for (int position = 1; position <= value; position++) thermometer[value][position] = 1'b1;
    end
  end

  task automatic check(string where);
    logic [63:1] expected = thermometer[shown_code];
    checks++;
    if (en !== expected) begin
      failures++;
      last_shown = -1;
      $display("FAIL %t %s: code %0d expected %h got %h", $realtime, where, shown_code, expected, en);
    end
  endtask

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      shown_code <= sampled_code;
      sampled_code <= code;
    end
    cycles++;
    if (cycles > CycleLimit) begin
      $display("therm_dec_tb: stopped after %0d cycles", CycleLimit);
      $finish;
    end
  end

  // Checks after each rising edge and at each falling edge
  always @(posedge clk) begin
    #1 check("after rising edge");
    if (rst_n === 1'b1 && en === thermometer[shown_code]) begin
      if (last_shown >= 0) covered[last_shown][shown_code] = 1'b1;
      last_shown = shown_code;
    end else begin
      last_shown = -1;
    end
  end

  always @(negedge clk) check("at falling edge");

  // Both ranks clear at once, so the model restarts from zero
  task automatic assert_reset();
    rst_n = 1'b0;
    sampled_code = 0;
    shown_code = 0;
    last_shown = -1;
    resets++;
    #1 check("reset asserted");
  endtask

  initial begin
    int held;
    int missing;
    $timeformat(-9, 3, " ns", 12);

    // Release the power-on reset
    repeat (2) @(negedge clk);
    #2 rst_n = 1'b1;

    // Every ordered pair a then b
    for (int first = 0; first < 64; first++) begin
      for (int second = 0; second < 64; second++) begin
        @(negedge clk) code = first;
        @(negedge clk) code = second;
      end
    end
    repeat (2) @(negedge clk);

    // Random codes with resets in either clock phase
    held = 0;
    for (int cycle = 0; cycle < RandomCycles; cycle++) begin
      @(negedge clk);
      code = $unsigned($random(seed)) % 64;
      if (rst_n && $unsigned($random(seed)) % ResetOdds == 0) begin
        if ($random(seed) & 1) #2;
        else begin
          @(posedge clk);
          #3;
        end
        assert_reset();
        held = 1 + $unsigned($random(seed)) % 4;
      end else if (!rst_n) begin
        held--;
        if (held == 0) #2 rst_n = 1'b1;
      end
    end
    if (!rst_n) begin
      @(negedge clk);
      #2 rst_n = 1'b1;
    end
    repeat (3) @(negedge clk);

    missing = 0;
    foreach (covered[first, second]) if (!covered[first][second]) missing++;
    if (missing > 0) begin
      failures += missing;
      $display("FAIL %0d ordered code pairs were never seen at the outputs", missing);
    end
    if (resets < 10) begin
      failures++;
      $display("FAIL only %0d resets were applied", resets);
    end

    $display("checks = %0d", checks);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
