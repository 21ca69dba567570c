* Sactick: what the product puts on each ring clock that the analog top hands to the logic, for
* every bench that loads a level shifter with its next stage (the specification: "load each block
* with its next stage"). One place: the decks include this file, benches/whole_decks.py too.
*
* The logic's clock pins, from the routed logic (flow/flow.py, the stock flow on rtl/ of commit
* f3944f4, 6_final.v and 6_final.spef, 2026-12-25), as the kit's cells:
*   clk_hrro  no clock tree (flow/config.mk, CTS_ARGS): four clock pins straight on the net,
*             u_div.u_q0 and u_div.u_out (sg13g2_dfrbpq_1, CLK 2.77 fF in the typical Liberty),
*             u_div.u_cg2 and u_seq.u_cg (sg13g2_lgcp_1, CLK 4.94 fF)
*   clk_rro   the root of its clock tree, clkbuf_0_clk_rro (sg13g2_buf_4, A 3.70 fF)
*   clk_cro   the root of its clock tree, clkbuf_0_clk_cro (sg13g2_buf_4, A 3.70 fF)
* The cells' other inputs are held (D low, RESET_B high, GATE low): the load that a clock pin
* puts on its net is its input stage's, which switches with the clock in any state.
*
* Wire, as the kit's cparasitic:
*   the routed net inside the logic, the wire capacitance of the same run's 6_final.spef (ground
*   and coupling, pins excluded): clk_hrro 23.0 fF (its port sits on the block's edge, about
*   50 um from the four cells), clk_rro 9.8 fF, clk_cro 30.2 fF (its port and its root buffer
*   about 190 um apart);
*   the run from the analog top to the logic's port, 10 fF each: about 100 um of Metal2/Metal3
*   (the analog top and the logic are not yet placed side by side in one drawing).
.subckt clk_pins_hrro ck VDD VSS
Xw_route ck VSS cparasitic c=23f
Xw_run   ck VSS cparasitic c=10f
Xq0  q0  ck VSS VDD VDD VSS sg13g2_dfrbpq_1
Xout qo  ck VSS VDD VDD VSS sg13g2_dfrbpq_1
Xcg2 g2  ck VSS VDD VSS sg13g2_lgcp_1
Xcg  g1  ck VSS VDD VSS sg13g2_lgcp_1
.ends clk_pins_hrro

.subckt clk_pins_rro ck VDD VSS
Xw_route ck VSS cparasitic c=9.8f
Xw_run   ck VSS cparasitic c=10f
Xroot tree ck VDD VSS sg13g2_buf_4
.ends clk_pins_rro

.subckt clk_pins_cro ck VDD VSS
Xw_route ck VSS cparasitic c=30.2f
Xw_run   ck VSS cparasitic c=10f
Xroot tree ck VDD VSS sg13g2_buf_4
.ends clk_pins_cro

