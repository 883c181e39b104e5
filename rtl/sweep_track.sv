// Pass range of each DQ, and of the byte vote, over a sweep

module sweep_track (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        update,
    input  logic [6:0]  value,
    input  logic [8:0]  pass,
    input  logic        keep_run,
    input  logic [6:0]  reference,
    input  logic        lane_mode,
    input  logic [47:0] lane_reference,
    input  logic [2:0]  select,
    output logic [8:0]  seen,
    output logic [62:0] first,
    output logic [6:0]  vote_last,
    output logic [6:0]  first_sel,
    output logic [6:0]  last_sel
);

    wire  [62:0] last;
    logic [7:0]  closed;
    logic [7:0]  stale;
    logic [7:0]  not_past;
    logic [8:0]  taking;
    logic [8:0]  renew;
    logic [7:0]  ends;
    logic [7:0]  stray;
    logic [7:0]  long_run;
    logic [15:0] run_length;
    logic [15:0] run_length_next;
    logic [7:0]  forget;

    // With keep_run a DQ keeps only the run of passes that holds the
    // reference: a run that ends short of it is forgotten, and the first
    // fail past it closes the DQ. A PRBS7 trial can pass a whole bit away
    // from the eye when the idle bits beside the burst happen to continue
    // the sequence, and first and last passes alone would take in those
    // stray runs. The byte vote serves only the coarse sweep.
    //
    // In the strobe sweeps a run shorter than one coarse step is a stray
    // and is forgotten wherever it ends, since a pass at the eye's edge
    // followed by a fail would otherwise close the DQ on a one-code range.
    //
    // In lane_mode (the VREF sweeps) each DQ's reference is its own VREF
    // code, and a run that ends short of it stays stale until a later run
    // replaces it. A DQ whose eye lies wholly below its code, as a clipped
    // one can, then keeps that run.
    for (genvar lane = 0; lane < 8; lane++) begin : g_lane
        assign not_past[lane] = lane_mode ? value[5:0] <= lane_reference[6*lane +: 6] : value <= reference;
    end

    assign taking = pass & {1'b1, ~closed};
    assign renew  = ~seen | {1'b0, stale};
    assign ends   = {8{keep_run}} & seen[7:0] & ~pass[7:0] & ~closed & ~stale;
    assign stray = {8{!lane_mode}} & ~long_run;

    assign forget = ends & (not_past | stray) & {8{!lane_mode}};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            seen <= '0;
        else if (clear)
            seen <= '0;
        else if (update)
            seen <= (seen | taking) & ~{1'b0, forget};

    // Run state, cleared at the start of each sweep before it is read, so
    // it takes no reset
    always_ff @(posedge clk)
        if (clear) begin
            closed <= '0;
            stale  <= '0;
        end else if (update) begin
            closed <= closed | (ends & ~not_past & ~stray);
            stale  <= (stale & ~pass[7:0]) | (ends & not_past & {8{lane_mode}});
        end

    // Count the passes of each run after its first, up to 3. A lane that
    // does not take a pass starts again from 0, since its run has ended.
    for (genvar lane = 0; lane < 8; lane++) begin : g_length
        assign long_run[lane] = &run_length[2*lane +: 2];
        assign run_length_next[2*lane +: 2] = {2{pass[lane] && seen[lane]}}
                                            & {|run_length[2*lane +: 2], run_length[2*lane + 1] | !run_length[2*lane]};
    end

    gated_reg #(.WIDTH(16)) u_length (
        .clk    (clk),
        .rst_n  (1'b1),
        .enable (update && !clear),
        .d      (run_length_next),
        .q      (run_length)
    );

    // Keep the first and the last passing value, each group behind its own
    // clock gate. A lane's values mean nothing until it has been seen, so
    // they take no reset.
    for (genvar lane = 0; lane < 9; lane++) begin : g_range
        logic keep;

        assign keep = update && !clear && taking[lane];

        gated_reg #(.WIDTH(7)) u_first (
            .clk    (clk),
            .rst_n  (1'b1),
            .enable (keep && renew[lane]),
            .d      (value),
            .q      (first[7*lane +: 7])
        );

        gated_reg #(.WIDTH(7)) u_last (
            .clk    (clk),
            .rst_n  (1'b1),
            .enable (keep),
            .d      (value),
            .q      (last[7*lane +: 7])
        );
    end

    // Read one DQ for the shared arithmetic of the trainers
    assign first_sel = first[7*select +: 7];
    assign last_sel  = last[7*select +: 7];
    assign vote_last = last[62:56];

endmodule
