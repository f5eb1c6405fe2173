// Self-checking testbench of cal_sar against a behavioural ramp and comparator
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD_NS    = 50.0;
    // The code above the target crosses only 24 ns ahead of the sample at the
    // top of the range, so the comparator delay is kept well under that.
    localparam real CMP_DELAY_NS = 10.0;
    // Inputs change this long after a rising edge, well away from it
    localparam real SKEW_NS      = 13.0;

    // Timeline in rising edges, from the first edge that samples bias_ok high
    localparam int CAL_EN_EDGE   = 21;
    localparam int RELEASE_EDGE  = 45;
    localparam int STEP_CYCLES   = 71;
    localparam int RESET_CYCLES  = 4;
    localparam int RAMP_CYCLES   = 64;
    localparam int DONE_EDGE     = 396;
    localparam int BITS          = 5;
    // from the first edge that samples bias_ok low
    localparam int ABORT_EDGE    = 2;

    localparam logic [4:0] TRIM_START = 5'd16;

    // Cycle counts
    localparam int HOLD_CYCLES   = 500;
    localparam int IDLE_CYCLES   = 2000;
    localparam int LATE_CYCLES   = 20000;
    localparam int WATCHDOG      = 200000;

    typedef enum logic [1:0] {
        RAMP,
        STUCK_HIGH,
        STUCK_LOW
    } cmp_mode_t;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       bias_ok  = 1'b0;
    logic [4:0] target   = '0;
    cmp_mode_t  cmp_mode = RAMP;
    logic       cmp_ramp;
    logic       cmp;
    logic [4:0] trim;
    logic       cal_en, ramp_rst, done, cal_fail;

    always #(PERIOD_NS / 2) clk = ~clk;

    assign cmp = (cmp_mode == STUCK_HIGH) ? 1'b1 :
                 (cmp_mode == STUCK_LOW)  ? 1'b0 : cmp_ramp;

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

    cal_ramp_model #(
        .PERIOD_NS(PERIOD_NS),
        .DELAY_NS (CMP_DELAY_NS)
    ) ramp (
        .cal_en,
        .ramp_rst,
        .trim,
        .target,
        .cmp(cmp_ramp)
    );

    // Edge count and event record
    int edge_number = 0;

    int cal_en_rises, cal_en_rise_edge, cal_en_fall_edge;
    int releases, ramp_rises, done_edge;
    int release_edge [0:15];
    int ramp_rise_edge [0:15];
    int ramp_without_cal_en, cal_en_with_done, fail_without_done, trim_moved;
    int last_release;
    logic [4:0] trim_at_release;
    logic cal_en_last, ramp_rst_last, done_last;

    always @(posedge clk)
        edge_number = edge_number + 1;

    always @(negedge clk) begin
        if (cal_en === 1'b1 && cal_en_last !== 1'b1) begin
            cal_en_rises     = cal_en_rises + 1;
            cal_en_rise_edge = edge_number;
        end
        if (cal_en !== 1'b1 && cal_en_last === 1'b1)
            cal_en_fall_edge = edge_number;
        if (ramp_rst === 1'b0 && ramp_rst_last === 1'b1) begin
            if (releases < 16)
                release_edge[releases] = edge_number;
            releases        = releases + 1;
            last_release    = edge_number;
            trim_at_release = trim;
        end else if (ramp_rst === 1'b0 && edge_number < last_release + RAMP_CYCLES
                     && trim !== trim_at_release) begin
            trim_moved = trim_moved + 1;
        end
        if (ramp_rst === 1'b1 && ramp_rst_last === 1'b0) begin
            if (ramp_rises < 16)
                ramp_rise_edge[ramp_rises] = edge_number;
            ramp_rises = ramp_rises + 1;
        end
        if (done === 1'b1 && done_last !== 1'b1)
            done_edge = edge_number;

        if (ramp_rst !== 1'b1 && cal_en !== 1'b1)
            ramp_without_cal_en = ramp_without_cal_en + 1;
        if (cal_en !== 1'b0 && done !== 1'b0)
            cal_en_with_done = cal_en_with_done + 1;
        if (cal_fail !== 1'b0 && done !== 1'b1)
            fail_without_done = fail_without_done + 1;

        cal_en_last   = cal_en;
        ramp_rst_last = ramp_rst;
        done_last     = done;
    end

    function automatic void clear_events();
        last_release     = -RAMP_CYCLES;
        cal_en_rises     = 0;
        cal_en_rise_edge = -1;
        cal_en_fall_edge = -1;
        releases         = 0;
        ramp_rises       = 0;
        done_edge        = -1;
    endfunction

    function automatic void clear_monitors();
        ramp_without_cal_en = 0;
        cal_en_with_done    = 0;
        fail_without_done   = 0;
        trim_moved          = 0;
    endfunction

    // Checks
    int    checks   = 0;
    int    failures = 0;
    string case_name;

    function automatic string at_edge(input int number, input int start);
        if (number < 0)
            return "never";
        return $sformatf("on edge %0d", number - start);
    endfunction

    function automatic void check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s: %s", case_name, what);
        end
    endfunction

    function automatic void check_monitors();
        check(ramp_without_cal_en == 0,
              $sformatf("ramp_rst low with cal_en low in %0d cycles", ramp_without_cal_en));
        check(cal_en_with_done == 0,
              $sformatf("cal_en high with done in %0d cycles", cal_en_with_done));
        check(fail_without_done == 0,
              $sformatf("cal_fail high without done in %0d cycles", fail_without_done));
        check(trim_moved == 0,
              $sformatf("trim moved between ramp release and sample in %0d cycles", trim_moved));
        clear_monitors();
    endfunction

    function automatic void check_idle(input string where);
        check(trim === TRIM_START && cal_en === 1'b0 && ramp_rst === 1'b1
              && done === 1'b0 && cal_fail === 1'b0,
              $sformatf("%s: trim %0d cal_en %b ramp_rst %b done %b cal_fail %b, expected the reset values",
                        where, trim, cal_en, ramp_rst, done, cal_fail));
    endfunction

    // Stimulus
    task automatic after_edge(input int number);
        while (edge_number < number) begin
            @(posedge clk);
            #(SKEW_NS);
        end
    endtask

    task automatic run_to_edge(input int number);
        while (edge_number < number)
            @(negedge clk);
    endtask

    task automatic restart(input string name, input logic [4:0] code, input cmp_mode_t mode);
        case_name = name;
        target    = code;
        cmp_mode  = mode;
        bias_ok   = 1'b0;
        after_edge(edge_number + 1);
        rst_n = 1'b0;
        after_edge(edge_number + 3);
        rst_n = 1'b1;
        clear_events();
        clear_monitors();
    endtask

    // first: the first edge that samples the new level
    task automatic set_bias(input logic level, output int first);
        after_edge(edge_number + 1);
        bias_ok = level;
        first   = edge_number + 1;
        if (level)
            clear_events();
    endtask

    task automatic set_bias_at(input logic level, input int first);
        after_edge(first - 1);
        bias_ok = level;
        if (level)
            clear_events();
    endtask

    // One search from the edge that first sees bias_ok, with its whole timeline
    task automatic check_search(input int start, input logic [4:0] code, input logic fail);
        int step;

        run_to_edge(start + DONE_EDGE + 10);
        check(done === 1'b1, "done low after the search");
        check(trim === code, $sformatf("code %0d, expected %0d", trim, code));
        check(cal_fail === fail, $sformatf("cal_fail %b, expected %b", cal_fail, fail));
        check(done_edge - start == DONE_EDGE,
              $sformatf("done rose %s, expected on edge %0d", at_edge(done_edge, start), DONE_EDGE));
        check(cal_en_rises == 1 && cal_en_rise_edge - start == CAL_EN_EDGE,
              $sformatf("cal_en rose %0d times, last %s, expected once on edge %0d",
                        cal_en_rises, at_edge(cal_en_rise_edge, start), CAL_EN_EDGE));
        check(cal_en === 1'b0 && cal_en_fall_edge == done_edge,
              $sformatf("cal_en %b, fell %s, expected low from edge %0d",
                        cal_en, at_edge(cal_en_fall_edge, start), DONE_EDGE));
        check(releases == BITS, $sformatf("%0d ramp releases, expected %0d", releases, BITS));
        check(ramp_rises == BITS, $sformatf("%0d ramp resets, expected %0d", ramp_rises, BITS));
        for (step = 0; step < BITS && step < releases && step < ramp_rises; step++) begin
            check(release_edge[step] - start == RELEASE_EDGE + step * STEP_CYCLES,
                  $sformatf("ramp %0d released on edge %0d, expected %0d", step,
                            release_edge[step] - start, RELEASE_EDGE + step * STEP_CYCLES));
            check(ramp_rise_edge[step] - start
                  == RELEASE_EDGE - RESET_CYCLES + (step + 1) * STEP_CYCLES,
                  $sformatf("ramp %0d reset on edge %0d, expected %0d", step,
                            ramp_rise_edge[step] - start,
                            RELEASE_EDGE - RESET_CYCLES + (step + 1) * STEP_CYCLES));
        end
        check_monitors();
    endtask

    // After done nothing may move, whatever bias_ok does
    task automatic check_held(input logic [4:0] code, input logic fail, input int cycles);
        clear_events();
        run_to_edge(edge_number + cycles);
        check(done === 1'b1 && trim === code && cal_fail === fail,
              $sformatf("after done: done %b code %0d cal_fail %b, expected 1, %0d, %b",
                        done, trim, cal_fail, code, fail));
        check(cal_en_rises == 0 && releases == 0,
              $sformatf("after done: cal_en rose %0d times, %0d ramp releases",
                        cal_en_rises, releases));
        check_monitors();
    endtask

    task automatic check_quiet(input int cycles, input string where);
        clear_events();
        run_to_edge(edge_number + cycles);
        check(cal_en_rises == 0 && releases == 0,
              $sformatf("%s: cal_en rose %0d times, %0d ramp releases", where, cal_en_rises,
                        releases));
        check(done_edge < 0, $sformatf("%s: done rose", where));
        check_idle(where);
        check_monitors();
    endtask

    // bias_ok lost at `lost` edges after start, then back after a pause
    task automatic check_abort(input string name, input logic [4:0] code, input int lost);
        int start, fall;

        restart(name, code, RAMP);
        set_bias(1'b1, start);
        fall = start + lost;
        set_bias_at(1'b0, fall);
        run_to_edge(fall + ABORT_EDGE);
        check(cal_en_fall_edge == fall + ABORT_EDGE,
              $sformatf("cal_en fell %s after bias_ok, expected on edge %0d",
                        at_edge(cal_en_fall_edge, fall), ABORT_EDGE));
        check_idle("at the abort");
        check_quiet(IDLE_CYCLES, "bias_ok low after the abort");
        set_bias(1'b1, start);
        check_search(start, code, 1'b0);
    endtask

    // A pulse of `length` cycles, sampled high on exactly that many edges
    task automatic check_pulse(input int length);
        int first;

        set_bias(1'b1, first);
        set_bias_at(1'b0, first + length);
        check_quiet(100, $sformatf("%0d-cycle pulse", length));
    endtask

    int start, code;

    initial begin
        clear_events();
        clear_monitors();

        // Every target code
        for (code = 0; code < 32; code++) begin
            restart($sformatf("target %0d", code), 5'(code), RAMP);
            check_idle("after reset");
            set_bias(1'b1, start);
            check_search(start, 5'(code), code == 0 || code == 31);
            check_held(5'(code), code == 0 || code == 31, HOLD_CYCLES);
        end

        // Comparator stuck
        restart("cmp stuck high", 5'd12, STUCK_HIGH);
        set_bias(1'b1, start);
        check_search(start, 5'd0, 1'b1);
        restart("cmp stuck low", 5'd12, STUCK_LOW);
        set_bias(1'b1, start);
        check_search(start, 5'd31, 1'b1);

        // bias_ok never rises
        restart("bias_ok never rises", 5'd7, RAMP);
        check_quiet(IDLE_CYCLES, "bias_ok low");

        // bias_ok late
        restart("bias_ok late", 5'd7, RAMP);
        check_quiet(LATE_CYCLES, "before bias_ok");
        set_bias(1'b1, start);
        check_search(start, 5'd7, 1'b0);

        // Pulses on bias_ok shorter than the wait
        restart("bias_ok pulses", 5'd20, RAMP);
        check_pulse(1);
        check_pulse(10);
        check_pulse(19);

        // A 20-cycle pulse is long enough, and the settle is then cut short
        restart("bias_ok 20-cycle pulse", 5'd20, RAMP);
        set_bias(1'b1, start);
        set_bias_at(1'b0, start + 20);
        run_to_edge(start + 100);
        check(cal_en_rises == 1 && cal_en_rise_edge - start == CAL_EN_EDGE
              && cal_en_fall_edge - start == CAL_EN_EDGE + 1,
              $sformatf("cal_en rose %0d times, %s, and fell %s, expected on edges %0d and %0d",
                        cal_en_rises, at_edge(cal_en_rise_edge, start),
                        at_edge(cal_en_fall_edge, start), CAL_EN_EDGE, CAL_EN_EDGE + 1));
        check(releases == 0, $sformatf("%0d ramp releases in the settle", releases));
        check_idle("after the pulse");
        check_monitors();

        // A dip during the wait starts the count again
        restart("bias_ok dip in the wait", 5'd20, RAMP);
        set_bias(1'b1, start);
        set_bias_at(1'b0, start + 10);
        set_bias_at(1'b1, start + 11);
        check_search(start + 11, 5'd20, 1'b0);

        // bias_ok lost with cal_en high
        check_abort("bias_ok lost in the settle", 5'd3, 30);
        check_abort("bias_ok lost in bit 4", 5'd26, 80);
        check_abort("bias_ok lost at the bit 2 sample", 5'd11,
                    RELEASE_EDGE + 2 * STEP_CYCLES + RAMP_CYCLES);
        check_abort("bias_ok lost on the last edge", 5'd17, DONE_EDGE - ABORT_EDGE);

        // bias_ok lost after done
        restart("bias_ok lost just after done", 5'd17, RAMP);
        set_bias(1'b1, start);
        set_bias_at(1'b0, start + DONE_EDGE - ABORT_EDGE + 1);
        check_search(start, 5'd17, 1'b0);
        check_held(5'd17, 1'b0, HOLD_CYCLES);

        restart("bias_ok lost after done", 5'd9, RAMP);
        set_bias(1'b1, start);
        check_search(start, 5'd9, 1'b0);
        set_bias(1'b0, start);
        check_held(5'd9, 1'b0, HOLD_CYCLES);
        set_bias(1'b1, start);
        check_held(5'd9, 1'b0, HOLD_CYCLES);

        restart("bias_ok lost after a failed search", 5'd31, RAMP);
        set_bias(1'b1, start);
        check_search(start, 5'd31, 1'b1);
        set_bias(1'b0, start);
        check_held(5'd31, 1'b1, HOLD_CYCLES);

        // Only rst_n starts a new search
        case_name = "rst_n after done";
        target    = 5'd22;
        after_edge(edge_number + 1);
        rst_n = 1'b0;
        #1;
        check_idle("in reset after done");
        after_edge(edge_number + 3);
        rst_n = 1'b1;
        set_bias(1'b1, start);
        check_search(start, 5'd22, 1'b0);

        // Reset in the middle of a search
        restart("reset in the search", 5'd5, RAMP);
        set_bias(1'b1, start);
        after_edge(start + 200);
        rst_n = 1'b0;
        #1;
        check_idle("right after rst_n fell");
        target = 5'd28;
        after_edge(edge_number + 3);
        check_idle("in reset");
        rst_n = 1'b1;
        start = edge_number + 1;
        clear_events();
        check_search(start, 5'd28, 1'b0);

        $display("cal_sar_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

    initial begin
        #(WATCHDOG * PERIOD_NS);
        $fatal(1, "cal_sar_tb ran past %0d cycles", WATCHDOG);
    end

endmodule
