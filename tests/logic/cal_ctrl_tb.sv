// ----------------------------------------------------------------------------
// cal_ctrl_tb.sv    search, timing and bypass bench for cal_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam real CLOCK_NS    = 20.0;
    localparam int  DONE_CLOCK  = 165;
    localparam int  FIRST_TRIAL = 3;
    localparam int  TRIAL       = 27;
    localparam int  WINDOW      = 16;
    localparam int  HALF_WINDOW = 8;
    localparam int  WATCH       = DONE_CLOCK + 10;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic       cal_bypass = 1'b0;
    logic       cmp_high   = 1'b0;
    `include "cal_ctrl_dut.svh"

    int  failures = 0;
    int  searches = 0;
    real target   = 0.0;

    // ------------------------------------------------------------------------
    // Replica and comparator model
    // ------------------------------------------------------------------------
    // The replica reads high when the running point (code plus the half-LSB
    // leg, which is cal_done or cal_bypass) exceeds the target. The latch
    // output settles 3 ns after the strobe rises.
    function automatic real running_point(input logic [5:0] value, input logic half);
        return real'(value) + (half ? 0.5 : 0.0);
    endfunction

    always @(posedge strobe) begin
        #3 cmp_high = running_point(code, cal_done | cal_bypass) > target;
    end

    // cmp_high is scrambled between strobes to show that only the decide
    // edge reads it.
    int scramble_seed = 7;

    always @(negedge clk) begin
        if (!strobe) cmp_high = $random(scramble_seed) & 1;
    end

    // ------------------------------------------------------------------------
    // Search model
    // ------------------------------------------------------------------------
    logic [5:0] trial_code [0:5];
    logic [5:0] model_result;
    logic [5:0] model_final;

    task automatic model_search(input real t);
        logic [5:0] decided;
        logic [5:0] trial;
        decided = 6'd0;
        for (int index = 0; index < 6; index++) begin
            trial = decided | (6'd32 >> index);
            trial_code[index] = trial;
            if (!(running_point(trial, 1'b0) > t)) decided = trial;
        end
        model_result = decided;
        model_final  = raised_code(decided);
    endtask

    // one code more for every six above 18, at most 63
    function automatic logic [5:0] raised_code(input logic [5:0] found);
        int value;
        value = int'(found);
        if (value > 18) value = value + (value - 18) / 6;
        if (value > 63) value = 63;
        return 6'(value);
    endfunction

    function automatic int floor_code(input real t);
        int value;
        value = $rtoi(t);
        if (real'(value) > t) value = value - 1;
        if (value < 0)  value = 0;
        if (value > 63) value = 63;
        return value;
    endfunction

    // Expected outputs after rising edge n, counted from the start of the search
    function automatic logic [11:0] expected_outputs(input int n);
        int trial_index;
        int phase;
        if (n < FIRST_TRIAL)
            return {6'd32, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
        if (n >= DONE_CLOCK)
            return {model_final, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
        trial_index = (n - FIRST_TRIAL) / TRIAL;
        phase       = (n - FIRST_TRIAL) % TRIAL;
        return {trial_code[trial_index], 1'b0, 1'b1,
                phase <= 9, phase >= 9 && phase <= 25, phase >= 18, phase == 26};
    endfunction

    function automatic logic [11:0] outputs();
        return {code, cal_done, rep_en, rep_rst, rep_join, rep_swap, strobe};
    endfunction

    function automatic logic [11:0] idle_outputs();
        return {6'd32, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
    endfunction

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    // Inputs change 7 ns after a rising edge, well clear of both clock edges.
    task automatic after_edge();
        @(posedge clk);
        #7;
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0d ns, target %0.2f: %s", $time, target, what);
    endtask

    // ------------------------------------------------------------------------
    // One search, checked from its start
    // ------------------------------------------------------------------------
    // Called between edges, just after rst_n rose or cal_bypass fell.
    // The edge lists are module variables because Icarus crashes on a queue
    // declared inside an automatic task.
    int rst_fall    [$];
    int join_rise   [$];
    int join_fall   [$];
    int swap_rise   [$];
    int strobe_rise [$];
    int strobe_fall [$];

    task automatic check_search(input real t, input string how);
        int  done_rise;
        int  mismatches;
        logic [11:0] now;
        logic [11:0] last;

        target = t;
        model_search(t);
        searches++;
        if (model_result != 6'(floor_code(t)))
            fail($sformatf("%s: model gives %0d", how, model_result));

        rst_fall.delete();
        join_rise.delete();
        join_fall.delete();
        swap_rise.delete();
        strobe_rise.delete();
        strobe_fall.delete();
        done_rise  = -1;
        mismatches = 0;
        last       = outputs();
        for (int n = 1; n <= WATCH; n++) begin
            @(posedge clk);
            @(negedge clk);
            now = outputs();
            if (now !== expected_outputs(n)) begin
                if (mismatches == 0)
                    $display("  %s clock %0d: outputs %b, expected %b", how, n, now, expected_outputs(n));
                mismatches++;
            end
            if (last[3] && !now[3]) rst_fall.push_back(n);
            if (!last[2] && now[2]) join_rise.push_back(n);
            if (last[2] && !now[2]) join_fall.push_back(n);
            if (!last[1] && now[1]) swap_rise.push_back(n);
            if (!last[0] && now[0]) strobe_rise.push_back(n);
            if (last[0] && !now[0]) strobe_fall.push_back(n);
            if (!last[5] && now[5] && done_rise < 0) done_rise = n;
            last = now;
        end

        if (code !== model_final)
            fail($sformatf("%s: code %0d, expected %0d", how, code, model_final));
        if (done_rise != DONE_CLOCK)
            fail($sformatf("%s: cal_done rose at clock %0d, expected %0d", how, done_rise, DONE_CLOCK));
        if (strobe_rise.size() != 6 || strobe_fall.size() != 6 || rst_fall.size() != 6
            || join_rise.size() != 6 || join_fall.size() != 6 || swap_rise.size() != 6) begin
            fail($sformatf("%s: %0d strobes, %0d reset openings, %0d joins, %0d swaps",
                           how, strobe_rise.size(), rst_fall.size(), join_rise.size(), swap_rise.size()));
        end else begin
            for (int index = 0; index < 6; index++) begin
                if (strobe_rise[index] - rst_fall[index] != WINDOW)
                    fail($sformatf("%s: trial %0d integrates %0d clocks", how, index,
                                   strobe_rise[index] - rst_fall[index]));
                if (join_fall[index] - rst_fall[index] != WINDOW)
                    fail($sformatf("%s: trial %0d copies leave after %0d clocks", how, index,
                                   join_fall[index] - rst_fall[index]));
                if (swap_rise[index] - rst_fall[index] != HALF_WINDOW)
                    fail($sformatf("%s: trial %0d swaps after %0d clocks", how, index,
                                   swap_rise[index] - rst_fall[index]));
                if (strobe_fall[index] - strobe_rise[index] != 1)
                    fail($sformatf("%s: trial %0d strobe lasts %0d clocks", how, index,
                                   strobe_fall[index] - strobe_rise[index]));
                if (rst_fall[index] - join_rise[index] != 1)
                    fail($sformatf("%s: trial %0d joins %0d clocks before the reset opens", how, index,
                                   rst_fall[index] - join_rise[index]));
            end
        end
        if (mismatches != 0)
            fail($sformatf("%s: %0d clocks differ from the sequence", how, mismatches));
    endtask

    // ------------------------------------------------------------------------
    // Bypass hold, checked while cal_bypass is high
    // ------------------------------------------------------------------------
    // cal_bypass passes a two-flop synchronizer, so the logic halts at the
    // third rising edge after it rises. Released between edges.
    task automatic check_bypass(input int hold, input string how);
        int busy_clocks;
        busy_clocks = 0;
        cal_bypass = 1'b1;
        for (int n = 1; n <= hold; n++) begin
            @(posedge clk);
            @(negedge clk);
            if (n >= 3 && outputs() !== idle_outputs()) busy_clocks++;
        end
        if (busy_clocks != 0)
            fail($sformatf("%s: %0d clocks not halted in bypass", how, busy_clocks));
        @(posedge clk);
        #7;
        cal_bypass = 1'b0;
    endtask

    task automatic reset_pulse();
        after_edge();
        rst_n = 1'b0;
        #1;
        if (outputs() !== idle_outputs())
            fail($sformatf("reset values %b", outputs()));
        repeat (3) after_edge();
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real fraction [0:2] = '{0.05, 0.5, 0.95};
    int  cut_clock [0:6] = '{1, 5, 40, 100, 150, 164, 165};

    initial begin
        // every target from reset release
        for (int setting = 0; setting < 64; setting++)
            for (int part = 0; part < 3; part++) begin
                reset_pulse();
                check_search(setting + fraction[part], "reset");
            end

        // bypass after a finished search, then a new search on its fall
        for (int setting = 0; setting < 64; setting += 9) begin
            reset_pulse();
            check_search(setting + 0.5, "reset");
            after_edge();
            check_bypass(20, "bypass after done");
            check_search(63.0 - setting + 0.3, "bypass fall");
        end

        // bypass in the middle of a search must not corrupt the next one
        for (int cut = 0; cut < 7; cut++)
            for (int hold = 2; hold <= 7; hold += 5) begin
                reset_pulse();
                target = 41.7;
                for (int n = 1; n <= cut_clock[cut]; n++) @(posedge clk);
                #7;
                check_bypass(hold, $sformatf("bypass at clock %0d", cut_clock[cut]));
                check_search(cut * 9 + 2.4, $sformatf("restart after clock %0d", cut_clock[cut]));
            end

        // bypass held through the reset release
        after_edge();
        rst_n = 1'b0;
        cal_bypass = 1'b1;
        repeat (3) after_edge();
        rst_n = 1'b1;
        check_bypass(40, "bypass through reset");
        check_search(17.2, "bypass fall after reset");

        $display("cal_ctrl_tb searches %0d failures %0d", searches, failures);
        $display("cal_ctrl_tb complete");
        $finish;
    end

    initial begin
        #50ms;
        $display("cal_ctrl_tb timed out");
        $fatal(1);
    end

endmodule
