// ----------------------------------------------------------------------------
// cal_ctrl.sv    gm calibration sequencer and SAR register
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_bypass,
    input  logic       cmp_high,
    output logic [5:0] code,
    output logic       cal_done,
    output logic       rep_en,
    output logic       rep_rst,
    output logic       rep_join,
    output logic       rep_swap,
    output logic       strobe
);

    // ------------------------------------------------------------------------
    // Trial phases
    // ------------------------------------------------------------------------
    localparam logic [4:0] JOIN_PHASE   = 5'd9;
    localparam logic [4:0] SWAP_PHASE   = 5'd18;
    localparam logic [4:0] DECIDE_PHASE = 5'd26;
    localparam logic [5:0] MID_CODE     = 6'b100000;
    localparam logic [5:0] RAISE_FROM   = 6'd18;
    localparam logic [5:0] RAISE_EVERY  = 6'd6;

    logic [1:0] arm_sync;
    logic       armed;
    logic       busy;
    logic [4:0] phase;
    logic [5:0] trial;

    logic       busy_next;
    logic       done_next;
    logic [4:0] phase_next;
    logic [5:0] trial_next;
    logic [5:0] code_next;

    // ------------------------------------------------------------------------
    // Start synchronizer
    // ------------------------------------------------------------------------
    // Reset release and a falling cal_bypass both arm the search through
    // these two flops. The first settle clock starts at the third rising edge
    // and cal_done rises at the 165th. A rising cal_bypass halts the search
    // at its third rising edge, and a pulse must last two clocks to be seen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) arm_sync <= 2'b00;
        else        arm_sync <= {arm_sync[0], ~cal_bypass};
    end

    assign armed = arm_sync[1];

    // ------------------------------------------------------------------------
    // Code raise after the last trial
    // ------------------------------------------------------------------------
    // The core's pole rises above gm/C with OTA2's delay, which grows as the
    // code falls, and the replica has no damping path to see it. One code is
    // added for every six above 18, saturating at 63.
    function automatic logic [5:0] raised(input logic [5:0] found);
        logic [6:0] sum;
        sum = {1'b0, found};
        if (found > RAISE_FROM) sum = sum + {1'b0, (found - RAISE_FROM) / RAISE_EVERY};
        return (sum > 7'd63) ? 6'd63 : sum[5:0];
    endfunction

    // ------------------------------------------------------------------------
    // Search state
    // ------------------------------------------------------------------------
    always_comb begin
        busy_next  = busy;
        done_next  = cal_done;
        phase_next = phase;
        trial_next = trial;
        code_next  = code;

        if (!armed) begin
            busy_next  = 1'b0;
            done_next  = 1'b0;
            phase_next = 5'd0;
            trial_next = MID_CODE;
            code_next  = MID_CODE;
        end else if (!busy && !cal_done) begin
            busy_next  = 1'b1;
        end else if (busy && phase != DECIDE_PHASE) begin
            phase_next = phase + 5'd1;
        end else if (busy) begin
            // cmp_high is sampled only here, at the edge that ends the decide clock
            phase_next = 5'd0;
            trial_next = trial >> 1;
            code_next  = (cmp_high ? code & ~trial : code) | (trial >> 1);
            if (trial == 6'd1) begin
                busy_next = 1'b0;
                done_next = 1'b1;
                code_next = raised(code_next);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Registers and outputs
    // ------------------------------------------------------------------------
    // Outputs are decoded from the next state into flops, so every output
    // edge follows a rising clk edge by one clock-to-q delay. The copies leave
    // the capacitors as the decide clock starts, which ends the integration
    // at exactly 16 clocks while the comparator samples the held ramps.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            phase    <= 5'd0;
            trial    <= MID_CODE;
            code     <= MID_CODE;
            cal_done <= 1'b0;
            rep_en   <= 1'b0;
            rep_rst  <= 1'b1;
            rep_join <= 1'b0;
            rep_swap <= 1'b0;
            strobe   <= 1'b0;
        end else begin
            busy     <= busy_next;
            phase    <= phase_next;
            trial    <= trial_next;
            code     <= code_next;
            cal_done <= done_next;
            rep_en   <= busy_next;
            rep_rst  <= !busy_next || phase_next <= JOIN_PHASE;
            rep_join <= busy_next && phase_next >= JOIN_PHASE && phase_next != DECIDE_PHASE;
            rep_swap <= busy_next && phase_next >= SWAP_PHASE;
            strobe   <= busy_next && phase_next == DECIDE_PHASE;
        end
    end

endmodule
