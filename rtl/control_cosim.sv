// Conversion control packed into one input and one output vector for ngspice d_cosim.
`timescale 1ns/1ps

module control_cosim (
    input  wire [4:0]  stimulus,    // clk rst_n test_mode[1] test_mode[0] comp
    output wire [19:0] response     // mod clamp hold ramp_rst ramp_dn ramp_run comp_clk test_zero test_sel valid code[7:0] code_mode[1:0]
);

    control core (
        .clk       (stimulus[4]),
        .rst_n     (stimulus[3]),
        .test_mode (stimulus[2:1]),
        .comp      (stimulus[0]),
        .mod       (response[19]),
        .clamp     (response[18]),
        .hold      (response[17]),
        .ramp_rst  (response[16]),
        .ramp_dn   (response[15]),
        .ramp_run  (response[14]),
        .comp_clk  (response[13]),
        .test_zero (response[12]),
        .test_sel  (response[11]),
        .valid     (response[10]),
        .code      (response[9:2]),
        .code_mode (response[1:0])
    );

endmodule
