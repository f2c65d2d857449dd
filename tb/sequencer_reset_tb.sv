// ==============================================================================
// sequencer_reset_tb.sv  unknown outputs after reset with random inputs
// ==============================================================================
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD  = 20.0;
    localparam int  RESETS  = 40;
    localparam int  OUTPUTS = 28;

    logic        clk = 1'b0;
    logic        rst_n, tm_en, start, tdi;
    logic [15:0] q;
    logic        tdo, busy, done;
    logic [3:0]  a;
    logic [15:0] d;
    logic        re, we, eval, acc_load, acc_rstb;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (
        .clk, .rst_n, .tm_en, .start, .tdi, .tdo, .busy, .done,
        .a, .d, .re, .we, .eval, .acc_load, .acc_rstb, .q
    );

    // ---- Outputs sampled every nanosecond once reset is first asserted ----------
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    bit                 armed   = 0;
    int                 samples = 0;

    assign outputs = {tdo, busy, done, a, d, re, we, eval, acc_load, acc_rstb};

    initial begin
        #0.5;
        forever begin
            if (armed) begin
                samples++;
                for (int i = 0; i < OUTPUTS; i++)
                    if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                        if (!unknown[i])
                            $display("UNKNOWN %t: output bit %0d is %b", $time, i, outputs[i]);
                        unknown[i] = 1'b1;
                    end
            end
            #1;
        end
    end

    // ---- Macro stand-in for q ----------------------------------------------------
    // q stays unknown until the first evaluation, as the macro's output latch
    // does after power-up, so only the capture after an evaluation may take it.
    int seed = 2026;
    int evaluations = 0;
    int runs = 0;

    always @(posedge clk) if (eval === 1'b1) begin
        evaluations++;
        #3 q = 16'($random(seed));
    end

    logic done_before = 1'b0;

    always @(posedge clk) begin
        if (done === 1'b1 && done_before !== 1'b1) runs++;
        done_before = done;
    end

    // ---- Random inputs between resets at random times ----------------------------
    task automatic unknown_inputs();
        tm_en = 1'bx;
        start = 1'bx;
        tdi   = 1'bx;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'bx;
        unknown_inputs();
        q = 'x;
        #3.3;

        for (int episode = 0; episode < RESETS; episode++) begin
            int cycles;
            bit dropping;

            rst_n = 1'b0;
            unknown_inputs();
            armed = 1;
            repeat (1 + $unsigned($random(seed)) % 4) @(posedge clk);
            #($unsigned($random(seed)) % 200 / 10.0);

            // inputs known from the release on, tm_en dropped in some episodes
            rst_n    = 1'b1;
            tm_en    = 1'b1;
            start    = 1'($random(seed));
            tdi      = 1'($random(seed));
            cycles   = 50 + $unsigned($random(seed)) % 400;
            dropping = episode % 3 == 2;
            repeat (cycles) begin
                @(negedge clk);
                tm_en = !dropping || $unsigned($random(seed)) % 64 != 0;
                start = $unsigned($random(seed)) % 8 == 0;
                tdi   = 1'($random(seed));
            end
            #($unsigned($random(seed)) % 200 / 10.0);
        end

        rst_n = 1'b0;
        repeat (3) @(posedge clk);

        $display("samples = %0d", samples);
        $display("evaluations = %0d", evaluations);
        $display("completed runs = %0d", runs);
        if (runs < RESETS / 4)
            $fatal(1, "too few complete runs to judge the outputs (%0d)", runs);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
