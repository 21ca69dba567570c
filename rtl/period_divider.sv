// period_divider: clk_out = fHRRO / M, on the HRRO clock.
//
// clk_out is high for floor(M/2) HRRO cycles and low for ceil(M/2), so one period is M cycles
// (dividing the period, not the half period, halves the step of the reference paper's DCO,
// section III-B). clk_out stays low until start; the start edge raises clk_out and cal_done
// together, so the output begins with a full period, rising edge first. cal_done then stays
// high until reset.
//
// The half-period counts less one (hm1, lm1) are registered from code on the edges of the
// sequencer's S_OFF wait only (a clock gate: they hold otherwise); code is stable from the
// start of that wait (at least two cycles before start) until reset.
// Timing at the fastest HRRO (2.2 ns, slow Liberty): the 9-bit down counter is a 4-bit low part
// and a 5-bit high part that steps on a registered borrow, and the end of a half period is a
// registered flag (last, set when the count reaches 0), so no loop holds a 9-bit borrow chain.
// M >= 128, so neither half period is shorter than 64 cycles.
module period_divider (
    input  logic       clk,       // HRRO clock
    input  logic       rst_n,     // HRRO-domain reset (asynchronous assert, synchronised release)
    input  logic [9:0] code,      // M, 128..1023
    input  logic       start,     // one-cycle pulse
    input  logic       load,      // take hm1, lm1 from code on this edge (the sequencer's S_OFF)
    output logic       clk_out,
    output logic       cal_done
);
    logic [8:0] hm1, lm1;   // floor(M/2) - 1 and ceil(M/2) - 1
    logic [8:0] c;          // cycles left in this half period, less one: {high, low}
    logic       borrow;     // the low part is 0 now: the high part steps on this edge
    logic       last;       // c is 0: this edge ends the half period
    logic       running;
    logic [8:0] next_half;  // the count of the half period that starts on this edge

    assign next_half = clk_out ? lm1 : hm1;

    // hm1 and lm1 are read only from the start edge on, and code does not change from the
    // sequencer's S_OFF (which ends with the start edge) until reset, so they take the clock
    // through a gate that is open only in S_OFF (load): W_OFF >= 2 edges load them before
    // start. Outside S_OFF, in reset included, load is 0 and they hold. The counter keeps the
    // free clock.
    logic gclk;

    clock_gate u_cg (.clk(clk), .en(load), .gclk(gclk));

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            hm1 <= 9'd0;
            lm1 <= 9'd0;
        end else begin
            hm1 <= code[9:1] - 9'd1;
            lm1 <= code[9:1] - {8'd0, ~code[0]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            c        <= 9'd0;
            borrow   <= 1'b0;
            last     <= 1'b0;
            running  <= 1'b0;
            clk_out  <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            if (!running) begin
                if (start) begin
                    running  <= 1'b1;
                    clk_out  <= 1'b1;      // first rising edge, with cal_done
                    cal_done <= 1'b1;
                    c        <= hm1;
                    borrow   <= (hm1[3:0] == 4'd0);
                end
            end else if (last) begin
                clk_out <= ~clk_out;
                c       <= next_half;
                borrow  <= (next_half[3:0] == 4'd0);
                last    <= 1'b0;
            end else begin
                c[3:0] <= c[3:0] - 4'd1;
                if (borrow)
                    c[8:4] <= c[8:4] - 5'd1;
                borrow <= (c[3:0] == 4'd1);
                last   <= (c == 9'd1);
            end
        end
    end
endmodule
