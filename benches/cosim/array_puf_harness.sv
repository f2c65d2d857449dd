// ==============================================================================
// array_puf_harness.sv  bench side of the sequencer co-simulation
// ==============================================================================
`timescale 1ns / 1ps

// ngspice's Icarus shim maps each port to one d_cosim vector, most significant
// bit first, and handles at most 32 bits a port.
module array_puf_harness (
    input  logic [16:0] from_spice,    // {clk, q[15:0]}
    output logic [26:0] to_spice       // {done, tdo, macro word}
);

    localparam int ROWS      = 16;
    localparam int BITS      = 2 * ROWS;
    localparam int MAX_BENCH = 32;

    // Macro word: {acc_rstb, acc_load, eval, we, re, a[3:0], d[15:0]}
    localparam logic [24:0] IDLE = 25'h1000000;

    logic        clk;
    logic [15:0] q;

    assign {clk, q} = from_spice;

    // ---- Plan from the deck ----------------------------------------------------
    // Plusargs are lower case because ngspice folds the case of sim_args.
    string           challenge_text;
    logic [0:BITS-1] serial;           // shift order, row 0 off bit first
    int              start_cycle;
    int              bench_cycles;
    logic [24:0]     bench_word [MAX_BENCH];

    initial begin
        if (!$value$plusargs("challenge=%s", challenge_text) || challenge_text.len() != ROWS)
            $fatal(1, "array_puf_harness: +challenge= needs %0d digits, row 0 first", ROWS);
        for (int row = 0; row < ROWS; row++) begin
            int value;
            value = challenge_text[row] - "0";
            if (value < 0 || value > 3)
                $fatal(1, "array_puf_harness: row %0d of +challenge= is not 0 to 3", row);
            serial[2 * row]     = value[1];
            serial[2 * row + 1] = value[0];
        end

        if (!$value$plusargs("start=%d", start_cycle) || start_cycle < 2)
            $fatal(1, "array_puf_harness: +start= needs a cycle of 2 or later");

        if (!$value$plusargs("cycles=%d", bench_cycles) || bench_cycles < 0 || bench_cycles > MAX_BENCH)
            $fatal(1, "array_puf_harness: +cycles= needs 0 to %0d", MAX_BENCH);
        for (int k = 0; k < bench_cycles; k++) begin
            logic [24:0] word;
            if (!$value$plusargs($sformatf("cycle%0d=%%h", k), word))
                $fatal(1, "array_puf_harness: +cycle%0d= is missing", k);
            bench_word[k] = word;
        end
    end

    // ---- Cycle count -----------------------------------------------------------
    // Cycle c opens on the c-th falling edge of clk, like the deck's cycle table.
    // The shim sets clk from x to 0 at time 0, which is a falling edge, so only
    // edges after the first rising one count.
    int   cycle = 0;
    logic clock_seen = 1'b0;

    always @(posedge clk)
        clock_seen <= 1'b1;

    always @(negedge clk)
        if (clock_seen)
            cycle <= cycle + 1;

    // ---- Tester side -----------------------------------------------------------
    logic rst_n, tm_en, start, tdi;
    logic tdo, busy, done;

    assign rst_n = cycle >= 1;
    assign tm_en = cycle >= 1;
    assign start = cycle == start_cycle;
    assign tdi   = cycle > start_cycle && cycle <= start_cycle + BITS
                 ? serial[cycle - start_cycle - 1] : 1'b0;

    // ---- Sequencer -------------------------------------------------------------
    logic [3:0]  a;
    logic [15:0] d;
    logic        re, we, eval, acc_load, acc_rstb;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tm_en    (tm_en),
        .start    (start),
        .tdi      (tdi),
        .tdo      (tdo),
        .busy     (busy),
        .done     (done),
        .a        (a),
        .d        (d),
        .re       (re),
        .we       (we),
        .eval     (eval),
        .acc_load (acc_load),
        .acc_rstb (acc_rstb),
        .q        (q)
    );

    // ---- Bench cycles after done -----------------------------------------------
    // The bench takes the macro on the first falling edge that sees done and
    // plays its own cycles from there, launched on the falling edge as well.
    logic        bench_owns = 1'b0;
    int          bench_index = 0;
    logic [24:0] bench_now = IDLE;

    always @(negedge clk)
        if (done || bench_owns) begin
            bench_owns  <= 1'b1;
            bench_index <= bench_index + 1;
            bench_now   <= bench_index < bench_cycles ? bench_word[bench_index] : IDLE;
        end

    // ---- Macro side ------------------------------------------------------------
    logic        sequencer_owns;
    logic [24:0] sequencer_word;
    logic [24:0] macro_word;

    assign sequencer_owns = cycle >= start_cycle && !bench_owns;
    assign sequencer_word = {acc_rstb, acc_load, eval, we, re, a, d};
    assign macro_word     = bench_owns ? bench_now : sequencer_owns ? sequencer_word : IDLE;
    assign to_spice       = {done, tdo, macro_word};

endmodule
