// Start-up search of the cutoff trim. Once bias_ok has been high for 20
// cycles we enable the ramp and comparator and give them 20 more to settle.
// Then each trim bit from 4 down to 0 is set, the ramp runs for 64 cycles, and
// the bit is dropped again if the comparator has already tripped, so the code
// that remains puts the crossing on count 64 (codes 0 and 31 raise cal_fail).
// If bias_ok falls while cal_en is high we start over from the wait with trim
// at 16, and after done only rst_n starts a new search.
module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal_en,
    output logic       ramp_rst,
    output logic       done,
    output logic       cal_fail
);

    localparam logic [4:0] TRIM_START    = 5'd16;
    localparam int         BIAS_CYCLES   = 20;
    localparam int         SETTLE_CYCLES = 20;

    // Step timing, counted from the cycle in which the bit is set
    localparam int RESET_CYCLES = 4;
    localparam int RAMP_CYCLES  = 64;
    localparam int SAMPLE_COUNT = RESET_CYCLES + RAMP_CYCLES + 1;
    localparam int STEP_LAST    = SAMPLE_COUNT + 1;

    typedef enum logic [1:0] {
        WAIT_BIAS,
        SETTLE,
        SEARCH,
        FINISHED
    } state_t;

    state_t     state;
    logic [6:0] count;
    logic [2:0] bit_index;

    // Synchronisers
    logic [1:0] bias_sync;
    logic [1:0] cmp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_sync <= '0;
            cmp_sync  <= '0;
        end else begin
            bias_sync <= {bias_sync[0], bias_ok};
            cmp_sync  <= {cmp_sync[0], cmp};
        end
    end

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT_BIAS;
            count     <= '0;
            bit_index <= 3'd4;
            trim      <= TRIM_START;
            cal_en    <= 1'b0;
            ramp_rst  <= 1'b1;
            done      <= 1'b0;
            cal_fail  <= 1'b0;
        end else if (cal_en && !bias_sync[1]) begin
            state     <= WAIT_BIAS;
            count     <= '0;
            bit_index <= 3'd4;
            trim      <= TRIM_START;
            cal_en    <= 1'b0;
            ramp_rst  <= 1'b1;
        end else begin
            case (state)
                WAIT_BIAS: begin
                    if (!bias_sync[1]) begin
                        count <= '0;
                    end else if (count == 7'(BIAS_CYCLES - 1)) begin
                        count  <= '0;
                        cal_en <= 1'b1;
                        state  <= SETTLE;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                SETTLE: begin
                    if (count == 7'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= SEARCH;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                // ramp_rst is released on the edge that ends count 3. cmp is
                // effectively sampled on the 64th edge after that one (the edge
                // that ends count 67), reaches the second synchroniser flop one
                // edge later and is acted on at the end of count 69. Count 70
                // completes the 71-cycle step.
                SEARCH: begin
                    count <= count + 7'd1;

                    if (count == 7'(RESET_CYCLES - 1))
                        ramp_rst <= 1'b0;

                    if (count == 7'(SAMPLE_COUNT) && cmp_sync[1])
                        trim[bit_index] <= 1'b0;

                    if (count == 7'(STEP_LAST)) begin
                        count    <= '0;
                        ramp_rst <= 1'b1;
                        if (bit_index == 3'd0) begin
                            cal_en   <= 1'b0;
                            done     <= 1'b1;
                            cal_fail <= (trim == 5'd0) || (trim == 5'd31);
                            state    <= FINISHED;
                        end else begin
                            bit_index              <= bit_index - 3'd1;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                FINISHED: ;
            endcase
        end
    end

endmodule
