// Glitch-free clock gate: a latch that holds the enable while the clock is
// high, and an AND. The stock flow maps it onto the kit's integrated clock
// gate (flow/clock_gate_asap7.sv), so that the latch and the AND share one
// clock pin; this is its function for simulation and the area count.

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gated = clk & enable_held;

endmodule
