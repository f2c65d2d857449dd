// =============================================================================
// model_driver.sv  drives the macro model through the model bench's challenges
// =============================================================================
`timescale 1ps / 1fs

module model_driver;

  logic        clk = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic        re = 1'b0, we = 1'b0, eval = 1'b0, acc_load = 1'b0, acc_rstb = 1'b0;
  wire  [15:0] q;

  sram16x16_model macro (.*);

  // 50 MHz, inputs change on the falling edge
  always #10000 clk = ~clk;

  task automatic cycle();
    @(posedge clk);
    @(negedge clk);
  endtask

  task automatic idle();
    {re, we, eval, acc_load} = '0;
    acc_rstb = 1'b1;
  endtask

  string challenge_path, out_path, text;
  integer challenges, out, k;

  initial begin
    if (!$value$plusargs("challenges=%s", challenge_path)) $fatal(1, "driver: +challenges=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "driver: +out=FILE");
    challenges = $fopen(challenge_path, "r");
    if (challenges == 0) $fatal(1, "driver: can't open %s", challenge_path);
    out = $fopen(out_path, "w");
    @(negedge clk);
    k = 0;

    // ---- Challenges: reset, write and load each active row, evaluate ----------
    while ($fscanf(challenges, "%s", text) == 1) begin
      if (text.len() != 16) $fatal(1, "driver: challenge %0d is not 16 rows", k);
      idle();
      acc_rstb = 1'b0;
      cycle();
      for (int row = 0; row < 16; row++) begin
        int value;
        value = text[row] - "0";
        if (value < 0 || value > 3) $fatal(1, "driver: bad row value in challenge %0d", k);
        if (value < 2) begin
          idle();
          a = row;
          d = {16{value[0]}};
          we = 1'b1;
          acc_load = 1'b1;
          cycle();
        end
      end
      idle();
      eval = 1'b1;
      cycle();
      idle();
      cycle();
      $fwrite(out, "evaluation %0d ", k);
      for (int c = 0; c < 16; c++) $fwrite(out, "%0d", q[c]);
      `define SPLIT(c) $fwrite(out, " %g", macro.col[c].bit_column.dv_sae);
      `SPLIT(0) `SPLIT(1) `SPLIT(2) `SPLIT(3) `SPLIT(4) `SPLIT(5) `SPLIT(6) `SPLIT(7)
      `SPLIT(8) `SPLIT(9) `SPLIT(10) `SPLIT(11) `SPLIT(12) `SPLIT(13) `SPLIT(14) `SPLIT(15)
      $fwrite(out, "\n");
      k++;
    end

    // ---- Far row: write and read 1s, then 0s ------------------------------------
    for (int value = 1; value >= 0; value--) begin
      idle();
      a = 4'd15;
      d = {16{value[0]}};
      we = 1'b1;
      cycle();
      idle();
      a = 4'd15;
      re = 1'b1;
      cycle();
      idle();
      cycle();
      $fwrite(out, "access saq %s", value ? "one" : "zero");
      `define ACCESS(c) $fwrite(out, " %g", macro.col[c].bit_column.t_access);
      `ACCESS(0) `ACCESS(1) `ACCESS(2) `ACCESS(3) `ACCESS(4) `ACCESS(5) `ACCESS(6) `ACCESS(7)
      `ACCESS(8) `ACCESS(9) `ACCESS(10) `ACCESS(11) `ACCESS(12) `ACCESS(13) `ACCESS(14) `ACCESS(15)
      $fwrite(out, "\n");
      $fwrite(out, "access q %s", value ? "one" : "zero");
      `define ACCESS_Q(c) $fwrite(out, " %g", macro.col[c].bit_column.t_access_q);
      `ACCESS_Q(0) `ACCESS_Q(1) `ACCESS_Q(2) `ACCESS_Q(3) `ACCESS_Q(4) `ACCESS_Q(5) `ACCESS_Q(6) `ACCESS_Q(7)
      `ACCESS_Q(8) `ACCESS_Q(9) `ACCESS_Q(10) `ACCESS_Q(11) `ACCESS_Q(12) `ACCESS_Q(13) `ACCESS_Q(14) `ACCESS_Q(15)
      $fwrite(out, "\n");
      if (q !== {16{value[0]}}) $fatal(1, "driver: far row read %h", q);
    end
    $fclose(out);
    $finish;
  end

endmodule
