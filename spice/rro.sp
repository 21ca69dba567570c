* rro: reference ring of 2h+1 = 7 inverting stages on vrail: one NAND2 stage (loop input and
* enable) and 6 inverters. Ports: vrail VSS en out.
* Each stage is the HRRO's (spice/hrro.sp) stage, device for device, drawn by the same function of layout/core.py:
* fRRO is about fHRRO * 3/7, 130 MHz at tt 27 C on 0.70 V.
*   vrail  ring rail, about 0.70 V from the LDO
*   en     active high, a 1.2 V logic level from a kit buffer on VDD (or tied to vrail); it enters
*          through an inverter pair on vrail, so only rail-swing devices gate the ring [R5]
*   out    buffered tap of the ring (0..vrail), for the level shifter
* en low: enr low holds the NAND2 output n0 high; the inverters settle alternately and n6 is
* high, so the ring is static in a defined state and draws leakage only. en rising releases one
* edge at n0, so exactly one edge travels [R1].
* Stage channel length 0.53 um. h = 3 and not 5 (the architecture's plan) for simulation time,
* design review R8: at 300 MHz the 3-stage ring makes 40 % fewer edges a second than the
* 5-stage one, and its slower edges keep 0.22 % frequency accuracy at a 120 ps step where the
* 0.315 um, 5-stage ring needed 80 ps for 0.27 % (doc/failures.md F2); the benches now share a
* 200 ps cap (benches/timestep.inc), where the ring reads about 0.5 % low against 10 ps. Longer than the 0.315 um
* of the 5-stage ring (near its zero-temperature-coefficient point, failures B1) to slow each
* stage to about 0.55 ns; the ring now falls slightly with temperature: scratch runs on an ideal
* 0.70 V rail gave fHRRO 306.7 / 286.8 MHz at tt -25 / 125 C, 225.5 / 224.5 at ss, 404.8 / 357.4
* at ff (within 200..450 MHz), and with the CRO unchanged R moves 16.3 -> 17.9 at tt: S = 0.70.
.subckt rro vrail VSS en out
* enable path: inverter pair on vrail; minimum devices, it is static while the ring runs
XMe1n enb en VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMe1p enb en vrail vrail sg13_lv_pmos w=0.15u l=0.13u ng=1
XMe2n enr enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMe2p enr enb vrail vrail sg13_lv_pmos w=0.15u l=0.13u ng=1
* stage 0, NAND2: loop input n6 on the series NMOS next to the output, enr on the one at VSS;
* series NMOS twice the inverter's width so the stage pulls down like an inverter
XM0na n0 n6 m0 VSS sg13_lv_nmos w=0.6u l=0.53u ng=1
XM0nb m0 enr VSS VSS sg13_lv_nmos w=0.6u l=0.53u ng=1
* parallel PMOS as wide as the inverter's PMOS
XM0pa n0 n6 vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
XM0pb n0 enr vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
* stages 1..6, inverters: NMOS 0.3/0.53 um, PMOS 0.6/0.53 um (the PMOS twice as wide for a
* near-equal rise and fall at 0.70 V); the length sets the stage delay
XM1n n1 n0 VSS VSS sg13_lv_nmos w=0.3u l=0.53u ng=1
XM1p n1 n0 vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
XM2n n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.53u ng=1
XM2p n2 n1 vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
XM3n n3 n2 VSS VSS sg13_lv_nmos w=0.3u l=0.53u ng=1
XM3p n3 n2 vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
XM4n n4 n3 VSS VSS sg13_lv_nmos w=0.3u l=0.53u ng=1
XM4p n4 n3 vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
XM5n n5 n4 VSS VSS sg13_lv_nmos w=0.3u l=0.53u ng=1
XM5p n5 n4 vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
XM6n n6 n5 VSS VSS sg13_lv_nmos w=0.3u l=0.53u ng=1
XM6p n6 n5 vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
* output buffer on vrail: a minimum inverter tapping n6, so the level shifter's load stays off
* the ring (its gate adds about 0.3 fF to n6)
XMon out n6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMop out n6 vrail vrail sg13_lv_pmos w=0.3u l=0.13u ng=1
* wire loads: none here; the drawn layout's extraction (layout/core.py, signoff extract) gives them
.ends rro
