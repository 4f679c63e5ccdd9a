`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pd,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       rst_int,
    output logic       chop,
    output logic       strobe,
    output logic       pd_analog,
    output logic       done,
    output logic       cal_err
);

    localparam logic [7:0] RESET_CODE = 8'd72;
    // with the two synchroniser cycles and the start cycle, six start-up cycles
    localparam logic [1:0] STARTUP_WAIT = 2'd3;

    typedef enum logic [2:0] {
        WAIT      = 3'd0,
        RESET     = 3'd1,
        INTEGRATE = 3'd2,
        SWAPPED   = 3'd3,
        DECIDE    = 3'd4
    } phase_t;

    logic gclk;
    logic reset_meta, reset_n_sync;
    logic awake_meta, awake;
    logic en_meta, en_sync, en_prev;
    logic search_clear_n, en_clear_n;
    logic start;

    logic       active;
    phase_t     phase;
    logic [1:0] wait_count;
    logic [2:0] bit_index;
    logic [7:0] trial;
    logic [7:0] held;
    logic [7:0] final_code;
    logic       done_held, error_held;
    logic       reset_phase, strobe_phase, chop_phase;

    // clock gate, closed by pd
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(~pd)
    );

    // reset release
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {reset_n_sync, reset_meta} <= 2'b00;
        else        {reset_n_sync, reset_meta} <= {reset_meta, 1'b1};

    // wake synchroniser, cleared at once by pd
    always_ff @(posedge gclk or negedge search_clear_n)
        if (!search_clear_n) {awake, awake_meta} <= 2'b00;
        else                 {awake, awake_meta} <= {awake_meta, 1'b1};

    // en synchroniser, cleared at once by a low en so that a toggle seen
    // while the clock is gated still gives a rising edge after wake
    assign en_clear_n = reset_n_sync & en;

    always_ff @(posedge gclk or negedge en_clear_n)
        if (!en_clear_n) {en_prev, en_sync, en_meta} <= 3'b000;
        else             {en_prev, en_sync, en_meta} <= {en_sync, en_meta, 1'b1};

    assign start = en_sync & ~en_prev & awake;

    assign pd_analog = pd | ~en_sync;

    // search state, dropped at once by pd or a low en
    assign search_clear_n = reset_n_sync & ~pd & en;

    assign final_code = cmp ? (trial & ~(8'd1 << bit_index)) : trial;

    always_ff @(posedge gclk or negedge search_clear_n)
        if (!search_clear_n) begin
            active     <= 1'b0;
            phase      <= WAIT;
            wait_count <= '0;
            bit_index  <= '0;
            trial      <= '0;
        end else if (!active) begin
            if (start) begin
                active     <= 1'b1;
                phase      <= WAIT;
                wait_count <= STARTUP_WAIT;
                bit_index  <= 3'd7;
                trial      <= '0;
            end
        end else begin
            case (phase)
                WAIT: begin
                    if (wait_count == 0) begin
                        phase <= RESET;
                        trial <= 8'd1 << bit_index;
                    end
                    wait_count <= wait_count - 1'b1;
                end
                RESET:     phase <= INTEGRATE;
                INTEGRATE: phase <= SWAPPED;
                SWAPPED:   phase <= DECIDE;
                DECIDE: begin
                    phase <= RESET;
                    if (bit_index == 0) begin
                        active <= 1'b0;
                        trial  <= final_code;
                    end else begin
                        bit_index <= bit_index - 1'b1;
                        trial     <= final_code | (8'd1 << (bit_index - 1'b1));
                    end
                end
                default: phase <= RESET;
            endcase
        end

    // completed result, kept through pd
    always_ff @(posedge gclk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            held       <= RESET_CODE;
            done_held  <= 1'b0;
            error_held <= 1'b0;
        end else if (active && phase == DECIDE && bit_index == 0) begin
            held       <= final_code;
            done_held  <= 1'b1;
            error_held <= (final_code == 8'd0) || (final_code == 8'd255);
        end

    assign code    = active ? trial : held;
    assign done    = done_held & ~active;
    assign cal_err = error_held & ~active;

    // replica and comparator phases
    // the replica integrates for two whole periods with chop swapped on the rising edge
    // between them, which keeps the offset's residue independent of the duty cycle. chop
    // stays high through the decision and falls with the next reset.
    always_ff @(posedge gclk or negedge search_clear_n)
        if (!search_clear_n) begin
            reset_phase  <= 1'b1;
            strobe_phase <= 1'b0;
            chop_phase   <= 1'b0;
        end else begin
            reset_phase  <= ~(active && (phase == RESET || phase == INTEGRATE || phase == SWAPPED));
            strobe_phase <= active && phase == SWAPPED;
            chop_phase   <= active && (phase == INTEGRATE || phase == SWAPPED);
        end

    assign rst_int = reset_phase;
    assign strobe  = strobe_phase;
    assign chop    = chop_phase;

endmodule
