// ----------------------------------------------------------------------------
// cal_ctrl_cosim.sv    cal_ctrl with one vector each way
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The ports are packed into one vector each way because the Verilator build
// reorders separate ports. d_cosim maps each vector most significant bit first.
module cal_ctrl_cosim (
    input  logic [3:0]  in_vec,
    output logic [11:0] out_vec
);

    cal_ctrl core (
        .clk        (in_vec[3]),
        .rst_n      (in_vec[2]),
        .cal_bypass (in_vec[1]),
        .cmp_high   (in_vec[0]),
        .code       (out_vec[11:6]),
        .cal_done   (out_vec[5]),
        .rep_en     (out_vec[4]),
        .rep_rst    (out_vec[3]),
        .rep_join   (out_vec[2]),
        .rep_swap   (out_vec[1]),
        .strobe     (out_vec[0])
    );

endmodule
