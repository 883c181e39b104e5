// The clock gate of rtl/clock_gate.sv as the kit's integrated clock gate, for
// the stock flow only. Its latch and AND share the CLK pin, so the clock tree
// cannot put the latch's clock later than the AND's (which let a latch that
// was still open pass an enable change into a high clock). SE is the scan
// enable, unused.

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    ICGx1_ASAP7_75t_R u_icg (
        .CLK  (clk),
        .ENA  (enable),
        .SE   (1'b0),
        .GCLK (gated)
    );

endmodule
