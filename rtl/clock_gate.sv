// clock_gate: integrated clock gate for a bank of registers that rest for long stretches.
//
//   en is latched while clk is low (transparent low), gclk = clk & en_latched.
//
// The latch holds en through the high phase, so gclk never shortens a pulse or adds an edge;
// en is taken from the registers of the cycle before the edge it passes (it must settle
// before clk rises: the kit cell's clock gating setup check). A closed gate passes no rising
// edge, so the registers behind it keep their values; an asynchronous reset still reaches
// them directly. en must be 1 (not X) whenever the registers behind it must react, in
// particular during reset: then the latch takes a defined 1 on the first low phase of clk.
//
// Synthesis (the flow's front end defines SYNTHESIS) instantiates the kit's cell
// sg13g2_lgcp_1 (Liberty clock_gating_integrated_cell "latch_posedge": GATE latched while
// CLK is low, GCLK = CLK & latch), so that it is timed as a clock gate and the tree builder
// sees the gated clock as its own net. Simulation (Verilator, Icarus) uses the same function
// written out: a latch and an AND.
module clock_gate (
    input  logic clk,
    input  logic en,     // pass the next rising edge of clk
    output logic gclk
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    logic en_l;

    always_latch begin
        if (!clk) en_l = en;
    end

    assign gclk = clk & en_l;
`endif
endmodule
