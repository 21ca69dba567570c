* cro: compared ring of 5 NOR4 stages on vrail, with long channels (few long stages, R8).
* Ports: vrail VSS en out.
*   vrail  ring rail, about 0.70 V from the LDO
*   en     active high, a 1.2 V logic level from a kit buffer on VDD
*   out    buffered tap of the ring (0..vrail), for the level shifter
* Each stage: four PMOS stacked from vrail with the loop input on the top one (source at vrail),
* four parallel NMOS. Stage 0's first spare input takes the stop signal; every other spare input
* is tied to VSS, so one edge starts the ring [R1].
* The stop input is active high, so en enters through one inverter on vrail (an odd count; a pair
* would invert it back): the stop devices see only the rail's swing [R5].
* en low: stop high holds n0 low; n1..n4 settle high, low, high, low; static, leakage only.
* Channel length 1.6 um everywhere: the stage is slow (about 11.6 ns a stage, 8.6 MHz at tt
* 27 C with step 1's estimated wire loads; drawn and extracted, 8.04 MHz on 0.70 V, core_cro)
* and mobility-dominated, so fCRO falls with temperature (tt: -16% from -25 to 125 C) while
* the 0.53 um inverter rings (RRO, HRRO) fall only slightly; R = fRRO/fCRO rises with temperature
* and |S| = |dln fHRRO / dln R| = 0.78 at tt (the step-1 CI run's trim at tt: N 14753 -> 16123,
* fHRRO 313.3 -> 292.3 MHz from -25 to 125 C; R6 asks S <= 2; the 0.26 once written here was for
* the 0.315 um, 5-stage rings of an earlier cut).
.subckt cro vrail VSS en out
* enable path: one inverter on vrail; minimum devices, it is static while the ring runs
XMe1n stop en VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMe1p stop en vrail vrail sg13_lv_pmos w=0.15u l=0.13u ng=1
* stage 0: loop input n4; spare inputs stop, VSS, VSS. PMOS 0.3/1.6 um, NMOS 0.15/1.6 um
XM0pa a0 n4 vrail vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM0pb b0 stop a0 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM0pc c0 VSS b0 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM0pd n0 VSS c0 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM0na n0 n4 VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM0nb n0 stop VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM0nc n0 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM0nd n0 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
* stage 1: loop input n0; spare inputs VSS, VSS, VSS. PMOS 0.3/1.6 um, NMOS 0.15/1.6 um
XM1pa a1 n0 vrail vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM1pb b1 VSS a1 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM1pc c1 VSS b1 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM1pd n1 VSS c1 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM1na n1 n0 VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM1nb n1 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM1nc n1 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM1nd n1 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
* stage 2: loop input n1; spare inputs VSS, VSS, VSS. PMOS 0.3/1.6 um, NMOS 0.15/1.6 um
XM2pa a2 n1 vrail vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM2pb b2 VSS a2 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM2pc c2 VSS b2 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM2pd n2 VSS c2 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM2na n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM2nb n2 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM2nc n2 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM2nd n2 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
* stage 3: loop input n2; spare inputs VSS, VSS, VSS. PMOS 0.3/1.6 um, NMOS 0.15/1.6 um
XM3pa a3 n2 vrail vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM3pb b3 VSS a3 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM3pc c3 VSS b3 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM3pd n3 VSS c3 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM3na n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM3nb n3 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM3nc n3 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM3nd n3 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
* stage 4: loop input n3; spare inputs VSS, VSS, VSS. PMOS 0.3/1.6 um, NMOS 0.15/1.6 um
XM4pa a4 n3 vrail vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM4pb b4 VSS a4 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM4pc c4 VSS b4 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM4pd n4 VSS c4 vrail sg13_lv_pmos w=0.3u l=1.6u ng=1
XM4na n4 n3 VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM4nb n4 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM4nc n4 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
XM4nd n4 VSS VSS VSS sg13_lv_nmos w=0.15u l=1.6u ng=1
* output buffer on vrail: a minimum inverter tapping n4
XMon out n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMop out n4 vrail vrail sg13_lv_pmos w=0.3u l=0.13u ng=1
* wire loads: none here; the drawn layout's extraction (layout/core.py, signoff extract) gives them
.ends cro
