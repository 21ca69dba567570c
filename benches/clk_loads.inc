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
* Each root drives the next level of its tree, four sg13g2_buf_4 (A 3.70 fF) on 11.8 fF of routed
* net (clk_rro's) and 28.3 fF (clk_cro's): that load stands as capacitance on the root's output,
* 26.6 and 43.1 fF (the tree beyond the root is the logic's, on VDD).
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
Xw_tree tree VSS cparasitic c=26.6f
.ends clk_pins_rro

.subckt clk_pins_cro ck VDD VSS
Xw_route ck VSS cparasitic c=30.2f
Xw_run   ck VSS cparasitic c=10f
Xroot tree ck VDD VSS sg13g2_buf_4
Xw_tree tree VSS cparasitic c=43.1f
.ends clk_pins_cro

* The same loads as capacitance alone (the pins' typical-Liberty capacitance and the same wire),
* for the benches where the shifter's clock driver on VDD stands between the pins and every
* figure: the whole bench (its VDDA current, rail and output), ldo_loop, the model bench's ring
* decks, the jitter estimate and core_hrro, core_rro, core_cro. As cells the pins doubled the
* whole bench's cost a time step (doc/failures.md F32); with the driver they move none of those
* figures: VDDA sees only the driver's input. The cells stand where a figure reads the pins:
* hrro_supply (the VDDA current of run mode, row idd_analog_pins) and core_lvlshift (the pulse
* widths at the pins).
*   clk_hrro  2 x 2.77 + 2 x 4.94 fF of pins, 23 + 10 fF of wire: 48.4 fF
*   clk_rro   3.70 fF of pin, 9.8 + 10 fF of wire: 23.5 fF
*   clk_cro   3.70 fF of pin, 30.2 + 10 fF of wire: 43.9 fF
.subckt clk_cap_hrro ck VSS
Xc ck VSS cparasitic c=48.4f
.ends clk_cap_hrro

.subckt clk_cap_rro ck VSS
Xc ck VSS cparasitic c=23.5f
.ends clk_cap_rro

.subckt clk_cap_cro ck VSS
Xc ck VSS cparasitic c=43.9f
.ends clk_cap_cro
