// =============================================================================
// sram16x16.sv  real-number model of the 16x16 macro
// =============================================================================
`timescale 1ps / 1fs

module sram16x16_model (
  input  logic        clk,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  input  logic        re,
  input  logic        we,
  input  logic        eval,
  input  logic        acc_load,
  input  logic        acc_rstb,
  output logic [15:0] q
);

  logic [15:0] accumulator;
  logic [15:0] select;
  logic [15:0] fire;
  logic        evaluate, write, read;

  // ---- Mode priority: eval over we over re -------------------------------------
  assign evaluate = eval;
  assign write    = we & ~eval;
  assign read     = re & ~we & ~eval;
  assign select   = 16'b1 << a;
  assign fire     = evaluate ? accumulator : select;

  // ---- Accumulators, cleared by acc_rstb and clocked only with acc_load ---------
  always @(posedge clk or negedge acc_rstb) begin
    if (!acc_rstb) accumulator <= '0;
    else if (acc_load) accumulator <= accumulator | select;
  end

  // ---- Columns -------------------------------------------------------------------
  genvar c;
  generate
    for (c = 0; c < 16; c++) begin : col
      column #(.INDEX(c)) bit_column (
        .clk(clk), .fire(fire), .write(write), .read(read),
        .evaluate(evaluate), .d(d[c]), .q(q[c]));
    end
  endgenerate

  // Stored words, row by row, for benches
  logic [15:0] cells [16];
  generate
    for (c = 0; c < 16; c++) begin : word_bit
      always @* for (int r = 0; r < 16; r++) cells[r][c] = col[c].bit_column.stored[r];
    end
  endgenerate

endmodule
