// PRBS7 checker for one DQ

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        valid,
    input  logic [31:0] data,
    output logic [3:0]  errors
);

    logic [6:0]  history;
    logic        primed;
    logic [32:0] stream;
    logic [31:0] wrong;
    logic        bad;

    // Predict each bit from the ones 6 and 7 before it (x^7 + x^6 + 1).
    // The first word after a clear only fills the history.
    assign stream = {data[25:0], history};

    for (genvar n = 0; n < 32; n++) begin : g_bit
        assign wrong[n] = data[n] ^ stream[n] ^ stream[n+1];
    end

    // A run of seven zeros is never in PRBS7. Inside a word it ends in a
    // mispredicted one, so only a run reaching the last bit needs its own test.
    assign bad = |wrong || data[31:25] == 7'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            primed <= 1'b0;
            errors <= '0;
        end else if (clear) begin
            primed <= 1'b0;
            errors <= '0;
        end else if (enable && valid) begin
            primed <= 1'b1;
            if (primed && bad && errors != 4'hf) errors <= errors + 4'd1;
        end

    always_ff @(posedge clk)
        if (enable && valid) history <= data[31:25];

endmodule
