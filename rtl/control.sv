// Conversion control of the column read channel.
`timescale 1ns/1ps

module control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] test_mode,
    input  logic       comp,
    output logic       mod,
    output logic       clamp,
    output logic       hold,
    output logic       ramp_rst,
    output logic       ramp_dn,
    output logic       ramp_run,
    output logic       comp_clk,
    output logic       test_zero,
    output logic       test_sel,
    output logic [7:0] code,
    output logic       valid,
    output logic [1:0] code_mode
);

    localparam logic [9:0] LAST_COUNT = 10'd624;
    localparam logic [9:0] PAIR_START = 10'd312;   // mod falls, clamp closes
    localparam logic [9:0] CODE_LOAD  = 10'd570;
    localparam logic [1:0] MODE_ZERO  = 2'b01;
    localparam logic [1:0] MODE_GAIN  = 2'b10;

    // PERIOD COUNTER
    logic [9:0] count;
    logic [9:0] count_next;

    assign count_next = (count == LAST_COUNT) ? 10'd0 : count + 10'd1;

    // Reset parks the counter one clock before the pair start. The first edge
    // after release then enters count 312 and latches the mode as in any period.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= PAIR_START - 10'd1;
        else        count <= count_next;

    // TEST MODE PIPELINE
    // Both samples of a pair use the mode taken at its start. The mode and the
    // validity of a pair move along with it into the period of its conversion.
    // test_mode is a static tester pin and has no synchroniser. A change on the
    // edge into count 312 can upset test_zero and test_sel for that one clock
    // only, long before the off sample.
    logic [1:0] pair_mode;
    logic [1:0] convert_mode;
    logic       pair_valid;      // pair started since reset
    logic       convert_valid;
    logic [1:0] mode_next;

    assign mode_next = (count_next == PAIR_START) ? test_mode : pair_mode;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pair_mode     <= 2'b00;
            convert_mode  <= 2'b00;
            pair_valid    <= 1'b0;
            convert_valid <= 1'b0;
        end else if (count_next == PAIR_START) begin
            pair_mode     <= test_mode;
            convert_mode  <= pair_mode;
            pair_valid    <= 1'b1;
            convert_valid <= pair_valid;
        end

    // PHASES
    // Every line is registered from the next count to keep glitches off the
    // analog switches.
    logic decide;   // comparator clock enable, one clock ahead of its pulse

    // Reset also holds the ramp at VCMH, so the conversion after release starts
    // from a known level and the ramp reset before the first valid code starts
    // near the ramp's usual top.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mod       <= 1'b0;
            clamp     <= 1'b1;
            hold      <= 1'b1;
            ramp_rst  <= 1'b1;
            ramp_dn   <= 1'b0;
            ramp_run  <= 1'b0;
            decide    <= 1'b0;
            test_zero <= 1'b0;
            test_sel  <= 1'b0;
        end else begin
            mod       <= count_next < 10'd312;
            clamp     <= count_next >= 10'd312 && count_next <= 10'd620;
            hold      <= count_next >= 10'd572 || count_next <= 10'd308;
            ramp_rst  <= count_next >= 10'd4   && count_next <= 10'd99;
            ramp_dn   <= count_next >= 10'd100 && count_next <= 10'd131;
            ramp_run  <= count_next >= 10'd313 && count_next <= 10'd569;
            decide    <= count_next >= 10'd313 && count_next <= 10'd568;
            test_zero <= mode_next == MODE_ZERO;
            test_sel  <= mode_next == MODE_GAIN && count_next < 10'd312;
        end

    // COMPARATOR CLOCK GATE
    // The enable is latched while clk is low, and comp_clk carries whole high
    // phases of clk. The decisions fall in counts 314 to 569, which leaves the
    // ramp one clock to start.
    logic decide_latched;

    always_latch
        if (!rst_n)    decide_latched = 1'b0;
        else if (!clk) decide_latched = decide;

    assign comp_clk = clk & decide_latched;

    // RAMP COUNTER
    // comp is read at the edge that ends the cycle of its decision. Only
    // decisions 0 to 254 are counted. With no crossing among them the code is
    // 255 whatever the last decision says, and the counter cannot wrap.
    logic [7:0] steps;
    logic       crossed;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            steps   <= 8'd0;
            crossed <= 1'b0;
        end else if (count == 10'd313) begin
            steps   <= 8'd0;
            crossed <= 1'b0;
        end else if (count >= 10'd314 && count <= 10'd568 && !crossed) begin
            if (comp) crossed <= 1'b1;
            else      steps   <= steps + 8'd1;
        end

    // CODE REGISTER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code      <= 8'd0;
            code_mode <= 2'b00;
            valid     <= 1'b0;
        end else begin
            valid <= count_next == CODE_LOAD && convert_valid;
            if (count_next == CODE_LOAD && convert_valid) begin
                code      <= steps;
                code_mode <= convert_mode;
            end
        end

endmodule
