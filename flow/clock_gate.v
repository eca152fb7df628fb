// ---------------------------------------------------------------------------
// clock_gate.v     kit integrated clock gate for synthesis
// ---------------------------------------------------------------------------

module clock_gate (
    input  wire clk,
    input  wire enable,
    output wire gated_clk
);

    // The platform lists this cell as dont-use, which only keeps the tools
    // from choosing it. The instance is kept as written.
    (* keep *)
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

endmodule
