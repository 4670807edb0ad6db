// ----------------------------------------------------------------------------
// cal_ctrl_dut.svh    outputs, instance and clock shared by the benches
// ----------------------------------------------------------------------------
    logic [5:0] code;
    logic       cal_done;
    logic       rep_en;
    logic       rep_rst;
    logic       rep_join;
    logic       rep_swap;
    logic       strobe;

    cal_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal_bypass (cal_bypass),
        .cmp_high   (cmp_high),
        .code       (code),
        .cal_done   (cal_done),
        .rep_en     (rep_en),
        .rep_rst    (rep_rst),
        .rep_join   (rep_join),
        .rep_swap   (rep_swap),
        .strobe     (strobe)
    );

    always #(CLOCK_NS / 2) clk = ~clk;
