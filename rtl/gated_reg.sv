// Register behind a latch-based clock gate

module gated_reg #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic enable_held;
    logic gated;

    // Hold the enable while the clock is high so that the gated clock has
    // no glitch. The flow must time the AND as a clock gate.
    always_latch
        if (!clk) enable_held = enable;

    assign gated = clk & enable_held;

    always_ff @(posedge gated or negedge rst_n)
        if (!rst_n) q <= '0;
        else        q <= d;

endmodule
