// PRBS7 checker for one DQ

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        follow,
    input  logic        restart,
    input  logic        clear,
    input  logic        valid,
    input  logic [31:0] data,
    output logic        clean,
    output logic [3:0]  errors
);

    logic [6:0]  history;
    logic        primed;
    logic [32:0] stream;
    logic [31:0] wrong;
    logic        bad;

    // Predict each bit from the ones 6 and 7 before it (x^7 + x^6 + 1).
    // Without a history the first seven bits of the word seed the rest.
    assign stream = {data[25:0], history};

    for (genvar n = 0; n < 32; n++) begin : g_bit
        assign wrong[n] = data[n] ^ stream[n] ^ stream[n+1];
    end

    // A run of seven zeros is never in PRBS7. Inside a word it ends in a
    // mispredicted one, so only a run reaching the last bit needs its own test.
    assign bad   = |wrong[31:7] || (primed && |wrong[6:0]) || data[31:25] == 7'd0;
    assign clean = !bad;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            primed <= 1'b0;
            errors <= '0;
        end else if (clear) begin
            primed <= 1'b0;
            errors <= '0;
        end else begin
            if (restart)
                primed <= 1'b0;
            else if (follow && valid)
                primed <= 1'b1;
            if (enable && valid && bad && errors != 4'hf) errors <= errors + 4'd1;
        end

    always_ff @(posedge clk)
        if (follow && valid) history <= data[31:25];

endmodule
