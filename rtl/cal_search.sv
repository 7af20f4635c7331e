// Binary search of the tank code on the sign of the detector slope.

`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       load,
    input  logic [3:0] code_in,
    input  logic [2:0] pwr,
    output logic [3:0] code,
    output logic       det_rst,
    output logic       samp_a,
    output logic       samp_b,
    output logic       cmp_clk,
    output logic       done,
    output logic [6:0] slice
);

    localparam logic [3:0] IDLE_CODE = 4'd8;
    localparam logic [1:0] SETTLE_LAST = 2'd2;
    localparam logic [2:0] PHASE_LAST = 3'd4;
    localparam logic [2:0] FULL_LEVEL = 3'd7;
    localparam logic [6:0] ALL_SLICES = 7'h7F;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH,
        FINISH
    } state_t;

    logic       en_meta, en_sync;
    logic       load_meta, load_sync;
    logic [3:0] code_in_meta, code_in_sync;
    logic       reload, reload_next;       // search skipped, CODE_IN held in lo
    logic [2:0] pwr_meta, pwr_sync;
    logic [2:0] pwr_last;                  // previous synchronised sample
    state_t     state, state_next;
    logic [1:0] settle_count, settle_count_next;
    logic [2:0] phase, phase_next;
    logic [1:0] step, step_next;
    logic [3:0] lo, lo_next;
    logic [3:0] hi, hi_next;
    logic [3:0] mid;

    // Window flops, rising edge
    logic       rst_window, sa_window, sb_window, cclk_window;

    // Same windows delayed half a cycle, falling edge
    logic       rst_late, sa_late, sb_late, cclk_late;

    // EN SYNCHRONISER
    // LOAD and CODE_IN are sampled on the same edges as EN, so the reload takes
    // the values that stood when the first flop saw EN high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta      <= 1'b0;
            en_sync      <= 1'b0;
            load_meta    <= 1'b0;
            load_sync    <= 1'b0;
            code_in_meta <= 4'd0;
            code_in_sync <= 4'd0;
        end else begin
            en_meta      <= en;
            en_sync      <= en_meta;
            load_meta    <= load;
            load_sync    <= load_meta;
            code_in_meta <= code_in;
            code_in_sync <= code_in_meta;
        end
    end

    // PWR SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pwr_meta <= FULL_LEVEL;
            pwr_sync <= FULL_LEVEL;
            pwr_last <= FULL_LEVEL;
        end else begin
            pwr_meta <= pwr;
            pwr_sync <= pwr_meta;
            pwr_last <= pwr_sync;
        end
    end

    // SEARCH STATE
    assign mid = 4'((5'(lo) + 5'(hi)) >> 1);

    always_comb begin
        state_next        = state;
        reload_next       = reload;
        settle_count_next = settle_count;
        phase_next        = phase;
        step_next         = step;
        lo_next           = lo;
        hi_next           = hi;

        if (!en_sync) begin
            state_next        = IDLE;
            reload_next       = 1'b0;
            settle_count_next = 2'd0;
            phase_next        = 3'd0;
            step_next         = 2'd0;
            lo_next           = 4'd0;
            hi_next           = 4'd15;
        end else begin
            case (state)
                IDLE: begin
                    state_next        = SETTLE;
                    reload_next       = load_sync;
                    settle_count_next = 2'd0;
                    if (load_sync)
                        lo_next = code_in_sync;
                end
                SETTLE: begin
                    settle_count_next = settle_count + 2'd1;
                    if (settle_count == SETTLE_LAST) begin
                        state_next = SEARCH;
                        phase_next = 3'd0;
                        step_next  = 2'd0;
                        if (reload)
                            state_next = FINISH;
                    end
                end
                SEARCH: begin
                    phase_next = phase + 3'd1;
                    if (phase == PHASE_LAST) begin
                        phase_next = 3'd0;
                        step_next  = step + 2'd1;
                        if (cmp)
                            lo_next = mid + 4'd1;
                        else
                            hi_next = mid;
                        if (step == 2'd3)
                            state_next = FINISH;
                    end
                end
                FINISH: ;
                default: state_next = IDLE;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            reload       <= 1'b0;
            settle_count <= 2'd0;
            phase        <= 3'd0;
            step         <= 2'd0;
            lo           <= 4'd0;
            hi           <= 4'd15;
        end else begin
            state        <= state_next;
            reload       <= reload_next;
            settle_count <= settle_count_next;
            phase        <= phase_next;
            step         <= step_next;
            lo           <= lo_next;
            hi           <= hi_next;
        end
    end

    // PHASE WINDOWS
    // Every pulse output is a rising-edge window ANDed with its own copy
    // taken half a cycle later, so it rises on a falling edge and falls on
    // a rising edge. The two inputs of each AND never change together,
    // which keeps the outputs free of glitches.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_window  <= 1'b0;
            sa_window   <= 1'b0;
            sb_window   <= 1'b0;
            cclk_window <= 1'b0;
        end else begin
            rst_window  <= state_next == SEARCH && (phase_next == 3'd0 || phase_next == 3'd2);
            sa_window   <= state_next == SEARCH && (phase_next == 3'd0 || phase_next == 3'd1);
            sb_window   <= state_next == SEARCH && (phase_next == 3'd2 || phase_next == 3'd3);
            cclk_window <= state_next == SEARCH && phase_next == PHASE_LAST;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_late  <= 1'b0;
            sa_late   <= 1'b0;
            sb_late   <= 1'b0;
            cclk_late <= 1'b0;
        end else begin
            rst_late  <= rst_window;
            sa_late   <= sa_window;
            sb_late   <= sb_window;
            cclk_late <= cclk_window;
        end
    end

    assign det_rst = rst_window & rst_late;
    assign samp_a  = sa_window & sa_late;
    assign samp_b  = sb_window & sb_late;
    assign cmp_clk = cclk_window & cclk_late;

    // CODE AND DONE, FALLING EDGE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= IDLE_CODE;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    code <= IDLE_CODE;
                    done <= 1'b0;
                end
                SEARCH: begin
                    if (phase == 3'd0)
                        code <= mid;
                    else if (phase == 3'd2)
                        code <= mid + 4'd1;
                end
                FINISH: begin
                    code <= lo;
                    done <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    // OUTPUT LEVEL, FALLING EDGE
    // Every slice stays on until the falling edge after DONE. A level is then
    // applied only when two successive synchronised samples of PWR agree, so a
    // write whose bits straddle a clock edge applies the old level or the new one.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            slice <= ALL_SLICES;
        else if (state != FINISH || !done)
            slice <= ALL_SLICES;
        else if (pwr_sync == pwr_last)
            slice <= 7'((8'd1 << pwr_sync) - 8'd1);
    end

endmodule
