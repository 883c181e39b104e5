// Register behind a clock gate

module gated_reg #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic gated;

    clock_gate u_gate (
        .clk    (clk),
        .enable (enable),
        .gated  (gated)
    );

    always_ff @(posedge gated or negedge rst_n)
        if (!rst_n) q <= '0;
        else        q <= d;

endmodule
