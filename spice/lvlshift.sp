* lvlshift: a ring's tap (0..vrail, about 0.70 V) up to VDDA (1.14..1.26 V).
* Ports: vrail VDDA VSS in out. out is the complement of in (a clock's phase is of no concern
* here): out = NOT y, and y follows in.
* An inverter on vrail makes inb; NMOS pull-downs driven by in and inb flip a cross-coupled PMOS
* pair on VDDA; an output inverter on VDDA drives the kit flip-flop's clock pin.
* Sizing (sweeps in doc/failures.md B2, B3): at ss -25 C the 0.8 um pull-down at Vgs = 0.70 V
* gives 16.8 uA, against 8.6 uA for a 0.15/0.5 um PMOS at Vgs = 1.14 V (Vds 0.6 V, .op), so the
* latch still flips at 1.5 x the HRRO of that corner; at tt the ratio is 3.5 (34.4 against 10.0 uA).
* Measured (rings_temp, tt): 8.0 uA (VDDA and vrail together) at the HRRO's 318 MHz at 50 C,
* 9.2 uA at 311 MHz at -25 C;
* duty 52..58% at the flip-flop clock pin on the HRRO over tt, ss, ff and -25..125 C.
* The output inverter takes y, not x: y falls right after inb rises (fast, contention only) and
* rises late through the weak PMOS; the inverter's low threshold (NMOS 0.4, PMOS 0.3 um) answers
* early on that slow rise. Taken from x, the inverter delay of inb and the slow PMOS rise both
* landed on the same edge and the duty read 65..76%.
.subckt lvlshift vrail VDDA VSS in out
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
* kit flip-flop's clock pin (about 3 fF) and 2 fF of wire
XMon out y VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMop out y VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* wire loads: none here; the drawn layout's extraction (layout/core.py, signoff extract) gives them
.ends lvlshift
