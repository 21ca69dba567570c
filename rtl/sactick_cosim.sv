// sactick_cosim: sactick_logic for ngspice's d_cosim through Verilator (ngspice vlnggen).
//
// Bit map (one 101-bit input word din and one 31-bit output word dout, top bit first):
//   din[100]    clk_hrro          dout[30]     en_rro
//   din[99]     clk_rro           dout[29]     en_cro
//   din[98]     clk_cro           dout[28]     clk_out
//   din[97]     rst_n             dout[27]     cal_done
//   din[96]     cal_k10           dout[26]     cal_fault
//   din[95:64]  c2[31:0]          dout[25:10]  n_count[15:0]
//   din[63:32]  c1[31:0]          dout[9:0]    code[9:0]
//   din[31:0]   c0[31:0]
// In the XSPICE instance each list is written top bit first:
//   a_logic [clk_hrro clk_rro clk_cro rst_n cal_k10 c2_31 .. c2_0 c1_31 .. c1_0 c0_31 .. c0_0]
//   +       [en_rro en_cro clk_out cal_done cal_fault n15 .. n0 code9 .. code0] m_logic
//
// Why din is four ports and not one: ngspice 45's verilator_shim.cpp moves each port one bit at
// a time with an int mask (1 << bit), and its port table takes no Verilator wide port
// (VL_INW, over 64 bits), so no port may be wider than 32 bits. Verilator lists the ports of
// its model sorted by storage size (8, 16, 32 bits) and in declaration order within a size, and
// d_cosim numbers the inputs in that order. din_100_96 (5 bits, 8-bit storage) therefore comes
// first and the three 32-bit words follow in order: the XSPICE input list is exactly
// din[100] .. din[0]. scripts/build_cosim.sh checks this order in the generated port tables
// and fails the build if it differs.
module sactick_cosim #(
    parameter int W_UP      = sactick_pkg::W_UP,
    parameter int W_ON      = sactick_pkg::W_ON,
    parameter int W_OFF     = sactick_pkg::W_OFF,
    parameter int WDOG_LOG2 = sactick_pkg::WDOG_LOG2
) (
    input  logic [4:0]  din_100_96,   // din[100:96]
    input  logic [31:0] din_95_64,    // din[95:64]
    input  logic [31:0] din_63_32,    // din[63:32]
    input  logic [31:0] din_31_0,     // din[31:0]
    output logic [30:0] dout
);
    logic [100:0] din;
    assign din = {din_100_96, din_95_64, din_63_32, din_31_0};

    sactick_logic #(
        .W_UP(W_UP), .W_ON(W_ON), .W_OFF(W_OFF), .WDOG_LOG2(WDOG_LOG2)
    ) u_logic (
        .clk_hrro (din[100]),
        .clk_rro  (din[99]),
        .clk_cro  (din[98]),
        .rst_n    (din[97]),
        .cal_k10  (din[96]),
        .c2       (din[95:64]),
        .c1       (din[63:32]),
        .c0       (din[31:0]),
        .en_rro   (dout[30]),
        .en_cro   (dout[29]),
        .clk_out  (dout[28]),
        .cal_done (dout[27]),
        .cal_fault(dout[26]),
        .n_count  (dout[25:10]),
        .code     (dout[9:0])
    );
endmodule
