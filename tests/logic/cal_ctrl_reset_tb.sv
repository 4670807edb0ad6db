// ----------------------------------------------------------------------------
// cal_ctrl_reset_tb.sv    unknown-output check of cal_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module cal_ctrl_reset_tb;

    localparam real CLOCK_NS     = 20.0;
    localparam int  AFTER_RESET  = 200;
    localparam int  SEARCH_SPAN  = 400;

    logic       clk        = 1'b0;
    logic       rst_n;
    logic       cal_bypass = 1'b0;
    logic       cmp_high;
    `include "cal_ctrl_dut.svh"

    int unknown_outputs = 0;
    int checks          = 0;

    // ------------------------------------------------------------------------
    // Comparator latch
    // ------------------------------------------------------------------------
    // The latch powers up unknown and holds its value until the first strobe.
    initial cmp_high = 1'bx;

    always @(posedge strobe) begin
        #3 cmp_high = code > 6'd37;
    end

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------
    task automatic count_unknown();
        logic [11:0] now;
        now = {code, cal_done, rep_en, rep_rst, rep_join, rep_swap, strobe};
        checks++;
        for (int index = 0; index < 12; index++)
            if (now[index] === 1'bx || now[index] === 1'bz) unknown_outputs++;
    endtask

    initial begin
        rst_n = 1'b1;
        #3 rst_n = 1'b0;

        // in reset
        #1 count_unknown();
        repeat (4) begin
            @(negedge clk);
            count_unknown();
        end

        // first clocks after release
        @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (AFTER_RESET) begin
            @(negedge clk);
            count_unknown();
        end

        // end of the search
        repeat (SEARCH_SPAN - AFTER_RESET) @(negedge clk);
        count_unknown();

        // reset in the middle of a search, off the clock edges
        repeat (2) @(posedge clk);
        #7 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (100) @(negedge clk);
        #4.5 rst_n = 1'b0;
        #1 count_unknown();
        @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (SEARCH_SPAN) begin
            @(negedge clk);
            count_unknown();
        end

        $display("cal_ctrl_reset_tb checks %0d unknown_outputs %0d", checks, unknown_outputs);
        $display("cal_ctrl_reset_tb complete");
        $finish;
    end

endmodule
