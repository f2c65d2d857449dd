// ==============================================================================
// sequencer_tb.sv  self-checking testbench of sequencer and macro model
// ==============================================================================
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD   = 20.0;
    localparam int  ROWS     = 16;
    localparam int  BITS     = 2 * ROWS;
    localparam int  UNBIASED = 200;
    localparam int  RANDOM   = 50;
    localparam int  TIMEOUT  = 100;
    localparam int  REPORTED = 30;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        tm_en = 1'b0;
    logic        start = 1'b0;
    logic        tdi   = 1'b0;
    logic        tdo, busy, done;
    logic [3:0]  a;
    logic [15:0] d, q;
    logic        re, we, eval, acc_load, acc_rstb;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (
        .clk, .rst_n, .tm_en, .start, .tdi, .tdo, .busy, .done,
        .a, .d, .re, .we, .eval, .acc_load, .acc_rstb, .q
    );

    sram16x16_model macro (
        .clk, .a, .d, .re, .we, .eval, .acc_load, .acc_rstb, .q
    );

    // ---- Results -----------------------------------------------------------------
    int failures     = 0;
    int worst_cycles = 0;
    int runs         = 0;
    int seed         = 2026;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %t: %s", $time, message);
    endtask

    // ---- State of the present run ------------------------------------------------
    // Row r holds c = 2 * off + fill in bits 2r+1:2r.
    typedef logic [BITS-1:0] challenge_t;

    challenge_t  challenge;
    bit          in_run = 0;
    int          writes, evaluations, clears;
    bit          response_seen;
    logic [15:0] model_response;

    task automatic begin_run(input challenge_t values);
        challenge     = values;
        writes        = 0;
        evaluations   = 0;
        clears        = 0;
        response_seen = 0;
    endtask

    function automatic logic [15:0] fill_word(input int row);
        return {16{challenge[2 * row]}};
    endfunction

    function automatic logic [15:0] active_rows();
        logic [15:0] mask;
        for (int row = 0; row < ROWS; row++)
            mask[row] = !challenge[2 * row + 1];
        return mask;
    endfunction

    // Icarus returns 1 from $isunknown on a concatenation after its first call,
    // so unknown bits are found by reduction instead.
    function automatic bit unknown(input logic [63:0] value);
        return (^value) === 1'bx;
    endfunction

    // ---- Macro inputs at every rising edge ---------------------------------------
    always @(posedge clk) if (rst_n) begin
        if (unknown({a, d, re, we, eval, acc_load, acc_rstb}))
            fail("unknown macro input");
        if (int'(re) + int'(we) + int'(eval) > 1)
            fail($sformatf("modes at once: re %b we %b eval %b", re, we, eval));
        if (re === 1'b1)
            fail("read in the test sequence");
        if (!in_run && (we !== 1'b0 || eval !== 1'b0 || acc_load !== 1'b0 || acc_rstb !== 1'b1))
            fail("macro access outside a run");

        if (in_run) begin
            if (acc_rstb === 1'b0) begin
                clears++;
                if (writes > 0) fail("accumulators cleared after a write");
            end
            if (acc_load === 1'b1 && we !== 1'b1)
                fail("acc_load without a write");
            if (we === 1'b1) begin
                if (a !== 4'(writes))
                    fail($sformatf("write %0d went to row %0d", writes, a));
                if (evaluations > 0)
                    fail("write after the evaluation");
                writes++;
            end
            if (eval === 1'b1) begin
                if (writes != ROWS)
                    fail($sformatf("evaluation after %0d writes", writes));
                evaluations++;
            end
        end
    end

    // ---- Rows and accumulators just before the evaluation ------------------------
    always @(negedge clk) begin
        #1;
        if (in_run && eval === 1'b1) begin
            for (int row = 0; row < ROWS; row++)
                if (macro.cells[row] !== fill_word(row))
                    fail($sformatf("row %0d holds %h, fill %h", row, macro.cells[row], fill_word(row)));
            if (macro.accumulator !== active_rows())
                fail($sformatf("accumulator %h, active rows %h", macro.accumulator, active_rows()));
        end
    end

    // ---- Model response after the evaluation -------------------------------------
    always @(posedge clk) if (in_run && eval === 1'b1) begin
        @(negedge clk);
        model_response = q;
        response_seen  = 1;
    end

    // ---- One challenge through the serial port -----------------------------------
    // Outputs are read on the falling edge, half a cycle after their launch, which
    // gives the values a tester clocked on the next rising edge would take.
    task automatic run_challenge(input challenge_t values, input bit noisy_start);
        logic [BITS-1:0] bits;
        logic [ROWS-1:0] history;
        logic            last_tdo;
        bit              finished;
        int              cycles;

        begin_run(values);
        for (int row = 0; row < ROWS; row++) begin
            bits[2 * row]     = values[2 * row + 1];
            bits[2 * row + 1] = values[2 * row];
        end
        history       = '0;
        finished      = 0;

        @(negedge clk);
        if (busy !== 1'b0)
            fail("busy before start");
        start  = 1'b1;
        tdi    = 1'($random(seed));
        in_run = 1;

        for (int k = 0; k < TIMEOUT && !finished; k++) begin
            @(negedge clk);
            history = {tdo, history[ROWS-1:1]};
            if (done === 1'b1) begin
                finished = 1;
                cycles   = k + 1;
                if (busy !== 1'b0) fail("busy still high with done");
            end else if (busy !== 1'b1 || done !== 1'b0) begin
                fail($sformatf("busy %b done %b in cycle %0d of the run", busy, done, k + 1));
            end
            start = finished ? 1'b0 : noisy_start & 1'($random(seed));
            tdi   = k < BITS ? bits[k] : 1'($random(seed));
        end
        in_run = 0;

        if (!finished) begin
            fail($sformatf("no done within %0d cycles", TIMEOUT));
            worst_cycles = TIMEOUT + 1;
            tm_en = 1'b0;
            repeat (3) @(negedge clk);
            tm_en = 1'b1;
            return;
        end

        runs++;
        if (cycles > worst_cycles) worst_cycles = cycles;
        if (clears != 1)       fail($sformatf("%0d accumulator clears", clears));
        if (writes != ROWS)    fail($sformatf("%0d writes", writes));
        if (evaluations != 1)  fail($sformatf("%0d evaluations", evaluations));
        if (!response_seen)    fail("no model response");
        if (unknown(history) || history !== model_response)
            fail($sformatf("response on tdo %h, model q %h", history, model_response));

        // done holds and tdo keeps the last bit until the next start
        last_tdo = tdo;
        @(negedge clk);
        if (done !== 1'b1 || busy !== 1'b0 || tdo !== last_tdo)
            fail($sformatf("after the run: done %b busy %b tdo %b", done, busy, tdo));
    endtask

    // ---- Challenges --------------------------------------------------------------
    function automatic challenge_t unbiased_four();
        challenge_t  values;
        int          order [ROWS];
        for (int row = 0; row < ROWS; row++) order[row] = row;
        for (int row = ROWS - 1; row > 0; row--) begin
            int pick, swap;
            pick = $unsigned($random(seed)) % (row + 1);
            swap = order[row];
            order[row]  = order[pick];
            order[pick] = swap;
        end
        for (int row = 0; row < ROWS; row++) values[2 * row +: 2] = {1'b1, 1'($random(seed))};
        for (int i = 0; i < 4; i++) values[2 * order[i] +: 2] = {1'b0, i < 2 ? 1'b1 : 1'b0};
        return values;
    endfunction

    function automatic challenge_t uniform(input int kind);
        challenge_t values;
        for (int row = 0; row < ROWS; row++)
            case (kind)
                0: values[2 * row +: 2] = 2'd2;
                1: values[2 * row +: 2] = 2'd3;
                2: values[2 * row +: 2] = 2'd0;
                3: values[2 * row +: 2] = 2'd1;
                4: values[2 * row +: 2] = 2'(row % 2);
                5: values[2 * row +: 2] = 2'(row % 4);
                6: values[2 * row +: 2] = 2'(3 - row % 4);
                7: values[2 * row +: 2] = row == ROWS - 1 ? 2'd1 : 2'd2;
                8: values[2 * row +: 2] = row == 0 ? 2'd0 : 2'd3;
                default: values[2 * row +: 2] = 2'($random(seed));
            endcase
        return values;
    endfunction

    // ---- Sequence ----------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // start is ignored outside test mode
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (5) begin
            @(negedge clk);
            if (busy !== 1'b0 || done !== 1'b0) fail("run started with tm_en low");
        end
        tm_en = 1'b1;

        // edge cases
        for (int kind = 0; kind < 9; kind++)
            run_challenge(uniform(kind), 0);

        // unbiased four-row challenges, start toggling during every other run
        for (int i = 0; i < UNBIASED; i++)
            run_challenge(unbiased_four(), i % 2);

        // any row values
        for (int i = 0; i < RANDOM; i++)
            run_challenge(uniform(-1), 0);

        // tm_en dropped during the writes, then a full run
        begin_run(uniform(5));
        @(negedge clk);
        start  = 1'b1;
        in_run = 1;
        @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);
        tm_en = 1'b0;
        repeat (2) @(negedge clk);
        in_run = 0;
        if (busy !== 1'b0 || done !== 1'b0) fail("run not abandoned with tm_en low");
        repeat (3) @(negedge clk);
        tm_en = 1'b1;
        run_challenge(unbiased_four(), 0);

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $display("cycles = %0d", worst_cycles);
        $finish;
    end

    initial begin
        #(PERIOD * 100000);
        $fatal(1, "testbench did not finish");
    end

endmodule
