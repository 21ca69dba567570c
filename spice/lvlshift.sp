* lvlshift: a ring's tap (0..vrail, about 0.70 V) up to VDDA (1.14..1.26 V), and the clock driver
* on VDD that drives the logic's clock pins.
* Ports: vrail VDDA VDD VSS in out. out is the complement of in (a clock's phase is of no concern
* here): out follows oa = NOT y, and y follows in.
* An inverter on vrail makes inb; NMOS pull-downs driven by in and inb flip a cross-coupled PMOS
* pair on VDDA; an output inverter on VDDA makes oa; the kit's sg13g2_buf_2 on VDD takes oa and
* drives out, the clock net of the logic: on the HRRO's, four clock pins (two sg13g2_dfrbpq_1, two
* sg13g2_lgcp_1, 15.4 fF), 23 fF of routed net and the run from the analog top, about 10 fF
* (benches/clk_loads.inc); on the RRO's and the CRO's, the root buffer of a clock tree and its
* wire. The charge of that net comes from VDD, the logic's supply: on VDDA the shifter drives only
* the driver's input. flow/constraint.sdc names sg13g2_buf_2 as the driver of the three clocks.
* Sizing (sweeps in doc/failures.md B2, B3): at ss -25 C the 0.8 um pull-down at Vgs = 0.70 V
* gives 16.8 uA, against 8.6 uA for a 0.15/0.5 um PMOS at Vgs = 1.14 V (Vds 0.6 V, .op), so the
* latch still flips at 1.5 x the HRRO of that corner; at tt the ratio is 3.5 (34.4 against 10.0 uA).
* Measured, drawn and extracted, at 1.5 x the HRRO into the HRRO's four clock pins as the kit's
* cells (core_lvlshift, `signoff sim signoff/core.toml core_lvlshift`, 2026-12-25): VDDA current
* 11.9 uA tt, 10.8 ss_cold, 16.6 ff_cold, 12.9 ff_hot; duty at the pins 56.6 % tt, 54.4..61.4 %
* over those corners; edges (20-80 %) 79..152 ps.
* The output inverter takes y, not x: y falls right after inb rises (fast, contention only) and
* rises late through the weak PMOS; the inverter's low threshold (NMOS 0.4, PMOS 0.3 um) answers
* early on that slow rise. Taken from x, the inverter delay of inb and the slow PMOS rise both
* landed on the same edge and the duty read 65..76%.
.subckt lvlshift vrail VDDA VDD VSS in out
* complement on vrail: 0.3/0.6 um, it drives only one 0.8 um pull-down gate
XMin inb in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMip inb in vrail vrail sg13_lv_pmos w=0.6u l=0.13u ng=1
* pull-downs on VDDA, gates at 0..vrail
XMna x in VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMnb y inb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* cross-coupled PMOS: minimum width, 0.5 um long, so the pull-downs win at ss -25 C
XMpa x y VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1
XMpb y x VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1
* output inverter on VDDA from y, low switching threshold (NMOS wider than PMOS); it drives the
* clock driver's input (2.62 fF in the typical Liberty) over a short wire in the cell
XMon oa y VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMop oa y VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* clock driver on VDD: the kit's buffer of drive 2. Its input is the VDDA current that each edge
* costs (buf_1 2.26, buf_2 2.62, buf_4 3.70 fF); at 1.5 times the HRRO, ss_cold, into the HRRO's
* four pins and 33 fF of wire it gives 150 ps edges and 399 ps of margin over the pins' minimum
* pulse widths, where buf_1 gave 304 ps edges and 216 ps (core_lvlshift's deck, schematic driver
* behind the drawn shifter, 2026-12-25); at tt the shifter drew 12.0 uA of VDDA at 480 MHz
* with it, 11.7 with buf_1 and 12.7 with buf_4
Xdrv out oa VDD VSS sg13g2_buf_2
* wire loads: none here; the drawn layout's extraction (layout/core.py, signoff extract) gives them
.ends lvlshift
