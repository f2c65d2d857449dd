// ==============================================================================
// sequencer.sv  test-mode sequencer of the bitline PUF
// ==============================================================================

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tm_en,
    input  logic        start,
    input  logic        tdi,
    output logic        tdo,
    output logic        busy,
    output logic        done,

    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        re,
    output logic        we,
    output logic        eval,
    output logic        acc_load,
    output logic        acc_rstb,
    input  logic [15:0] q
);

    localparam int ROWS = 16;
    localparam int BITS = 2 * ROWS;

    typedef enum logic [2:0] {
        IDLE,
        SHIFT_IN,
        WRITE,
        EVALUATE,
        CAPTURE,
        SHIFT_OUT
    } state_t;

    state_t          state;
    logic [4:0]      count;
    logic [BITS-1:0] challenge;
    logic [ROWS-1:0] response;
    logic [ROWS-1:0] sample;
    logic [1:0]      reset_sync;
    logic            reset_n;

    // ---- Reset synchronizer ------------------------------------------------------
    // Asserts at once and releases on the second rising edge, so no flop of
    // either clock edge leaves reset close to its own edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ---- Serial side and state, rising edge --------------------------------------
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state     <= IDLE;
            count     <= '0;
            challenge <= '0;
            response  <= '0;
            tdo       <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else if (!tm_en) begin
            state <= IDLE;
            count <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state <= SHIFT_IN;
                        count <= '0;
                        busy  <= 1'b1;
                        done  <= 1'b0;
                    end

                // Row 0 arrives first, so after 32 bits row r sits at bits 2r+1:2r
                SHIFT_IN: begin
                    challenge <= {tdi, challenge[BITS-1:1]};
                    count     <= count + 1'b1;
                    if (count == 5'(BITS - 1)) begin
                        state <= WRITE;
                        count <= '0;
                    end
                end

                // Each write moves the next row down to bits 1:0
                WRITE: begin
                    challenge <= challenge >> 2;
                    count     <= count + 1'b1;
                    if (count == 5'(ROWS - 1)) begin
                        state <= EVALUATE;
                        count <= '0;
                    end
                end

                EVALUATE:
                    state <= CAPTURE;

                CAPTURE: begin
                    state    <= SHIFT_OUT;
                    count    <= '0;
                    tdo      <= sample[0];
                    response <= sample >> 1;
                end

                // done rises with the last response bit on tdo
                SHIFT_OUT: begin
                    tdo      <= response[0];
                    response <= response >> 1;
                    count    <= count + 1'b1;
                    if (count == 5'(ROWS - 2)) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

    // ---- Macro side, falling edge ------------------------------------------------
    // The macro samples these on the next rising edge, half a cycle later,
    // and its self-timed access starts there.
    logic row_off;
    logic row_fill;

    assign row_off  = challenge[0];
    assign row_fill = challenge[1];

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            a        <= '0;
            d        <= '0;
            re       <= 1'b0;
            we       <= 1'b0;
            eval     <= 1'b0;
            acc_load <= 1'b0;
            acc_rstb <= 1'b1;
        end else begin
            a        <= state == WRITE ? count[3:0] : 4'd0;
            d        <= state == WRITE ? {ROWS{row_fill}} : '0;
            re       <= 1'b0;
            we       <= state == WRITE;
            eval     <= state == EVALUATE;
            acc_load <= state == WRITE && !row_off;
            acc_rstb <= !(state == SHIFT_IN && count == '0);
        end

    // ---- Response capture, falling edge after the evaluation ---------------------
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)              sample <= '0;
        else if (state == CAPTURE) sample <= q;

endmodule
