`timescale 1ns / 1ps

// Binary-to-thermometer decoder that turns the 6-bit amplitude code into the
// 63 unit-cell enables (en[k] is high when the code is at least k). The code is
// sampled into a 6-bit register on every rising clk edge, and the decoded
// enables are registered on the next edge, so they follow the code by one clock
// and all 63 switch together from flops. rst_n clears both ranks at once.
module therm_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic [63:1] en
);

  logic [5:0]  code_q;
  logic [63:1] en_next;

  // Input rank
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code_q <= '0;
    else        code_q <= code;
  end

  // Decode
  always_comb begin
    for (int k = 1; k <= 63; k++) en_next[k] = (code_q >= k);
  end

  // Output rank
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en <= '0;
    else        en <= en_next;
  end

endmodule

`ifndef SYNTHESIS
// Top for the ngspice d_cosim view (spice/therm_dec.spice). The ivlng bridge
// carries every port in one 32-bit word and spins forever on a wider one, so we
// split en into three 21-bit ports. Yosys defines SYNTHESIS and never sees this,
// while Icarus takes it as the root when nothing else is compiled with the file.
module therm_dec_cosim (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [5:0]   code,
    output logic [63:43] en_high,
    output logic [42:22] en_middle,
    output logic [21:1]  en_low
);

  therm_dec decoder (
      .clk,
      .rst_n,
      .code,
      .en({en_high, en_middle, en_low})
  );

endmodule
`endif
