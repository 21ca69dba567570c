* Sactick analog top: bias, regulator, the three rings, their level shifters with their clock
* drivers, and the constant load.
* Ports: VDDA VDD VSS en_rro en_cro clk_rro clk_cro clk_hrro
*   VDDA      analog supply, 1.14..1.26 V (the level shifters' supply too)
*   VDD       the logic's supply, 1.14..1.26 V: the level shifters' clock drivers only
*   en_rro    RRO enable, active high, a 1.2 V logic level from a kit buffer on VDD
*   en_cro    CRO enable, active high, likewise
*   clk_*     the rings' clocks from the clock drivers (kit sg13g2_buf_2 on VDD), 0..VDD, into
*             the logic's clock pins and their wire (benches/clk_loads.inc)
* The HRRO's enable is tied to the rail: it runs whenever the rail is up, so no logic state can
* hold it off (design review R4). The LDO's sense input is tied to the rail here, at the
* rings' supply point; ldo_loop breaks the loop between the two.
* The leaf blocks (bias ldo rail_load rro hrro cro lvlshift) are the cells of signoff/sactick.toml; a
* deck that runs outside signoff includes them first: bias, ldo and rail_load from spice/, the drawn rro,
* hrro, cro and lvlshift from build/extracted/ (`make extract`; benches/whole.py own_netlist).
.subckt sactick_analog VDDA VDD VSS en_rro en_cro clk_rro clk_cro clk_hrro
Xbias VDDA VSS pbias pcas bias
Xldo VDDA VSS pbias pcas vrail vrail ldo
Xrro  vrail VSS en_rro rro_o  rro
Xcro  vrail VSS en_cro cro_o  cro
Xhrro vrail VSS vrail  hrro_o hrro
* the constant load (spice/rail_load.sp): runs while the rings' enable is low, so the regulator
* sees one load in both modes (architecture, step 4). It takes en_rro: the logic sets en_rro and
* en_cro in the same register stage, and the RRO draws nearly all of the current that the block
* stands for (about 6.0 of 6.5 uA at tt), so the block's stop and the RRO's start come from one
* kit buffer's edge, one rail inverter apart (the block's single inverter, the RRO's pair)
Xload vrail VSS en_rro rail_load
Xls_rro  vrail VDDA VDD VSS rro_o  clk_rro  lvlshift
Xls_cro  vrail VDDA VDD VSS cro_o  clk_cro  lvlshift
Xls_hrro vrail VDDA VDD VSS hrro_o clk_hrro lvlshift
* Estimated wire loads between blocks (not yet drawn): about 20 um of Metal2 a net, 2 fF;
* the rail and the bias gates run along the core, about 100 um, 10 fF.
Xw_rro  rro_o  VSS cparasitic c=2f
Xw_cro  cro_o  VSS cparasitic c=2f
Xw_hrro hrro_o VSS cparasitic c=2f
Xw_pb   pbias  VSS cparasitic c=10f
Xw_pc   pcas   VSS cparasitic c=10f
Xw_rail vrail  VSS cparasitic c=10f
.ends sactick_analog
