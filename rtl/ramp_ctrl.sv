// Burst ramp sequencer

`timescale 1ns/1ps

module ramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_on,
    input  logic       band_req,
    input  logic [3:0] level,
    input  logic [1:0] ramp_sel,
    input  logic       reg_low,
    output logic       en_pa,
    output logic       band_pa,
    output logic [7:0] code
);

    `include "ramp_levels.svh"

    localparam int STEPS = 16;
    localparam int BAND_WAIT = 32;
    localparam int ENABLE_WAIT = 4;
    localparam int TAIL = 8;

    typedef enum logic [2:0] {IDLE, SETTLE, ENABLE, UP, HOLD, DOWN, FINISH} state_t;

    // Raised-cosine profile in 1/256 of the level's code
    function automatic logic [8:0] profile(input logic [4:0] step);
        case (step)
            5'd1: profile = 9'd2;
            5'd2: profile = 9'd10;
            5'd3: profile = 9'd22;
            5'd4: profile = 9'd37;
            5'd5: profile = 9'd57;
            5'd6: profile = 9'd79;
            5'd7: profile = 9'd103;
            5'd8: profile = 9'd128;
            5'd9: profile = 9'd153;
            5'd10: profile = 9'd177;
            5'd11: profile = 9'd199;
            5'd12: profile = 9'd219;
            5'd13: profile = 9'd234;
            5'd14: profile = 9'd246;
            5'd15: profile = 9'd254;
            5'd16: profile = 9'd256;
            default: profile = 9'd0;
        endcase
    endfunction

    // Last timer value of a step of 1, 4, 16 or 32 cycles
    function automatic logic [4:0] step_end(input logic [1:0] select);
        case (select)
            2'd0: step_end = 5'd0;
            2'd1: step_end = 5'd3;
            2'd2: step_end = 5'd15;
            default: step_end = 5'd31;
        endcase
    endfunction

    // Start every flop at its reset value
    // An asynchronous reset flop clears on the level of rst_n, but a simulator clears it only on an
    // edge, and under d_cosim rst_n is already low at time 0. Without these values en_pa and code
    // would be unknown after a release of rst_n that came before the first clock edge. Synthesis
    // drops the values.
    state_t state = IDLE;
    logic [1:0] tx_sync = 2'b00, reg_sync = 2'b00;
    logic [3:0] level_q = 4'd0;
    logic [1:0] select_q = 2'd0;
    logic [4:0] step = 5'd0, timer = 5'd0;
    logic enable_q = 1'b0;
    logic band_q = 1'b0;
    logic [7:0] code_q = 8'd0;

    logic tx, low, rising;
    logic [4:0] step_last, step_next;
    logic [16:0] product;

    assign tx = tx_sync[1];
    assign low = reg_sync[1];
    assign step_last = step_end(select_q);

    // Scale the profile by the level's code for the next step
    assign rising = tx && (state == ENABLE || state == UP);
    assign step_next = rising ? step + 5'd1 : step - 5'd1;
    assign product = 17'(level_code(level_q)) * 17'(profile(step_next));

    // Synchronise tx_on and reg_low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_sync <= 2'b00;
            reg_sync <= 2'b00;
        end else begin
            tx_sync <= {tx_sync[0], tx_on};
            reg_sync <= {reg_sync[0], reg_low};
        end
    end

    // Load band_pa from band_req while rst_n is low
    // The load is an asynchronous set or clear, so band_pa follows band_req during reset with no
    // clock, and a burst after reset starts in its own band without the band wait.
    logic band_set, band_clear, band_next;
    assign band_set = !rst_n && band_req;
    assign band_clear = !rst_n && !band_req;

    always_ff @(posedge clk or posedge band_set or posedge band_clear) begin
        if (band_clear)
            band_q <= 1'b0;
        else if (band_set)
            band_q <= 1'b1;
        else
            band_q <= band_next;
    end

    assign band_next = (state == IDLE && tx) ? band_req : band_q;

    // Sequence the burst
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            level_q <= 4'd0;
            select_q <= 2'd0;
            step <= 5'd0;
            timer <= 5'd0;
            enable_q <= 1'b0;
            code_q <= 8'd0;
        end else begin
            case (state)
                IDLE: if (tx) begin
                    level_q <= level;
                    select_q <= ramp_sel;
                    timer <= (band_req != band_q) ? 5'(BAND_WAIT - 1) : 5'd0;
                    state <= SETTLE;
                end

                // Wait for the band switches, then for the regulated supply to be low
                // A tx_on that falls here ends the burst before en_pa rises, and band_pa keeps the new band.
                SETTLE: if (!tx)
                    state <= IDLE;
                else if (timer != 5'd0)
                    timer <= timer - 5'd1;
                else if (low) begin
                    enable_q <= 1'b1;
                    step <= 5'd0;
                    timer <= 5'(ENABLE_WAIT - 1);
                    state <= ENABLE;
                end

                ENABLE: if (timer != 5'd0)
                    timer <= timer - 5'd1;
                else if (tx) begin
                    step <= step_next;
                    code_q <= product[15:8];
                    timer <= step_last;
                    state <= UP;
                end else begin
                    timer <= 5'(TAIL - 1);
                    state <= FINISH;
                end

                // Turn at the end of the step in progress when tx_on has fallen
                UP: if (timer != 5'd0)
                    timer <= timer - 5'd1;
                else if (tx && step == 5'(STEPS))
                    state <= HOLD;
                else begin
                    step <= step_next;
                    code_q <= product[15:8];
                    if (!tx && step == 5'd1) begin
                        timer <= 5'(TAIL - 1);
                        state <= FINISH;
                    end else begin
                        timer <= step_last;
                        if (!tx)
                            state <= DOWN;
                    end
                end

                HOLD: if (!tx) begin
                    step <= step_next;
                    code_q <= product[15:8];
                    timer <= step_last;
                    state <= DOWN;
                end

                DOWN: if (timer != 5'd0)
                    timer <= timer - 5'd1;
                else begin
                    step <= step_next;
                    code_q <= product[15:8];
                    if (step == 5'd1) begin
                        timer <= 5'(TAIL - 1);
                        state <= FINISH;
                    end else
                        timer <= step_last;
                end

                FINISH: if (timer != 5'd0)
                    timer <= timer - 5'd1;
                else begin
                    enable_q <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign en_pa = enable_q;
    assign band_pa = band_q;
    assign code = code_q;

endmodule
