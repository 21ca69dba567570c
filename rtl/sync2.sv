// sync2: two-flop synchroniser for one level signal into the domain of clk.
// Also used as a reset synchroniser (d tied to 1): rst_n clears both flops at once
// (asynchronous assertion), and q rises on the second clk edge after rst_n rises
// (synchronous release). Reset value 0, so Verilator's all-zero start is the reset state.
module sync2 (
    input  logic clk,
    input  logic rst_n,   // asynchronous, active low
    input  logic d,       // level from another domain (or 1'b1 for a reset synchroniser)
    output logic q
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b0;
            q    <= 1'b0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
