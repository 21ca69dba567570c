// ratio_counter: the temperature measurement N = 2^(10-k) * (RRO edges in 2^k CRO cycles).
//
// CRO domain (clk_cro): on the synchronised request it raises win for exactly 2^k CRO cycles
// (k = 10 if k10 else 6), waits 3 CRO cycles after win falls, then takes the RRO count.
// RRO domain (clk_rro): counts RRO rising edges while gate = sync2_rro(win) is high, so the
// gate opens and closes through the same two-flop delay; the count is 2^k * fRRO/fCRO within
// one count. The counter saturates at 2^16 (bit 16 sticks) so that an overflow stays visible.
//
// The pins cal_k10, c2, c1, c0 are sampled on the CRO edge that opens the window (the pins
// are static during calibration by the datasheet's rule; sampling them here keeps 97 loaded
// registers and their enable out of the fast HRRO domain).
//
// Crossings:
//   req (HRRO -> CRO)  level, through sync2.
//   win (CRO -> RRO)   level, through sync2.
//   cnt (RRO -> CRO)   17-bit multi-bit crossing, stable: it is read 3 CRO cycles after win
//                      fell, when the RRO gate has closed (sync2 takes 2..3 RRO cycles, and
//                      an RRO cycle is about 1/16 of a CRO cycle), so no bit is changing.
// Output n, n_fault, n_valid: CRO-domain registers; n_valid rises once and stays until reset.
module ratio_counter (
    input  logic        clk_cro,
    input  logic        rst_c_n,   // CRO-domain reset (asynchronous assert, synchronised release)
    input  logic        clk_rro,
    input  logic        rst_r_n,   // RRO-domain reset (asynchronous assert, synchronised release)
    input  logic        req,       // from the sequencer (HRRO domain): open the window
    input  logic        cal_k10,   // pin: 1 gives 2^10 CRO cycles, 0 gives 2^6
    input  logic [31:0] c2_in,     // pins, sampled as the window opens
    input  logic [31:0] c1_in,
    input  logic [31:0] c0_in,
    output logic [31:0] c2,        // sampled coefficients, for poly_eval
    output logic [31:0] c1,
    output logic [31:0] c0,
    output logic [15:0] n,         // N, unsigned, scaled to k = 10; 65535 on overflow
    output logic        n_fault,   // count overflowed 16 bits or N < 2048
    output logic        n_valid    // n and n_fault are final
);
    // ---------------- CRO domain ----------------
    localparam logic [1:0] C_IDLE = 2'd0, C_WIN = 2'd1, C_GAP = 2'd2, C_DONE = 2'd3;

    logic [1:0]  cstate;
    logic        req_c;
    logic        win;
    logic        k10;    // sampled cal_k10
    logic [9:0]  wcnt;   // CRO cycles inside the window
    logic [1:0]  gcnt;   // CRO cycles after the window
    logic [16:0] cnt;    // RRO domain count (read here only when stable, see above)

    sync2 u_req_sync (.clk(clk_cro), .rst_n(rst_c_n), .d(req), .q(req_c));

    // Last window cycle: 2^k - 1 counted edges already.
    logic wlast;
    assign wlast = k10 ? (wcnt == 10'h3FF) : (wcnt[5:0] == 6'h3F);

    // N from the stable count: k = 6 counts are scaled by 16 so that one set of coefficients
    // serves both k. Overflow (N >= 2^16) saturates N at 65535.
    logic        ovf;
    logic [15:0] n_scaled;
    logic [15:0] n_next;
    assign ovf      = k10 ? cnt[16] : (cnt[16:12] != 5'd0);
    assign n_scaled = k10 ? cnt[15:0] : {cnt[11:0], 4'b0000};
    assign n_next   = ovf ? 16'hFFFF : n_scaled;

    always_ff @(posedge clk_cro or negedge rst_c_n) begin
        if (!rst_c_n) begin
            cstate  <= C_IDLE;
            win     <= 1'b0;
            wcnt    <= 10'd0;
            gcnt    <= 2'd0;
            n       <= 16'd0;
            n_fault <= 1'b0;
            n_valid <= 1'b0;
            k10     <= 1'b0;
            c2      <= 32'd0;
            c1      <= 32'd0;
            c0      <= 32'd0;
        end else begin
            case (cstate)
                C_IDLE: if (req_c) begin
                    win    <= 1'b1;          // high from this edge for exactly 2^k cycles
                    k10    <= cal_k10;
                    c2     <= c2_in;
                    c1     <= c1_in;
                    c0     <= c0_in;
                    wcnt   <= 10'd0;
                    cstate <= C_WIN;
                end
                C_WIN: begin
                    wcnt <= wcnt + 10'd1;
                    if (wlast) begin
                        win    <= 1'b0;
                        gcnt   <= 2'd0;
                        cstate <= C_GAP;
                    end
                end
                C_GAP: begin
                    gcnt <= gcnt + 2'd1;
                    if (gcnt == 2'd2) begin  // third CRO edge after win fell
                        n       <= n_next;
                        n_fault <= ovf | (n_next < 16'd2048);
                        n_valid <= 1'b1;
                        cstate  <= C_DONE;
                    end
                end
                default: ;                   // C_DONE: hold until reset
            endcase
        end
    end

    // ---------------- RRO domain ----------------
    logic gate;

    sync2 u_win_sync (.clk(clk_rro), .rst_n(rst_r_n), .d(win), .q(gate));

    always_ff @(posedge clk_rro or negedge rst_r_n) begin
        if (!rst_r_n)
            cnt <= 17'd0;
        else if (gate && !cnt[16])   // saturate at 2^16
            cnt <= cnt + 17'd1;
    end
endmodule
