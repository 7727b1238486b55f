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

    localparam logic [9:0] LAST_COUNT    = 10'd624;
    localparam logic [9:0] PAIR_START    = 10'd312;   // mod falls, clamp closes
    localparam logic [9:0] FIRST_COUNTED = 10'd323;   // decision 0
    localparam logic [9:0] LAST_COUNTED  = 10'd577;   // decision 254
    localparam logic [9:0] CODE_LOAD     = 10'd579;
    localparam logic [9:0] RELEASE_COUNT = 10'd580;   // hold closes, ramp reset
    localparam logic [1:0] MODE_ZERO     = 2'b01;
    localparam logic [1:0] MODE_GAIN     = 2'b10;

    // PERIOD COUNTER
    logic [9:0] count;
    logic [9:0] count_next;

    assign count_next = (count == LAST_COUNT) ? 10'd0 : count + 10'd1;

    // Reset parks the counter one clock before the hold and ramp reset. Mod,
    // clamp, hold and the ramp lines in reset are those of count 580, so none of
    // them moves on the first edge after release.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= RELEASE_COUNT - 10'd1;
        else        count <= count_next;

    // TEST MODE PIPELINE
    // Both samples of a pair use the mode taken at its start, and the mode moves
    // along with the pair into the period of its conversion.
    // test_mode is a static tester pin and has no synchroniser. A change on the
    // edge into count 312 or on the first edge after release can upset test_zero
    // for that one clock only, long before the off sample, and test_sel is low
    // at both edges.
    logic       running;         // first edge after release taken
    logic       pair_start;
    logic [1:0] pair_mode;
    logic [1:0] convert_mode;
    logic [1:0] mode_next;

    // The pair released from reset starts on the first edge after release and
    // takes test_mode there, while every register still resets asynchronously,
    // so a mode held through reset reaches both samples of the first code.
    assign pair_start = !running || count_next == PAIR_START;
    assign mode_next  = pair_start ? test_mode : pair_mode;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running      <= 1'b0;
            pair_mode    <= 2'b00;
            convert_mode <= 2'b00;
        end else begin
            running   <= 1'b1;
            pair_mode <= mode_next;
            if (count_next == PAIR_START) convert_mode <= pair_mode;
        end

    // PHASES
    // Every line is registered from the next count to keep glitches off the
    // analog switches.
    logic decide;   // comparator clock enable, one clock ahead of its pulse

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
            hold      <= count_next >= 10'd580 || count_next <= 10'd288;
            ramp_rst  <= count_next >= 10'd580 || count_next <= 10'd289;
            ramp_dn   <= count_next >= 10'd291 && count_next <= 10'd322;
            ramp_run  <= count_next >= 10'd323 && count_next <= 10'd578;
            decide    <= count_next >= 10'd322 && count_next <= 10'd577;
            test_zero <= mode_next == MODE_ZERO;
            test_sel  <= mode_next == MODE_GAIN && count_next < 10'd312;
        end

    // COMPARATOR CLOCK GATE
    // The enable is latched while clk is low, and comp_clk carries whole high
    // phases of clk. The decisions fall in counts 323 to 578, so decision n
    // sees the ramp n steps above its start.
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
        end else if (count == FIRST_COUNTED - 10'd1) begin
            steps   <= 8'd0;
            crossed <= 1'b0;
        end else if (count >= FIRST_COUNTED && count <= LAST_COUNTED && !crossed) begin
            if (comp) crossed <= 1'b1;
            else      steps   <= steps + 8'd1;
        end

    // CODE REGISTER
    // Reset releases into count 580 ahead of a whole pair, so every code after
    // release is valid.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code      <= 8'd0;
            code_mode <= 2'b00;
            valid     <= 1'b0;
        end else begin
            valid <= count_next == CODE_LOAD;
            if (count_next == CODE_LOAD) begin
                code      <= steps;
                code_mode <= convert_mode;
            end
        end

endmodule
