// VREF search at the quarter points of the eye

module vref_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        final_pass,
    input  logic [6:0]  centre,
    input  logic [6:0]  quarter,
    output logic        sweep_start,
    output logic [7:0]  sweep_last,
    output logic        track,
    input  logic        sweep_end,
    output logic        sweeping,
    output logic [6:0]  strobe_point,
    input  logic [7:0]  seen,
    input  logic [6:0]  first_sel,
    input  logic [6:0]  last_sel,
    input  logic [47:0] vref,
    output logic [2:0]  select,
    output logic        vref_wr,
    output logic [2:0]  vref_dq,
    output logic [5:0]  vref_value,
    output logic        done,
    output logic        fail,
    output logic [3:0]  cause,
    output logic [7:0]  fail_mask,
    output logic [7:0]  clip_mask
);

    localparam logic [3:0] CAUSE_VREF_NONE = 4'd6;
    localparam logic [3:0] CAUSE_VREF_CLIP = 4'd7;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SWEEP  = 3'd1;
    localparam logic [2:0] GATHER = 3'd2;
    localparam logic [2:0] FINISH = 3'd3;
    localparam logic [2:0] HOLD   = 3'd4;

    logic [2:0] state;
    logic       upper;
    logic [7:0] low_seen;
    logic [7:0] low_half;
    logic [7:0] missing;
    logic [6:0] range_sum;
    logic [5:0] low_middle;
    logic       clipped;
    logic       both;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] both_total;
    logic [7:0] one_total;
    logic [7:0] strobe_up;
    logic [7:0] strobe_down;
    /* verilator lint_on UNUSEDSIGNAL */

    // Quarter points, held inside the strobe code range
    assign strobe_up    = {1'b0, centre} + {1'b0, quarter};
    assign strobe_down  = {1'b0, centre} - {1'b0, quarter};
    assign strobe_point = upper ? (strobe_up[7] ? 7'd127 : strobe_up[6:0])
                                : (strobe_down[7] ? 7'd0 : strobe_down[6:0]);

    assign sweep_start = run && (state == IDLE || (state == GATHER && select == 3'd7 && !upper));
    assign sweep_last  = run ? 8'd63 : 8'd0;
    assign track       = run;
    assign sweeping    = run && state == SWEEP;

    // Middle of each pass range with one bit more. The lower point's middle
    // waits in the DQ's own VREF register, its half bit beside it.
    assign range_sum  = first_sel + last_sel;
    assign low_middle = vref[6*select +: 6];
    assign clipped    = seen[select] && (first_sel == 7'd0 || last_sel == 7'd63);
    assign both       = low_seen[select] && seen[select];
    assign both_total = {1'b0, low_middle, low_half[select]} + {1'b0, range_sum} + 8'd2;
    assign one_total  = low_seen[select] ? {1'b0, low_middle, low_half[select]} + 8'd1
                                         : {1'b0, range_sum} + 8'd1;

    // Only the second search can fail
    assign done      = state == FINISH;
    assign fail      = done && final_pass && (|missing || |clip_mask);
    assign cause     = !fail ? 4'd0 : |missing ? CAUSE_VREF_NONE : CAUSE_VREF_CLIP;
    assign fail_mask = !fail ? 8'd0 : |missing ? missing : clip_mask;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            upper      <= 1'b0;
            select     <= '0;
            low_seen   <= '0;
            low_half   <= '0;
            missing    <= '0;
            clip_mask  <= '0;
            vref_wr    <= 1'b0;
            vref_dq    <= '0;
            vref_value <= '0;
        end else begin
            vref_wr <= 1'b0;

            if (!run) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        upper     <= 1'b0;
                        missing   <= '0;
                        clip_mask <= '0;
                        state     <= SWEEP;
                    end

                    SWEEP: if (sweep_end) begin
                        select <= '0;
                        state  <= GATHER;
                    end

                    // one DQ a cycle through the shared adders
                    GATHER: begin
                        if (clipped) clip_mask[select] <= 1'b1;
                        vref_dq <= select;
                        if (!upper) begin
                            low_seen[select] <= seen[select];
                            low_half[select] <= range_sum[0];
                            vref_wr          <= seen[select];
                            vref_value       <= range_sum[6:1];
                        end else begin
                            missing[select] <= !both;
                            if (both) begin
                                vref_wr    <= 1'b1;
                                vref_value <= both_total[7:2];
                            end else if (!final_pass && (low_seen[select] || seen[select])) begin
                                vref_wr    <= 1'b1;
                                vref_value <= one_total[6:1];
                            end
                        end
                        select <= select + 3'd1;
                        if (select == 3'd7) begin
                            upper <= 1'b1;
                            state <= upper ? FINISH : SWEEP;
                        end
                    end

                    FINISH: state <= HOLD;

                    default: state <= HOLD;
                endcase
            end
        end

endmodule
