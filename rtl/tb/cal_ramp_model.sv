// Behavioural calibration ramp and comparator for the cal_sar testbenches
`timescale 1ns / 1ps

module cal_ramp_model #(
    parameter real PERIOD_NS = 50.0,
    parameter real DELAY_NS  = 10.0
) (
    input  logic       cal_en,
    input  logic       ramp_rst,
    input  logic [4:0] trim,
    input  logic [4:0] target,
    output logic       cmp
);

    // The charge current follows k = 0.70 + 0.60 code/31 and puts the crossing
    // on count 64 halfway between target and the next code up. The slope is
    // taken from the code at release, since trim only moves after the sample.
    localparam int RAMP_CYCLES = 64;

    int   ramp_serial = 0;
    logic running;

    assign running = cal_en && !ramp_rst;

    function automatic real slope(input real code);
        return 0.7 + 0.6 * code / 31.0;
    endfunction

    task automatic trip(input int serial, input real after_ns);
        #(after_ns);
        if (serial == ramp_serial)
            cmp = 1'b1;
    endtask

    initial cmp = 1'b0;

    // A new serial cancels the trip of the ramp before
    always @(running) begin
        ramp_serial = ramp_serial + 1;
        if (running === 1'b1) begin
            fork
                trip(ramp_serial, RAMP_CYCLES * PERIOD_NS * slope(real'(target) + 0.5)
                                  / slope(real'(trim)) + DELAY_NS);
            join_none
        end else begin
            cmp <= #(DELAY_NS) 1'b0;
        end
    end

endmodule
