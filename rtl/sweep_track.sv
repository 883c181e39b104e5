// Pass range of each DQ, and of the byte vote, over a sweep

module sweep_track (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        update,
    input  logic [6:0]  value,
    input  logic [8:0]  pass,
    input  logic [2:0]  select,
    output logic [8:0]  seen,
    output logic [62:0] first,
    output logic [6:0]  vote_last,
    output logic [6:0]  first_sel,
    output logic [6:0]  last_sel
);

    logic [62:0] last;

    // Keep the first and the last passing value. A lane's values mean
    // nothing until it has been seen, so they take no reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            seen <= '0;
        else if (clear)
            seen <= '0;
        else if (update)
            seen <= seen | pass;

    always_ff @(posedge clk)
        if (update && !clear)
            for (int lane = 0; lane < 9; lane++)
                if (pass[lane]) begin
                    if (!seen[lane]) first[7*lane +: 7] <= value;
                    last[7*lane +: 7] <= value;
                end

    // Read one DQ for the shared arithmetic of the trainers
    assign first_sel = first[7*select +: 7];
    assign last_sel  = last[7*select +: 7];
    assign vote_last = last[62:56];

endmodule
