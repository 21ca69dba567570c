// sequencer: the calibration's order of events, on the HRRO clock (which always runs).
//
//   reset release (two-flop synchroniser) -> W_UP cycles -> en_rro, en_cro high
//   -> W_ON cycles -> window opens: req high (the CRO domain samples cal_k10 and the
//      coefficients as it opens the window), and the watchdog code M0 is frozen
//   -> done from the CRO domain (through sync2): code, cal_fault, n_count taken
//      or the watchdog (2^WDOG_LOG2 cycles without done): code = clamped round(c0/256), cal_fault
//   -> en_rro, en_cro low (the rings stop only after the arithmetic) -> W_OFF cycles
//   -> start: one-cycle pulse that starts period_divider with code.
//
// Cycle counts: en rises on the W_UP-th HRRO edge after rst_h_n rose; req on the W_ON-th edge
// after that; start on the W_OFF-th edge after the edge that took the result. The watchdog
// acts on the (2^WDOG_LOG2 + 1)-th edge after the window opened if done has not arrived.
// All reset values are 0, so Verilator's all-zero start is the reset state.
//
// Timing at the fastest HRRO (2.2 ns against the slow Liberty): one counter serves every wait,
// split into a 6-bit low part, a 6-bit middle part and a high part (7 bits by default), each
// stepped by a registered carry, and the end of a wait is a registered compare (hit, set one
// cycle early). No path holds more than a 7-bit increment or a 20-input compare.
//
// Run-mode power: in S_RUN nothing here changes, so all registers but the reset synchroniser
// are clocked through a clock gate (clock_gate) that closes one cycle after start; a closed
// gate holds code, n_count, cal_fault and the rest until rst_n clears them.
module sequencer #(
    parameter int W_UP      = sactick_pkg::W_UP,
    parameter int W_ON      = sactick_pkg::W_ON,
    parameter int W_OFF     = sactick_pkg::W_OFF,
    parameter int WDOG_LOG2 = sactick_pkg::WDOG_LOG2
) (
    input  logic        clk,        // HRRO clock
    input  logic        rst_n,      // pin, asynchronous, active low
    output logic        rst_h_n,    // HRRO-domain reset: asynchronous assert, synchronised release
    // pins c0[31:7] (bits 6:0 do not affect the rounding), for the watchdog's code
    input  logic [31:7] c0_in,
    // to the rings and the CRO domain
    output logic        en_rro,
    output logic        en_cro,
    output logic        req,
    // from the CRO domain: done (level) and results that are stable once done is high
    input  logic        done_c,
    input  logic [9:0]  code_c,
    input  logic        fault_c,
    input  logic [15:0] n_c,
    // results and the divider's start
    output logic [9:0]  code,
    output logic [15:0] n_count,
    output logic        cal_fault,
    output logic        start,
    output logic        load        // S_OFF: the divider takes its half periods from code
);
    localparam int WMAX = (W_UP > W_ON) ? ((W_UP > W_OFF) ? W_UP : W_OFF)
                                        : ((W_ON > W_OFF) ? W_ON : W_OFF);
    localparam int CW0  = ($clog2(WMAX) > WDOG_LOG2) ? $clog2(WMAX) : WDOG_LOG2;
    localparam int CW   = ((CW0 > 12) ? CW0 : 12) + 1;  // counter width, > 12
    localparam int LW   = 6;                            // low part:    cnt[5:0]
    localparam int MW   = 6;                            // middle part: cnt[11:6]

    localparam logic [2:0] S_UP = 3'd0, S_ON = 3'd1, S_WIN = 3'd2, S_OFF = 3'd3, S_RUN = 3'd4;

    // The waits must be at least 2 cycles (hit is set one cycle early; period_divider takes
    // its half-period counts from code one cycle before start).
    if (W_UP < 2 || W_ON < 2 || W_OFF < 2 || WDOG_LOG2 < 2) begin : g_bad_params
        $error("sequencer: W_UP, W_ON, W_OFF and WDOG_LOG2 must be at least 2");
    end

    logic [2:0]       state;
    logic [CW-1:0]    cnt;      // cycles in this state: {high, middle, low}
    logic             carry1;   // low part all ones now: the middle part steps on this edge
    logic             carry2;   // low and middle parts all ones now: the high part steps
    logic             hit;      // the wait of this state ends on this edge
    logic             clr;      // leave the state: clear the counter
    logic             done_h;
    logic [9:0]       m0;       // watchdog code from the c0 pins, frozen when the window opens

    // Clock gate: in S_RUN every register below rests (the counter at 0, the results held),
    // so they take the HRRO clock only through a gate that is open in every other state and
    // for the one S_RUN cycle that ends the start pulse. Only the reset synchroniser keeps the
    // free clock (rst_h_n's release must not wait for the gate). rst_h_n clears state to S_UP
    // and start to 0 asynchronously, so gate_en is 1 in reset and the latch takes 1 on the
    // first low phase of the clock; from an unknown state too.
    logic gclk;
    logic gate_en;

    assign gate_en = (state != S_RUN) || start;
    assign load    = (state == S_OFF);

    sync2      u_rst_sync  (.clk(clk),  .rst_n(rst_n),   .d(1'b1),   .q(rst_h_n));
    clock_gate u_cg        (.clk(clk),  .en(gate_en),    .gclk(gclk));
    sync2      u_done_sync (.clk(gclk), .rst_n(rst_h_n), .d(done_c), .q(done_h));

    // Watchdog code M0 = clamp((c0 + 128) >>> 8, 128, 1023), written without a 32-bit adder:
    // (c0 + 128) >>> 8 = c0[31:8] + c0[7]; c0 < 0 gives M0 <= 0, c0[30:18] != 0 gives M0 >= 1024,
    // else M0 = c0[17:8] + c0[7], an 11-bit sum. c is c0[31:7], indexed as in c0.
    function automatic logic [9:0] m0_of(input logic [31:7] c);
        logic [10:0] s;
        s = {1'b0, c[17:8]} + {10'd0, c[7]};
        if (c[31])                   m0_of = 10'd128;
        else if (c[30:18] != 13'd0)  m0_of = 10'd1023;
        else if (s > 11'd1023)       m0_of = 10'd1023;
        else if (s < 11'd128)        m0_of = 10'd128;
        else                         m0_of = s[9:0];
    endfunction

    // The wait ends on the edge where cnt = W - 1, so hit is set on the edge before, from
    // cnt = W - 2 in the same state (never on the edge that leaves a state).
    logic hit_next;
    always_comb begin
        case (state)
            S_UP:    hit_next = (cnt == CW'(W_UP  - 2));
            S_ON:    hit_next = (cnt == CW'(W_ON  - 2));
            S_OFF:   hit_next = (cnt == CW'(W_OFF - 2));
            default: hit_next = 1'b0;
        endcase
    end

    assign clr = hit || (state == S_WIN && (done_h || cnt[WDOG_LOG2]));

    // Counter: the low part increments every cycle, the others on registered carries, which
    // are set one cycle ahead (the low part at all ones less one; the middle part does not
    // change between that cycle and the next).
    localparam logic [LW-1:0] LO_PRE = {{(LW-1){1'b1}}, 1'b0};
    localparam logic [MW-1:0] MI_ONE = {MW{1'b1}};

    always_ff @(posedge gclk or negedge rst_h_n) begin
        if (!rst_h_n) begin
            cnt    <= '0;
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            hit    <= 1'b0;
        end else if (clr || state == S_RUN) begin
            cnt    <= '0;                // S_RUN: the counter rests
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            hit    <= 1'b0;
        end else begin
            cnt[LW-1:0] <= cnt[LW-1:0] + 1'b1;
            if (carry1)
                cnt[LW+MW-1:LW] <= cnt[LW+MW-1:LW] + 1'b1;
            if (carry2)
                cnt[CW-1:LW+MW] <= cnt[CW-1:LW+MW] + 1'b1;
            carry1 <= (cnt[LW-1:0] == LO_PRE);
            carry2 <= (cnt[LW-1:0] == LO_PRE) && (cnt[LW+MW-1:LW] == MI_ONE);
            hit    <= hit_next;
        end
    end

    always_ff @(posedge gclk or negedge rst_h_n) begin
        if (!rst_h_n) begin
            state     <= S_UP;
            en_rro    <= 1'b0;
            en_cro    <= 1'b0;
            req       <= 1'b0;
            m0        <= 10'd0;
            code      <= 10'd0;
            n_count   <= 16'd0;
            cal_fault <= 1'b0;
            start     <= 1'b0;
        end else begin
            start <= 1'b0;
            case (state)
                S_UP: begin
                    m0 <= m0_of(c0_in);        // static pin, registered
                    if (hit) begin
                        en_rro <= 1'b1;
                        en_cro <= 1'b1;
                        state  <= S_ON;
                    end
                end
                S_ON: begin
                    m0 <= m0_of(c0_in);        // last update on the edge that opens the window
                    if (hit) begin
                        req   <= 1'b1;
                        state <= S_WIN;
                    end
                end
                S_WIN: if (done_h) begin
                    code      <= code_c;       // stable CRO-domain registers (written before done)
                    n_count   <= n_c;
                    cal_fault <= fault_c;
                    en_rro    <= 1'b0;
                    en_cro    <= 1'b0;
                    state     <= S_OFF;
                end else if (cnt[WDOG_LOG2]) begin
                    code      <= m0;           // the CRO never finished
                    cal_fault <= 1'b1;
                    en_rro    <= 1'b0;
                    en_cro    <= 1'b0;
                    state     <= S_OFF;
                end
                S_OFF: if (hit) begin
                    start <= 1'b1;
                    state <= S_RUN;
                end
                default: ;                     // S_RUN: hold
            endcase
        end
    end
endmodule
