// Reset test of cal_sar: no output bit may be x or z once rst_n has been asserted
`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real PERIOD_NS     = 50.0;
    localparam real SKEW_NS       = 13.0;
    localparam int  RESET_CYCLES  = 3;
    // a whole search ends 396 edges after bias_ok is first sampled high
    localparam int  SEARCH_CYCLES = 450;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       bias_ok = 1'b0;
    logic [4:0] target  = 5'd21;
    logic       cmp;
    logic [4:0] trim;
    logic       cal_en, ramp_rst, done, cal_fail;

    always #(PERIOD_NS / 2) clk = ~clk;

    cal_sar dut (
        .clk,
        .rst_n,
        .bias_ok,
        .cmp,
        .trim,
        .cal_en,
        .ramp_rst,
        .done,
        .cal_fail
    );

    cal_ramp_model #(.PERIOD_NS(PERIOD_NS)) ramp (
        .cal_en,
        .ramp_rst,
        .trim,
        .target,
        .cmp
    );

    // Output bits, named from bit 0 up
    logic [8:0] outputs;
    logic [8:0] unknown = '0;
    string      names [0:8] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]",
                                "cal_en", "ramp_rst", "done", "cal_fail"};
    logic       armed = 1'b0;
    int         samples = 0;
    int         unknown_inputs = 0;
    int         known_before_reset = 0;

    assign outputs = {cal_fail, done, ramp_rst, cal_en, trim};

    function automatic void sample(input string where);
        samples = samples + 1;
        // Icarus gives $isunknown of a concatenation as 1 even when every bit is known
        if ((^{rst_n, bias_ok, cmp}) === 1'bx)
            unknown_inputs = unknown_inputs + 1;
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i])
                    $display("UNKNOWN %s is %b %s, at %0t ps", names[i], outputs[i], where,
                             $time);
                unknown[i] = 1'b1;
            end
        end
    endfunction

    always @(outputs)
        if (armed)
            sample("on a change");

    always @(negedge clk)
        if (armed)
            sample("in the cycle");

    initial begin
        // Clocked without reset, every register must still be unknown
        repeat (RESET_CYCLES) @(posedge clk);
        #(SKEW_NS);
        for (int i = 0; i < 9; i++)
            if (outputs[i] === 1'b0 || outputs[i] === 1'b1)
                known_before_reset = known_before_reset + 1;

        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        sample("right after rst_n fell");
        repeat (RESET_CYCLES) @(posedge clk);
        #(SKEW_NS);
        sample("at the end of the reset");
        rst_n = 1'b1;
        #1;
        sample("right after rst_n rose");

        // A whole search
        repeat (5) @(posedge clk);
        #(SKEW_NS);
        bias_ok = 1'b1;
        repeat (SEARCH_CYCLES) @(posedge clk);
        #(SKEW_NS);
        sample("after the search");

        $display("cal_sar_reset_tb samples %0d known_before_reset %0d unknown_inputs %0d done %0d unknown_bits %0d",
                 samples, known_before_reset, unknown_inputs, done === 1'b1, $countones(unknown));
        $finish;
    end

endmodule
