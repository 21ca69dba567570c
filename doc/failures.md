# Design failures

Each entry: what failed, its cause, the fix, and the run that shows the fix.

## logic

**L1. A 101-bit d_cosim input word does not build.** `module sactick_cosim(input [100:0] din, ...)`
through `ngspice vlnggen` stopped in g++ with `macro "VL_DATA" passed 5 arguments, but takes just
4`, and vlnggen still exited 0. Cause: Verilator stores a port over 64 bits as a wide word
(`VL_INW(&din,100,0,4)`); ngspice 45's vlnggen turns it into a five-argument entry that
verilator_shim.cpp can't take, and the shim sets each bit with an int mask `1 << bit`, so no
port may be wider than 32 bits. Fix: din is four ports, din_100_96[4:0], din_95_64, din_63_32,
din_31_0. Verilator lists ports sorted by storage size (8, 16, 32 bits) and in declaration order
within a size, so the XSPICE input list stays din[100] .. din[0]; scripts/build_cosim.sh checks
the generated port tables (inputs.h, outputs.h) against this map and fails if they differ.
Shown by: build_cosim.sh and tests/cases/cosim_smoke.sp (smoke_failures = 0).

**L2. vlnggen names its output ".so" and reports success on failure.** With .sv sources and no
.v file, vlnggen finds no base name and writes `.so` and `_obj_dir`; a failed Verilator or g++
step still ends with status 0. Fix: scripts/build_cosim.sh works in an emptied folder, fails on
`%Error`/`error:` in the log or a missing library, then renames `.so` to
build/cosim/sactick_cosim.so. Shown by: a bad Verilator option and CXXFLAGS with -march=native
each give status 1 with a message; a clean build gives the library in about 15 s.

**L3. The first HRRO-domain logic missed the 2.22 ns HRRO period.** A yosys + OpenSTA estimate
(slow Liberty, no buffering, no wires) gave -4.2 ns, then -1.25 ns; after placement and the
tree, the stock flow still found period_divider's counter at -0.07 ns before its repair, with
no derate. Causes: the 97 coefficient and cal_k10 registers were loaded in the HRRO domain from
one decoded state enable; the single 19-bit wait counter fed a combinational compare and the
next-state logic in the same cycle; the divider's 9-bit down counter, its zero test and the
reload select formed one path. Fixes: cal_k10 and the coefficients are sampled in the CRO domain
on the edge that opens the window (the pins are static during calibration; the HRRO domain
keeps only the 10-bit watchdog code from c0[31:7]); the wait counter is three parts (6, 6 and
7 bits) stepped by registered carries, and the end of each wait is a registered compare set one
cycle early; the divider counts in a 4-bit and a 5-bit part with a registered borrow and ends a
half period on a registered flag. Shown by: scratch Icarus benches (12 whole-logic cases, every
M from 128 to 1023 for three periods each, the wait and watchdog counts), all with 0 errors, and
a stock-flow run to the clock tree (placement parasitics, slow corner, 5% derate): HRRO
register-to-register slack +0.07 ns. The routed flow bench has not run yet.

**L4. ngspice .control read `>` as output redirection.** `let b = (v(n15)[last] > vt)` gave
`PPerror: syntax error`. Fix: the comparison operators gt and ne in .control expressions.
Shown by: tests/cases/cosim_smoke.sp.

## bias and ldo

Runs named "scratch" are decks in the helper's scratch folder on the same kit and corners
(schematic); the committed benches are benches/bias_startup.sp, ldo_loop.sp, hrro_supply.sp.

**A1. One diode and rppd can't give a flat 0.70 V reference.** The plan's Vref = I·Rr + Vgs(MNd)
with the PTAT bias current is flat only near 0.40 V in this kit: the sg13_lv NMOS's Vgs at a PTAT
current falls at most 0.63 mV/K (W/L = 4, deep weak inversion; narrow devices go positive), and
I·Rr rises 3.8e-3/K of its value. Two stacked diodes are flat near 0.75..0.83 V. Fix: one diode
(w=4u l=1u) and Rr = 184 k give Vref = 0.394 V (+-0.7 mV over -25..125 C at tt); the rail is
1.80·Vref through a divider R1/R2 on the sense input, and the divider is the 2 uA bleeder.
Shown by: scratch temperature sweeps of six diode sizes (one and two stacked) at tt.

**A2. The first bias spanned 0.62..1.58 uA over the corners against 0.6..1.6.** M1 at w=2u
l=4u ran in moderate inversion, adding the MOS process spread to the PTAT and rppd terms (ff_hot
over ss_cold 2.55). Fix: M1 w=6u l=3u, M2 8 times, deep weak inversion (ratio 2.1), tt set to
0.93 uA so both ends keep margin: 0.68 (ss_cold) .. 1.45 uA (ff_hot). Shown by: bias_startup at
the five corners.

**A3. The start-up pull-up drew 285 nA once running.** One PMOS w=0.15u l=20u with its gate at
VSS sees 1.2 V of Vsg. Fix: a diode-connected long PMOS in series lowers its Vsg by a threshold:
13 nA at tt, 32 nA at ff_cold (< 50 nA). Shown by: scratch DC at five corners.

**A4. M2 fell into triode and the current dropped 40% after M1 was widened.** Its cascode's gate
came from a resistor above n1 (ncas = n1 + I·Rc), which left M2 44 mV of Vds (13 mV at ss_cold).
Fix: a narrow NMOS diode (w=1u l=2u) lifts ncas one Vgs above n1; M2 keeps 0.25..0.30 V.
The pcas generator's sink (MN3) was rescaled with M1 in the same step: left at its old size it
put pcas above pbias, the cascodes went out of saturation and the current moved 16 %/V.
Shown by: scratch DC at five corners (now 1.5 %/V at tt).

**A5. Start-up was not shown by the ramp.** With the start-up device removed, the 10 us ramp
still started the bias at every corner (the ramp's coupling and leakage), so t95_us alone can't
show that the zero-current state does not survive. Fix: bias_startup also holds a second bias in
its zero state through the initial operating point (.ic) and releases it on a steady supply; it
must reach 0.6..1.6 uA and stop moving. With the start-up device removed that copy stays at
1.2e-13 A at ss_cold and the bench prints t95_us = 999. Shown by: scratch bench run at ss_cold.

**A6. bias_startup's first measure passed whatever happened.** `let outside = (ib < ilo) |
(ib > ihi)`: ngspice's let took `>` as a redirection to a file named "ihi)", `outside` was never
made, the search loop kept tlast = 0 and t95_us printed 0. Fix: the operators gt/lt/ge/le in
every .control expression and condition of the three benches. After the fix ss_cold reads
0.96 us (a real settling time). Shown by: signoff sim bias_startup at tt, then each corner.

**A7. The zero-state check failed three of five mismatch samples.** It compared the zero-state
copy's current with the measured copy's within 1%, but the two are separate instances with
separate mismatch draws (0.91..0.96 uA). Fix: the copy is judged on its own: within 0.6..1.6 uA
and its last 2 us within 1% of the 2 us before. Shown by: signoff sim bias_startup --corner tt
(five samples, t95_us = 0 each).

**A8. The rail rose 12 mV from -25 to 125 C at tt (OTA offset).** sg13_lv NMOS in weak inversion
have an intrinsic gain of only about 40 (gds 0.87 uS at 1.5 uA even at L = 4 um), so the pair's
unequal drain voltages (mirror load Vsg 0.59 V, pass device 0.42 V) gave a systematic offset of
-1.5..+4.9 mV that grew with temperature. Fix: the load's W/L raised to 4 (w=8u l=2u ng=2), so its
Vsg matches the pass device's at the run-mode load: 0.7031..0.7069 V over -25..125 C. A wider
load of the same W/L (16u/4u) did as well on offset but its 1 pF gate pole cost 10 degrees of
phase margin at ff_hot. Shown by: scratch temperature sweep and .ac at five corners.

**A9. Phase margin at the bleeder-only load was 50..57 degrees at ff_hot, ss_hot and tt.** Rz was
31 k, only just above 1/gm_pass (17..25 k over the corners). Fix: Rz = 70 k (6 segments of 22 um):
60 (ff_hot) .. 76 degrees (ff_cold) at the bleeder alone, 88..113 at the ring loads. Shown by:
scratch .ac with 0, 12 and 30 uA loads at five corners.

**A10. The first ldo_loop transient did not finish in 18 minutes.** 7 us at a 0.2 ns step with
three kit flip-flops (about 230 devices): about 130 s of CPU per simulated us without the
flip-flops. Fix: 4 us (calibration 1.5 us, run 2.5 us); the flip-flops, which are on VDD and do
not load the rail, replaced by their clock-pin capacitance. Shown by: signoff sim ldo_loop at tt
(time in its log).

**A12. The rail settled in 1.3..1.8 us after the calibration-to-run load step (step 2).** Not
slew (the OTA's input stayed within 11 mV of its +-70 mV linear range) and hardly the OTA's gm (four
times the tail: 1.7 -> 1.1 us, the tail's time constant stayed near 0.3 us). Cause: a pole-zero
doublet: Rz*Cc (70 k x 3.75 pF = 0.26 us) sat on the bleeder-only output pole gm_pass/CL, and at
the ring loads that zero lies below the unity-gain frequency with a slow closed-loop pole on it;
the input pair at L = 4 um also put about 0.5 pF (estimated) on the divider node, a pole near
3 MHz that made a smaller Cc cost phase margin fast. Fix: CL 9.6 -> 2.4 pF and the bleeder 1.84
-> 3.7 uA (the bleeder-only output pole eight times higher), Cc 1.1 pF, Rz 35 k (Rz*Cc 38 ns),
pair at L = 1 um, tail 2.8 -> 4.65 uA; +3.4 uA of VDDA at tt. Shown by: scratch sweeps of tail
and Cc (tt), then benches/ldo_loop.sp at the five corners: settling after either ring step
0.24..0.40 us, worst phase margin 61.2 deg (ff_hot, bleeder alone).

**A13. A 40 ns window could not read 0.25 mV in calibration mode.** The CRO's ripple left 0.45 mV
pp in a 40 ns mean of the rail (tt). Fix: ldo_loop reads the rail through a 120 ns centred window
(0.13 mV pp).

**A14. The .ac operating point with the rings' conductance failed at ss_cold.** A G element plus a
-59 uA current source on the rail: gmin and source stepping both failed. Fix: the conductance acts
at AC only (its control is the rail less its own value through a 1 s low-pass), so the operating
point is the calibration mode's.

**A15. ldo_loop printed no figures and pm = -999 in its first runs.** `let dt` made before
`linearize` stayed in the old plot, and `.save` without v(vfb) left the .ac without vfb. Fix: dt
is set after `linearize`; v(vfb) is saved.

**A16 (open, recorded). The rail's start-up settling is the bias's, not the regulator's.** Until
the bias current comes up, the rail sits unregulated at 0.67..0.76 V; the bias comes up about
0.7 us after a 0.6 us ramp at tt and 1.3 us at ss_cold, the rail overshoots (to about 0.86 V at
ss_cold) and settles within 0.04 us of the bias current reaching 0.07 % of its final value. The
HRRO runs on that rail the whole time, so W_UP covers the bias start-up: ldo_loop's
settle_up_cyc is 130..513 HRRO edges (ss_cold most), and W_UP = 768 (rtl/sactick_pkg.sv). A
faster bias start-up would shorten W_UP; spice/bias.sp was not changed in step 2.

**A17. ldo_loop read a time constant in the CRO's ripple once the load was constant (step 4).**
First ldo_loop run with the constant load at ss_cold (branch s4_analog): settle_on_us = 999 and
settle_on_cyc = 667 against W_ON = 224, although the windowed rail was back within 0.25 mV of
its final value 0.09 us after the enable. Cause: tau was read between the last crossings of
a = step/3 and a/4 of the 120 ns windowed rail; with the on step down to a few mV, a/4 fell
under that window's ripple (up to 0.13 mV pp in calibration mode, A13), its last crossing came
near the final window, tau read 0.47 us and the 6-tau check failed the step. Fix: a is at least
1 mV, so a/4 is no lower than the 0.25 mV band, and a step whose windowed rail never leaves 1 mV
has no tail to read (tau prints the step cap). The step-3 steps (12..16 mV) read as before.
Shown by: signoff sim ldo_loop at ss_cold: settle_on_us 0.088, settle_on_cyc 30.

**A18. The .ac operating point had the constant load running.** First ldo_loop run with the
block (tt): pm_bleed_deg read 64 deg where a scratch .ac of bias and regulator alone with the
same 1 uA bleeder read 23. Cause: the .ac keeps the enables' t = 0 values (low), at which the
block runs; a ring has no operating point, so it sat at its metastable point (every node near
mid-rail), drew a crowbar current and loaded the rail with its conductance in every mode.
Fix: the bench moves the block's enable to VDD for .ac (Rle/Rlh, as Reh/Rel do for the HRRO),
so the block and every ring are stopped and each mode's load is its current sink alone.
Shown by: signoff sim ldo_loop at tt: pm_bleed_deg 22.8.

**A19 (recorded). The stop's 20 ns dip stays at a few mV with the constant load.** ldo_loop at
tt: step_on_mv 13.7 -> 0.66 mV, step_off_mv 15.2 -> 4.2 mV. Cause: a ring does not stop at its
enable's edge: the RRO finishes up to a period (7.7 ns) of edges after its NAND stage is forced
and the CRO settles through its slow stages, while the block starts one rail inverter after the
enable falls; in the first 20 ns after the stop the rings still drew 1.9 uA beside the block's
6.2 (a scratch copy of the tt deck that wrote its waveforms). Tried: a block that starts late
(its enable PMOS 1 and 3 um long instead of 0.13): the 20 ns peaks moved with the rings' phase
at the step (on 3.5 and 3.2 mV, off 1.2 and 6.0 mV) and the dip's area did not shrink. Kept:
the minimum inverter. What a recalibration's output period sees is the dip's area, not its
20 ns peak: ldo_loop now prints area_on_mvus and area_off_mvus, |area| at most 0.066 mV*us over
the five corners, i.e. at most 0.066 mV of mean rail over a 1 us output period (0.023 % of
fHRRO at 0.35 % a mV, against the 0.15 % budget).

## rings and level shifter

**B1. Inverter rings at 0.13 um could not hold 200..450 MHz.** The first cut of the HRRO stage
(NMOS 0.3/0.13 um, PMOS 0.6/0.13 um, 1 fF a net) ran 430 MHz at tt 27 C on 0.70 V and spanned
182 MHz (ss, -25 C) to 914 MHz (ff, 125 C); at tt it rose 63% from -25 to 125 C. Cause: at
0.70 V the short lv devices work barely above threshold (halo-raised Vth), so the ring follows Vth
over process and temperature. Fix: stage channel length 0.315 um (widths kept). The longer device
has the lower Vth and sits near its zero-temperature-coefficient point: the ring spans
212 MHz (ss_cold) to 434 MHz (ff_hot), 314 MHz at tt 27 C, and moves +8% from -25 to 125 C at tt.
Runs: scratch explore.py (5-stage ring, L = 0.13 and 0.3 um, 9 points); ring_start at tt,
ss_cold, ff_hot (hrro_f_mhz 314.3, 211.9, 433.8).

**B2. Level shifter duty 65..76% with the output inverter on x.** First cut: output inverter on
x (the node pulled down by in). Duty at the flip-flop clock pin 65% at tt and ff_hot on the HRRO,
up to 85% at 1.5 times its frequency. Cause: the falling output waited for the vrail inverter
(inb, 230 ps behind a slow ring tap), the contention at y, and then x's rise through the weak
cross-coupled PMOS (460 ps at tt), while the rising output waited for x's fast fall only.
Fix: the output inverter takes y, whose fast fall follows inb and whose slow rise follows x's fast
fall, and has a low switching threshold (NMOS 0.4, PMOS 0.3 um) that answers early on the slow
rise; out is then the complement of in. Duty 46.6..57.1% on the HRRO (tt, ss_cold, ff_hot),
54.2..65.5% at 1.5 times its frequency.
Runs: scratch lsx.py/lsx2.py sweeps (sweep1..5.txt); ring_start ls_*_duty_pct.

**B3. Level shifter stuck at ss_cold.** With a 0.15/0.2 or 0.15/0.13 um cross-coupled PMOS (which
made the duty near 50% at tt), and with a 0.15/0.3 um complement inverter, the latch did not flip
at ss -25 C, 1.14 V, even at the HRRO's own 212 MHz; the 0.15/0.3 um PMOS with 1 um pull-downs
flipped at 212 MHz but not at 1.5 times (315 MHz). Cause: at ss -25 C a 1 um NMOS at Vgs = 0.70 V
gives 22 uA while a minimum PMOS at Vgs = 1.14 V gives 28 uA (L = 0.13 um) or 13 uA
(L = 0.3 um) (.op, Vds 0.6 V), so the pull-down barely wins, and a slow inb loses it. Fix:
cross-coupled PMOS 0.15/0.5 um (8.6 uA) against 0.8 um pull-downs (16.8 uA), complement
inverter 0.3/0.6 um: toggles at 1.5 x fHRRO at ss_cold (315 MHz), tt, ff_hot, ss_hot and
ff_cold (the toggle flip-flop follows every edge), with 7.1 uA from VDDA and 0.9 uA from vrail at
315 MHz, tt 27 C.

**B4. Bench: rings_temp printed the 27 C figures three times.** The deck set `option temp=$t` and
then called `reset` for the next transient; `reset` re-reads the netlist and restores its
temperature, so every run was at 27 C (the log's "Doing analysis at TEMP = 27" nine times).
Fix: `option temp` after each `reset`. ring_start, in its first version, lost run 1's vectors at
the reset in the same way (a vector belongs to its plot); it now prints run 1's figures before the
reset and carries fRRO into run 2 as a shell variable.

**B5. Drawn core, DRC: a gate pad 55 nm from its drain column (M1.b).** A pad centred on a
0.13 um gate. Fix: the pad moves 160 nm over the source side (layout/core.py).

**B6. Drawn core, DRC: Metal1 under its minimum area on the CRO's inner PMOS-stack nodes (M1.d).**
Fix: those columns extend 300 nm.

**B7. Drawn core, DRC: pSD slivers between neighbouring stages (pSD.b).** The PCells' own pSD left
gaps under the minimum. Fix: one pSD rectangle over each PMOS row (CRO, lvlshift).

**B8. Drawn core: an inverter's PMOS placed at an absolute offset**, which made a cell 29 um
wide; the script placed it at x plus an absolute position. Fixed in layout/core.py.

**B9. The drawn CRO ran 25 % slow after extraction (7.25 against 9.66 MHz bare schematic, tt).**
Cause: an 8 um n0 track crossing the previous stage's gate poly, and the loop's return on Metal2
over the PMOS row. Fix: NMOS columns in the order VSS n0 VSS n0 VSS, the return on Metal3: the
stage node's wiring fell from 2.7 to 1.9 fF, fCRO 8.04 MHz extracted at tt (core_cro, signoff run
signoff/core.toml).

## whole circuit and benches

**F1. The whole-circuit run would not fit CI's time.** A first timing of the three rings (HRRO of
5 stages, RRO of 11, CRO of 5 NOR4), their level shifters and three kit flip-flops as clock loads
took 199 s of CPU per microsecond simulated (40 ps step cap, reltol 1e-4: 29,400 timepoints and
113,000 iterations a microsecond, about 180 PSP devices). A whole point (three trim runs and the
final run, 35 to 60 us simulated) would have taken 1.5 to 3 hours, against CI's 120 minutes for
ten points. Cause: each PSP device costs about 10 us of CPU an iteration here, and the step has to
resolve 300 MHz edges. Fixes, each measured (scratch runs in /tmp, /tmp/lead/notes.txt):
- each level shifter drives a kit buffer (the root of its clock tree, 4 devices) instead of a
  32-device kit flip-flop: 96 devices fewer;
- step cap 80 ps and reltol 1e-3: 50 s per microsecond for the same rings, the 280 MHz frequency
  0.05 % from the reltol-1e-4 figure;
- HRRO of h = 3 stages and RRO of 7 (F2);
- waits from settling (W_UP 256, W_ON and W_OFF 512 HRRO cycles: ldo_loop settles to 0.25 mV in
  1.3 to 1.8 us at the five corners) and a 10-cycle radix-16
  evaluation instead of 40 cycles; the trim runs stop 1 us after the window opens.
The whole point's time is in the README.

**F2. The time step sets the frequency.** A 7-stage, 278 MHz ring on 0.70 V read 278.18 MHz at a
10 ps step, 276.2 at 50 ps with gear, 271.7 with free steps (-2.3 %); trapezoidal integration read
-0.04 % at 30 ps, -0.12 % at 50 ps, -0.31 % at 80 ps. Cause: the truncation error of short edges.
Fix: trapezoidal integration, a fixed cap, the same in every run that a figure compares (trim and
final run), and for the rings h = 3 with 0.53 um stages, whose slower edges read -0.10 % at 80 ps
and -0.22 % at 120 ps where the 5-stage, 0.315 um ring read -0.27 % and -0.67 %. The whole bench
first used 120 ps and now 200 ps (about -0.5 %, extrapolated from the 160 ps figure of -0.39 %, not
measured), for CI time. Step 2 measured it (`make converge`, tt, extracted core): against 50 ps
the 200 ps cap reads the HRRO 0.79 % low in the trim and 0.72 % low in the final run, and moves
err_pct from 0.238 to 0.455 %; the cap is one line, benches/timestep.inc.

**F3. clk_out never moved in the first whole run.** The kit buffer on clk_out was written
`Xbuf_out clk_out_l clk_out ...`, with its output on the bridge's node: the sg13g2_buf_1 ports
are X A VDD VSS. Cause: port order misread. Fix: `Xbuf_out clk_out clk_out_l vdd 0
sg13g2_buf_1`. Shown by: the next whole run's clk_out periods.

**F4. ring_start stopped with 'timestep too small' in its CRO run** after the rings became
h = 3 (gear, 0.2 ns step, at 673 ns). Fix: trapezoidal integration, as the whole bench uses;
ring_start then ran at tt and ss_cold with one edge in flight in every ring.

**A11. hrro_supply ran past signoff's 30-minute time-out, then gave no figure.** First cut:
6 us of the analog top (three kit flip-flops) at the 20 ps maximum step; a scratch run measured
395 s of CPU for 1 us (50 600 accepted points), so it needed about 40 minutes and was stopped at
30. Second cut: 3.5 us (plateaus of 0.9 us); it finished in 29 minutes but printed no figure,
because its frequencies were computed in .control from .meas results, which are not vectors
there. Its printed edge times still show the plateaus were too short: 302.9 MHz at 1.14 V,
309.2 at 1.26 V, 296.8 at 1.20 V, each drifting 0.2..0.5 % within its own 50-period window (the
rail had not settled after each supply change). Fix: every measure is a .control meas (the
threshold is half the window's peak, as .control can't read .param values); 2 us after each
supply change, supplies moved over 0.5 us; 7.5 us in all, about 50 minutes, so the bench needs
minutes = 75 in signoff/sactick.toml. The .control part was run on a short scratch variant only;
the full run has not been made yet.

**F5. The trim read fHRRO 11 % high with W_UP = 256.** The first trim emulation measured fHRRO
over the last 0.4 us before the logic enabled the RRO and CRO, taking that state for run mode.
With W_UP cut to 256 HRRO cycles it read 351.5 MHz at tt, -25 C, where a longer wait gave
315.5 MHz: the rail had not settled after the start-up (the final run's hrro_mode_pct, the same
comparison, still prints 0.6 to 13 % at the seven points of the CI run of 2026-12-23). Cause:
bias and rail settle over microseconds after the ramp, longer than the wait. Fix: the trim run
pulls rst_n low after its ratio window (a reset in mid-calibration stops both rings, as the
sequencer does), waits W_OFF HRRO cycles and measures fHRRO in the run-mode load; at tt, -25 C
it read 314.5 MHz, and the final runs' errors are 0.07 to 0.37 %.

**F6. ngspice tightened its step control for the d_cosim instance.** The whole bench's trim runs
took 547 s where the rings alone predicted about half. Cause: ngspice reduces trtol from 7 to 1
when XSPICE 'A' devices are present ("Reducing trtol to 1 for xspice 'A' devices"), which cuts the
truncation-error step. Fix: `.options xtrtol=7`, which ngspice offers to override it; the step
stays capped at 200 ps (F2; its accuracy extrapolated, not measured). A trim run then took about
250 s, and fHRRO moved by 0.4 % (313.3 against 314.5 MHz), the same in trim and final run.

## step 2: waits, trim and CI time

**F7. hrro_supply's settling check failed at the shared 200 ps cap.** With 1 us plateaus and the
200 ps cap, the nominal plateau's first and second 25 HRRO periods differed by 568 ppm against the
500 ppm limit (`signoff sim ... hrro_supply --corner tt`, build/x/hs2), and the 7.5 us version at
200 ps already read 480 ppm: the crossing times of a 200 ps grid, not the rail, set it over
25 periods (78 ns). Fix: 100 periods (50 against 50, 0.31 us) in the last 0.35 us of each
plateau: 13, 104 and 362 ppm, dev_pct 0.214 % (build/x/hs3, extracted rings).

**F8. The trim run's enable came 2 ns late at ss_cold (helper's run, W_UP = 256, power-up trim).**
The enable was extrapolated six HRRO edges ahead from an 8-edge mean while the period still fell
from 4.0 to 3.2 ns; the bench's own check printed 999 and works = 0, as meant. Fix: the last leg
stops one edge short and places the enable one period ahead (benches/whole.py,
control_place_edge).

**F9. The power-up trim read fHRRO 7 % high when measured first (run_first order, W_UP = 256).**
fHRRO 335.12 against 313.12 MHz at -25 C, tt, the rail drifting -16.5 mV over the window; the
final error was 3.53 %. Cause: W_UP covered only part of the rail's start-up, which the bias's
start-up sets (A16). Fix: the trim starts from the operating point (no power-up to wait for),
and W_UP = 768 covers the measured start-up at every corner.

**F10. A test's pattern matched a deck comment.** The same-draw test's `.control` pattern hit the
words ".control part" in a comment of the trim deck. Fix: the pattern is anchored to whole lines.

**F11. Two make targets built the co-simulation library at once and both failed.** `make
converge` and `make supply-order` started together after an RTL change; both ran
scripts/build_cosim.sh into the same folder (Verilator's g++ stopped). Fix, as a way of working:
`make cosim` first, then the recorded targets.

**F12 (open, recorded). hrro_supply stays above its line of the cost table.** The bench took
371 s in the CI run of 2026-12-24 (0.65 step-1 points against the architecture's 0.4). Two cuts
were tried at tt and dropped: reltol 1e-3 (144 s) read a clk_hrro peak of 1.37 V on a 1.26 V
supply and failed its own settling check (573 ppm, build/x/hs4); kit buffers in place of the three
flip-flops as clock loads (225 s) failed it too (899 ppm on the 1.26 V plateau, build/x/hs5). The
bench keeps reltol 1e-4 and the flip-flops; its figure, 0.214 %, is unchanged. Tried again for
CI time (F39) once its settling check had become the rail's (F31): reltol 1e-3 at tt (`signoff
sim signoff/sactick.toml hrro_supply --corner tt` on a copy of 0b0430b with only that line
changed, 2026-12-27) stopped with "Timestep too small" at 4.43 us on node vdda, 10 ns before
the third window's fine step control begins, and gave no figure; 3e-4 and 5e-4 ran and moved
the figures (F39): not taken.

**F13. The first CI run of step 2 failed the project's rail rows.** signoff read rail_win_mv =
0.0021 and rail_err_mv = 0.0058 against at most 0.25 mV as figures that "seem not to be printed in
mV" and failed rail_window, rail_first_edge and their _mc rows (CI run on a clean clone of
commit 9d08c66). Cause: once the rail has settled the figures are micro-volts small, which
signoff's unit check takes for a missing prefix. Fix: the whole bench lists them in as_printed
(signoff/sactick.toml); the limits are unchanged. The next CI run met all four rows.

## step 3: the model, the logic's bench and flow

**F14 (fixed in step 4: F17). At the 200 ps cap the HRRO's period can lock to a whole number of time
steps.** The whole bench's trim runs at -25 C read fHRRO = 333.335 MHz at tt and at ss (the same
six digits), and the ss_cold final run read 333.325 MHz: a period of 3.000 ns, fifteen steps of
200 ps (CI run of commit 767601f). The model bench's block runs of the same extracted HRRO at tt
read 335.63 MHz at -25 C on the run-mode rail (no lock; `python3 benches/model.py`, 2026-12-24),
and agree with the whole bench within 0.06 % at 0, 50 and 85 C (final runs at 0 and 85 C: 328.02
and 314.21 MHz, model 328.22 and 314.21). Cause: with every step at the cap the transient is a
fixed-step map, and an oscillator simulated so can lock its period to a rational number of steps
(a discretisation artefact, not the circuit). The -25 C trim point read 0.7 % low is most of the
0.63 % error of the tt 0 C row and of the quadratic's "residue" of about 0.7 % at 0 C that step 2
recorded; the model's own residue at tt is 0.45 % at worst. Not fixed: a smaller cap costs CI
time that the budget does not have (design review V3: 50 ps reads err_pct 0.238 % against 0.455 %
at tt). Recorded so that every whole figure at -25 C is read with it; the model bench's figures
are free of it only where its own decks do not lock (their periods are printed in model_table.csv).
Step 4: the cause and the fix are F17; `make converge` then read every whole-bench HRRO window
within 0.092 % of a 50 ps cap at -25, 27 and 125 C, none locked.

**L1. The logic bench's random start hid a reset in Verilator.** The case watchdog_cro_never
failed: the enables fell at HRRO edge 63 and n_count read 21586. Cause: Verilator applies an
asynchronous reset only on an edge of rst_n, where silicon acts on its level; from a random start
the CRO domain's synchronised reset began low, so rst_n falling was no event there, and poly_eval
kept a random done = 1 because the CRO never ran. Fix (the bench, not the RTL): from a random
start each ring makes three edges with rst_n high before the first reset, and the rings follow
their enables only from the first reset on (tb/tb_logic.cpp).

**L2. The logic bench missed an N_MIN compare off by one.** A scratch mutant with the compare off
by one passed: the N_MIN boundary cases used trimmed coefficients, which clamp near N = 2048, so
cal_fault rose from the clamp anyway. Fix: those cases use coefficients that keep the code within
128..1023 (model/vectors.py); the mutant then gave 1 and 2 failures.

**FL1. The flow repaired hold on static pins.** With a zero minimum input delay on the 122
quasi-static pins (cal_k10, c2, c1, c0) against about 0.5 ns of clock latency, the stock flow
found 107 hold endpoints and added buffers worth 4.8 % of the cell area. Cause: the pins are
sampled while they are static (at the window's opening), so a hold check on them times a path
that never switches near the edge. Fix: no hold check from those pins (set_false_path -hold, with
the reason in flow/constraint.sdc); their setup is still timed.

**FL2 (open). The flow takes longer than its line of the cost table.** The first run took 862 s
on one thread: detailed routing runs 1.5 to 3 minutes an iteration, pin access about a minute
twice. Tried and dropped: placement density 0.48 (no gain), 60 % utilisation (about 600
violations left after three passes). Kept: area-oriented synthesis (14 % fewer cells, 509 s) and
small clock buffers (430 s). 430 s is about 0.76 step-1 points against the architecture's 0.5.

**FL3. The clock trees were built of sg13g2_buf_16.** Left to itself the flow built the trees from
the largest buffer, 43 % of the logic's power at the fast corner. Fix: CTS_BUF_LIST of
sg13g2_buf_2 and sg13g2_buf_4: 27 % less power, and setup slack up from 0.15 to 0.20 ns.

**FL4. OpenSTA charged each idle flip-flop's clock pin about 2.5 times over.** The first power
report of the routed logic gave 2069 uA from VDD in run mode at tt. Cause: OpenSTA
(Power::findInputInternalPower) adds every internal_power group of an input pin at full weight,
the one without a `when` condition too, which in Liberty applies only to the states that no
`when` covers; in the kit's dfrbpq flip-flops the CLK and D conditions cover every reachable
state. A flip-flop that holds its value was charged 17..20 uW at 320 MHz. Check at transistor
level (ngspice, the kit's SPICE netlist, tt, an idle sg13g2_dfrbpq_1 clocked at 320 MHz by an
sg13g2_buf_4): 19.7 fJ a cycle with Q = 0 and 19.9 fJ with Q = 1, against 21.5 and 32 fJ from the
conditional groups alone and 53.6 and 64 fJ from OpenSTA's sum. Fix: the flow's power step
(flow/flow.py) reads a run-time copy of each Liberty (never committed) without those default
groups on the flip-flops' CLK and D pins, and prints both figures (i_vdd_*_ua corrected,
i_vdd_*_sta_ua as OpenSTA reads the kit's file). For the tool notes: this is OpenSTA's, not
signoff's.

**FL5. The first activity file annotated only the ports.** The gate-level run dumped the netlist's
top-level nets only ($dumpvars(1, ...)); read_vcd then annotated 132 ports and left 12,481 pins
without activity. Fix: the dump goes down into the cells ($dumpvars(0, dut)), and the power step
fails when more than 1 % of pins have no activity.

**G1. The first clock gate on the divider raised the calibration current by 24 %.** With the
divider's gate enabled by !running (flow run of 2026-12-24, branch s3_gate), run mode fell to
403 uA but calibration rose from 1398 to 1739 uA. Cause: the tree builder made a separate gated
tree for hm1/lm1, which still clocked in every calibration cycle, and added latency-balancing
delay buffers around the gates (84 uW in both modes). Fix: the divider's gate opens only in S_OFF
(the sequencer's load), where the code is already stable: run mode 394 uA, calibration 1459 uA
at tt. Still open: the balancing buffers (69 uW) and a separate tree for the 16 free-clock
registers (116 uW) remain.

## step 4: the bench apart, recalibration

**F15. The recalibration deck's pin step and request would have come together, at once.** The
first recal_deck placed c0's pin step and recal_req's edge 50 and 100 ns after clk_out's edge
that ends the third output period. Cause: the .control part finds that edge by running legs of
0.2 us, so it is already up to 0.2 us past the edge when it alters the sources, and a PWL source
altered to a time already simulated steps at the current time: both sources stepped together at
the leg's end (tests/test_recal.py's run of the deck's control part on sources: c0's pin rose at
5.6004 us, not 5.55). Fix: both times count from the leg's end (the request lands 0.1 to 0.3 us
into the fourth output period); the test pins it.

**F16 (fixed: F17, and the recalibration's own lock-free setting). At ss_cold the recalibration bench reads through a locked HRRO period.**
`signoff sim signoff/sactick.toml recal --corner ss_cold --samples 0` (-25 C, 1.14 V, extracted
core, 2026-12-24): every output period before the request and after the hand-over lasts
960.005 ns (966.0 ns with 322), 320 HRRO periods of 3.000016 ns, fifteen 200 ps steps: F14's
lock. The rings' 1.47 mV dip moved the periods by +0.45..0.53 % and broke the lock, but a shift
small enough to stay inside the lock's capture range reads as none, a false pass of recal_dev at
the corner where the rail settles slowest. Cause: F14 (design review W1, Q4). Fix: not made
here; the bench prints hrro_period_steps beside its figures so that a locked period shows, and
the row at ss_cold waits for the time-step fix (W1). Later in step 4 the recalibration runs
under chgtol 1e-15 (benches/timestep.inc, chgtol_recal), its reference periods under the same
setting, and recal_ok is 0 where the HRRO's single periods spread less than 0.5 ps (a lock):
52.0 ps at ss_cold (whole bench, branch s4_recal, 2026-12-24).

**F17. The cause of F14: the truncation-error control never acted on the rings.** Design review
W1. Scratch decks of the analog top in run mode from the operating point (tt, extracted core,
HRRO read over 0.5 us after 0.7 us; 2026-12-24, not committed) read, against a 10 ps step
(323.89 MHz at 27 C): the 200 ps cap 321.47 MHz (-0.75 %, single periods spread 93 ps), 50 ps
323.75 (-0.04 %); at -25 C the cap locked to 333.333 MHz (fifteen steps, spread 0.00 ps) against
338.10 at 50 ps; at 125 C 313.51 against 316.50 (-0.95 %). Gear of any order locked at 27 C too
(316.45 MHz, -2.3 %), trtol = 1 gave -0.43 % at twice the iterations, and a smaller xmu moved
the frequency up by up to 4 % (numerical damping, not a fix). Cause: ngspice's truncation-error
tolerance of a capacitor is the larger of its current's reltol share and reltol x chgtol / step;
the rings' nodes hold a few fC, so chgtol (1e-14 C, ten times a node's whole charge) sets the
tolerance, the estimate never asks for a step below the cap, 99.8 % of the steps sit at it, and
the transient is a fixed-step map: trapezoidal's h^2 phase error reads the ring low, and where the
period lies near a whole number of steps the map locks it there. Fix: chgtol set to the rings'
charge scale, 1e-17 C, only where an HRRO frequency is read (`option chgtol` in .control before
the window and back to 1e-14 after it; ngspice applies options changed while a run is paused):
323.59 MHz at 27 C, 337.56 at -25 C, 316.03 at 125 C (-0.05, -0.16, -0.15 % against 50 ps; 1e-16
gave -0.21 % at 27 C, 3e-17 -0.27 % at 125 C), spread 4..7 ps, at about 3.4 times a coarse
microsecond inside the window. A smaller cap everywhere would have doubled the whole bench
(design review Q4). The whole bench's trims at tt: 337.54, 319.87, 315.90 MHz with 2e-17 against
338.12, 320.10, 316.52 at a 50 ps cap; the final run's fHRRO 323.575 against 323.798 MHz and
err_pct 0.197 against 0.252 % (the step-3 cap read 0.455 %). Windows and reference runs of 1e-17
at three temperatures: `make converge` (README).

**F18. The recalibration's 30 ps edges were steps of no width.** The final run with the
recalibration appended (`signoff sim signoff/sactick.toml whole --corner ss_hot --at temp=125
--samples 0`, worktree s4_recal, commit d14fcc0) printed "voltage source vp_c0_9 has
non-increasing PWL time points" for each stepping pin and for recal_req. Cause: the .control
part hands the step times to `alter` as strings (`set tcs = "$&tc"`), and ngspice writes a
vector there with six significant digits: past 10 us a time and the same time plus 30 ps print
alike (2.27846E-05), so each edge had two equal time points (recal_deck had the same since it
was written; its runs handed the code over, since the logic reads the pins through bridges).
Fix: the step times sit on a 100 ps grid, which six digits hold from 10 to 100 us, and each edge
lasts one grid step (whole_decks.RECAL_GRID); the .control part reads the strings back and
prints an error line, which fails the run (benches/ngrun.py), where they would still print
alike.

**F19. The appended recalibration's code was not the power-up code plus two.** The first runs
with the recalibration appended (`signoff sim signoff/sactick.toml whole --corner ss_hot --at
temp=125 --samples 0`, and ss_cold at -25 C; worktree s4_recal, commit d14fcc0): c0 stepped by
+512 (two codes), but each recalibration's count read two raw counts of k = 6 more than the
power-up calibration's (ss_hot 18864 against 18832, ss_cold 17744 against 17712), so the logic's
code went 295 to 296 at ss_hot and stayed 334 at ss_cold. The analysis expected m_old + 2: at
ss_hot it found no clean hand-over (recal_ok 0) and scaled the reference by 297/295, which read
the periods after the hand-over -0.32..-0.37 % off; at ss_cold there was no hand-over at all
(recal_dev_pct 999). Cause: the two counts are two measurements of R (the power-up one under the
default step control, the recalibration's under chgtol_recal with the rail in run mode), a raw
count is 0.09 % of N, and near these points a raw count moves the code by a half to one code.
Fix: m_new is the logic's arithmetic (the model's poly_eval) with the stepped c0 on the
recalibration's own count, read from the count pins at the end, and the hand-over is checked
against that code (benches/whole.py, recal_figures); c0 steps by four codes (1024), so that a
move of the count by a few raw counts cannot cancel it (whole_decks.RECAL_C0_STEP).

## step 4: tracking recalibration and the logic's current

**L5. From a random start the first logic of step 4 recalibrated by itself in run mode.** The
logic bench (make logic, 2026-12-24, branch s4_logic) failed 35,559 checks, all in cases that
start from a random state: en_rro and en_cro rose again a few hundred HRRO edges after the first
output edge. Cause: Verilator applies an asynchronous clear only on an edge of its signal (L1 of
step 3); the reset synchroniser now sits behind the sequencer's clock gate, and recal_ctrl's
request flip-flop (clocked by recal_req, cleared by a level) kept a random 1 whenever its clear
was already low at the start, so a request seemed to be waiting. Fix: the sequencer's gate is
also open while rst_h_n is low (the RTL: the reset's release never waits for the state's clear),
and the bench pulses recal_req inside the first reset of every case (an ignored request, which
also clears that flip-flop as silicon's level-sensitive clear would). Then 236 of 236 step-3
cases passed again.

**FL6. The stock flow's clock tree step stopped with signal 11 on the divider's generated
clocks.** With create_generated_clock on the ripple stages' outputs and clk_out in
flow/constraint.sdc, clock_tree_synthesis crashed right after the last ring's tree (4_1_cts.log),
with or without -no_insertion_delay, and with any one of the five generated clocks alone (checked
on the run's 3_place.odb). Fix: the constraint file holds the three rings and recal_req only, and
flow/post_cts.tcl (the flow's POST_CTS_TCL hook) declares the generated clocks after the tree is
built; the flow writes them into 4_cts.sdc, which every later step and the final report read.

**FL7. The first cut of the new divider drew 133 uA in run mode, 43 uA of it in a clock tree of
three buffers.** Flow run of commit c786275 (tt Liberty corrected as FL4, gate-level activity):
i_vdd_run_ua 133.4, of which clkbuf_0_clk_hrro and two leaf buffers (sg13g2_buf_4 at 320 MHz)
43.1 uA for the free HRRO clock's three sinks (the divider's two flip-flops and the sequencer's
clock gate), two hold buffers on the ripple 10.4 uA, the divider 61.8 uA; i_vdd_cal_ua 1411.7
(the sequencer's 88 registers and their tree at full rate: 1056 uA). Causes: the tree builder
builds a tree on every clock net it finds, however few its sinks; every sequencer register took
the full-rate gated clock for the whole calibration. Fixes: the flow's CTS_ARGS name the nets to
build trees on (the rings' and the gated clocks, not clk_hrro); the sequencer's counter middle and
high parts, its results and its watchdog code take the clock through gates of their own, open
only on the edges where they change; the divider's m_cur through a gate on its coarse clock.

**FL8. The divided clocks' crossings failed setup by 1.30 ns and hold by 1.70 ns.** Same run:
pend and code_new (sequencer, clk_hrro) into the divider's coarse scheduler (clk_d16) went
through a 10-bit addition in one HRRO period; the same paths and rst_h_n's removal at the ripple
registers failed hold by up to 1.7 ns, as STA put the capture four ripple stages later on the
same edge; the ripple stages' own toggles failed hold by 0.22..0.71 ns (launched from the
generated clock's source, captured on its master, with no common-path credit between the two
clocks). Fixes, in the RTL first: pend rises only on an HRRO edge that ticks no divider register
(the sequencer reads the divider's {q1, q0}), and the scheduler reads it through a register of
its own domain (pend_s), so the addition starts from that register; then constraints for what the
RTL guarantees (flow/post_cts.tcl, each with its reason): code_new two clk_d16 periods (it is
stable a whole period before any edge that uses it), no hold check from pend to pend_s, no check
from the reset synchroniser to the divided clocks (released while they stand still), no hold
check on the toggles' own D pins.

**FL9. With the ripple's generated clocks the routed logic failed setup by 0.41 ns and hold by
0.25 ns, on paths that have margin.** Flow run of the ripple divider with FL7's and FL8's fixes
(2026-12-24, branch s4_logic, build/flow5): the worst paths (q2 into arm_f, hold, fast corner;
q1 through the hand-over's decode into code, hold, slow corner) took the generated clock's source
latency through the ripple flip-flops at the other corner's delays (a clock-to-output delay of
0.12 ns in a slow-corner path, 0.33 ns in a fast-corner one), on one side of the check only, so
every crossing between clk_hrro and a ripple clock carried about 0.2..0.5 ns of pessimism that no
real path has. Fix: the divider's stages q1..q3 and its two register groups take clk_hrro through
a chain of clock gates (g2, g4, g8, g16, each gate clocked by the one before and enabled while
the stage before it is 0), which ticks them on exactly the same edges as the ripple did (the
logic bench: the same 234,067,583 checks, 0 failures); every divider clock is then clk_hrro gated,
timed on one clock with its common path credited, and the scheduler's own paths are declared as
the 16- and 4-cycle paths that the gates make them (flow/constraint.sdc). clk_out stays a
generated clock (it clocks recal_ctrl), declared after the tree step (FL6). Run of commit 627f327
(build/flow6): setup 0.118 ns, hold 0.052 ns, but the kit's latch clock gates (sg13g2_lgcp_1)
drew 32.6 uA in run mode between them (their enables toggle every cycle, so the latch does too:
15.2 uA for the first), i_vdd_run_ua 108.1 against 83.0 with the ripple, and the scheduler's two
gated nets broke the fanout limit (15 and 10 loads, no tree on them: 2 violations). Then: the
gates are OR gates held by the stage before (rtl/clock_or.sv: the hold inputs move only while
the clock is high, so no latch is needed), and the scheduler's clock and m_cur's gate come in
copies of at most eight loads (the same bench figures again).

**FL10 (open). The prescaler on OR gates went unknown in the gate-level run.** To drop the
latch clock gates' 32.6 uA (FL9), the prescaler's clocks were OR gates held high by the stage
before (g2 = clk | q0 | ~run, and so on; RTL bench: the same 234,067,583 checks, 0 failures).
The routed logic met setup (0.182 ns), hold (0.041 ns) and had no violations (build/flow7), but
the power step's zero-delay Icarus run of 6_final.v with the kit's cell models went unknown
(cal_done, clk_out, en_cro X) from the edge that starts the prescaler, so the power step stopped
and gave no figure. The cause was not found in the time of this step (the kit's flip-flop model
with a clock edge and its own data moving in one time step through the OR is the first
suspect). The divider went back to the latch gates (FL9), with the fanout split kept.

**G2 (open). The logic draws more than its step-4 budget: 110 uA in run mode, 816 uA
calibrating.** Flow run of commit cb2dfef (make flow, build/flow8, 2026-12-24, tt Liberty corrected
as FL4, gate-level activity of tb/tb_power.sv): i_vdd_run_ua 110.4 (limit 60), i_vdd_cal_ua 815.6
(limit 500, a recalibration in run mode); setup 0.127 ns, hold 0.054 ns, no violations. Run mode
by cell: the divider's first flip-flop 17 uA, the four latch clock gates of the prescaler about
33 uA (FL9), clk_out's flip-flop 7.4 uA, the sequencer's gate 4.3 uA, the later prescaler stages
and the scheduler about 25 uA, hold buffers on the prescaler's enables about 10 uA. The step-3
figure was 394 uA; the run-mode steps on the way were 133 (first cut), 83 (ripple, which failed
timing: FL9) and 108 uA. Calibrating: the sequencer's 31 full-rate loads and their tree about
430 uA, the RRO counter and its tree about 130 uA. Not done, and why: the OR-gate prescaler
(FL10) would take off most of the 33 uA once its gate-level run is understood; a prescaled RRO
counter (bits 0..2 on gated clocks) passed the RTL bench's plain starts but failed its random
starts (the flip-flops behind closed gates keep random values through a reset that Verilator
sees as no edge: L1 of step 3, L5), so it was reverted; the sequencer's state and enable registers could
take the clock only on their transitions.

**G3 (run mode open). A recalibration's sequencer on the divider's ticks: calibrating 816 -> 358 uA.** The
sequencer's 31 loads took every HRRO edge through a recalibration (G2). Fix: in a recalibration
(cal_done high) its W_ON, window and W_OFF count ticks of the divider's prescaler (every 16th
HRRO edge; the prescaler runs from run's rise on, so the power-up calibration keeps its
full-rate counts), and its clock gate passes only those ticks then (rtl/sequencer.sv: T_ON =
ceil((W_ON - 1) / 16) + 1 ticks, W_ON + 1 .. W_ON + 16 HRRO edges; T_OFF = ceil(W_OFF / 16)
ticks, 16 T_OFF >= W_OFF; the watchdog 2^WDOG_LOG2 + 16 edges; the result on the third tick
after done). The divider gives the tick from a register of {q3, q2} = 0 on its g4 clock (z32)
and {q1, q0}, so the sequencer's gate does not read q3 behind three gates. The logic bench
(tb/tb_logic.cpp) expects the new exact edges from the ticks' alignment (e_r + 1 + 16 j), and
model/vectors.py places its phases by them: make logic 261 cases, 234,073,848 checks,
failures 0, unknowns 0; the fault handover_any_edge (patch regenerated on the moved lines, the
same bug) 2214 failures. Flow run python3 flow/flow.py build/flow1 (2026-12-24, this RTL):
setup 0.058 ns, hold 0.049 ns, violations 0; i_vdd_cal_ua 366.4 (limit 500, met), i_vdd_run_ua
114.5 (was 110.4: the tick's register on g4, 3.0 uA, and its gates cost 4.1 uA in run mode).
Run mode by cell in that run: the cells that take the free HRRO clock or half of it are q0
17.0 uA, its clock gate u_cg2 15.5, q1 9.0, u_cg4 8.9, clk_out's flip-flop 7.4, the sequencer's
gate 4.3 and two delay cells of the hold repair on q0 (7.5) and q1 (3.5), 73.1 uA together,
above the 60 uA budget before any later stage. (Before that repair the worst hold endpoints
were the sequencer's code registers, -0.196 ns in 4_1_cts.log: they take the clock two gates
and a tree after clk_hrro and read q0 and q1 through fire.) So the run-mode budget needs a
first stage other than a latch gate with a flip-flop (the ripple of FL9 drew 83 uA, the OR gates
of FL10 have no gate-level figure), or a hand-over that reads no full-rate net; not done in
this step.

**FL11. The tick without its register failed hold, and saved nothing.** To take back the 3.0 uA
of the tick's register (G3), tick = run & ~q3 & ~q2 & ~q1 & ~q0 straight from the prescaler
(logic bench: failures 0, unknowns 0). Flow run python3 flow/flow.py build/flow2 (2026-12-24):
setup 0.155 ns, hold -0.043 ns (slow corner: recal_ctrl's recal_sel[0] synchroniser, whose two
flip-flops the placer put behind one and two buffers of clk_out's net, which has no tree: FL6),
violations 0; i_vdd_run_ua 115.1 (more than the 114.5 with the register: the combinational tick
and the placement buffers took what the register had), i_vdd_cal_ua 365.8. Reverted. Cause of
the hold failure: a path the change does not touch, whose skew comes from where the placer puts
clk_out's buffers. Fix: not made in this step (clk_out's loads would need one latency: a tree on
that net, which FL6 could not build, or loads on one buffer). Then the tick's register moved to g8 (z8 = ~q3, tick = run & z8 & ~q2 & ~q1
& ~q0; logic bench failures 0, unknowns 0, 234,073,848 checks; fault handover_any_edge 2214
failures): flow run python3 flow/flow.py build/flow3 (2026-12-24, committed): setup 0.056 ns,
hold 0.039 ns, violations 0, i_vdd_run_ua 114.1, i_vdd_cal_ua 358.1 (limit 500, met).

**F20. The model bench stopped at ss_cold once the HRRO had a deck of its own.** W1 put the
model bench's HRRO into its own deck under the fine step control (rings_h), apart from the RRO.
`signoff sim signoff/sactick.toml model --corner ss_cold --samples 0` (2026-12-24) stopped:
`meas a2 ... rise=45 failed` at 0 and 25 C on the lower rail. Cause: each point's transient
stops 1.6 periods after the previous point's window end, and the previous point (the higher
rail) ran faster; in the shared deck the slower RRO's window had always covered the HRRO's. Fix:
each stop is 10 % past the previous window's end and never shrinks. The tt run had passed by
chance.

**F21 (fixed by the reference's slope). The own row s_ratio at ss_cold read 2.03 against 2.** S = |Δln fHRRO| / |Δln R|
over -25..125 C at 1.2 V (design review R6: the count's error term is (16/N)·S at k = 6). Step 3
read 1.99 at ss, without margin (design review, "Review of steps 2 and 3"). `signoff sim
signoff/sactick.toml model --corner ss_cold --samples 0` (2026-12-24): 2.027 with this step's
benches; 2.067 with the HRRO's deck at the coarse cap as in step 3 (a scratch copy of the same
tree with the model bench's HRRO deck coarse, not committed). So the constant load with the
1 uA bleeder moved S by about +0.08 at ss (the run-mode rail now carries the load block's
current, which tracks temperature differently from the HRRO alone, and the regulator's operating
point moved with the bleeder), and W1's fine step control took 0.04 back. tt (1.108) and ff
(0.182) keep their margin; acc_model_k10 at ss is 0.425 % against 1.5 %. Not fixed in this
step: the levers are the regulator's reference temperature coefficient (Rr, so that the rail
rises a little with temperature and fHRRO falls less) or the CRO's sizing (drawn); each moves
every accuracy row and needs the full set of runs. Listed in signoff/pending then.
Attempt 1, the reference's slope (branch s5_sratio, 2026-12-24): at ss_cold the run-mode rail
fell 5 mV from -25 C (0.7762 V) to 125 C (0.7712 V) while fHRRO went 333.9 -> 294.8 MHz; the
model bench's dlnfh/dVrail is about 3 /V and dlnR/dVrail about 0.44 /V, so a rail that rises a
little with temperature takes from fHRRO's fall more than from R's. spice/ldo.sp: Rr 16.7 ->
17.1 um (+2.4 %, a little PTAT left in Vref), R1 28.6 -> 28.2 um to hold the rail's level.
`signoff sim signoff/sactick.toml model --corner C --samples 0` (schematic bias and regulator,
extracted rings): s_ratio 1.865 ss_cold, 0.978 tt, 0.100 ff_hot (met); acc_model_k10 0.413 %
ss, 0.501 % tt, 0.271 % ff (was 0.425, 0.489, 0.262); acc_model_1v2 0.203, 0.350, 0.157 %;
rail_line 0.564 mV tt (limit 0.7; 0.55 before). ldo_loop at the five corners: every row met
(phase margin 60.1..82.7 deg, recal_rail_step at most 0.160 mV), the rail 0.709 V at tt (0.706
before). R1 at 28.0 um put the rail back at 0.707 V and gave S 1.80 at ss, but acc_model_k10
0.580 % ss and 0.397 % ff: kept at 28.2 um. The whole bench at ss_cold with this ldo.sp:
see the CI run in the README.

## step 5: the bias and the regulator drawn

**F22. The drawn bias failed latch-up spacing at its start-up PMOS.** `signoff run
signoff/core.toml -j 2 --only drc,lvs --out build/so_b1` (2026-12-24): bias/LU.a, 2 of 'Max. space
from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00' at (31.43, 59.285) and
(48.33, 59.285). Cause: Msd and Msp are 30 um long and the PMOS cascode row had its ntap1 only at
its two ends, so the middle of each long device stood more than 20 um from a tie. Fix:
layout/core.py puts an ntap1 before each long device (a "tap" entry in the row) and draws pSD
per run of devices between taps. DRC 0, LVS match (build/so_b2).

**F23. The regulator's first layout failed Metal3 area, and moved spines then failed Metal2 area,
the pin rule and LVS.** `signoff run signoff/core.toml -j 2 --only drc,lvs --out build/so_l1`:
ldo/M3.d, 3 of 'Min. Metal3 area = 0.144': the spines of port nets that have a single track
(200 x 490 nm). Fix: spines run 400 nm past their end tracks (build/so_l2: DRC 0, LVS match).
After F24's first fix (spines at each net's terminals, build/so_l3): M2.d (a net's one-via
track, 490 x 200 nm), Pin.e (a port's label at the left end of its track, which was now the
spine's x with no Metal1 under it) and LVS 'port pcas lacks 1 sg13_lv_nmos source/drain, 3
sg13_lv_pmos gate ...' (bias) and 'port VSS lacks ...' (ldo): the label sat on an island. Fix:
every track at least 890 nm long, labels on a terminal's Via1 landing (build/so_l4: DRC 0, LVS
match on all six cells).

**F24. The drawn regulator's phase margin fell to 39.2 deg at ff_hot (45 asked).** `signoff sim
signoff/core.toml core_ldo --corner ff_hot --out build/cl_ffh` on the layout of build/so_l2:
pm_hrro_deg 39.2 (pm_run_deg 47.9), the same deck on the schematic (`--schematic`) 60.2 (67.8);
at tt 51.6 against 72.3. Cause: every net in more than one channel ran a Metal2 track to a Metal3
spine at the cell's right edge, so pg carried 82 fF, da 74 fF, fbn 53 fF and tl 54 fF of wire
(the schematic estimates were 2..5 fF). Fixes: (1) each spine at the mean x of its net's
terminals and the cap plates led upward (no spine over the caps): pg 22 fF, fbn 30 fF, 50.1 deg
(build/cl_ffh2); (2) R2's chain reversed so that fbn is one short track at the row's right end,
the R1/R2 row under the input pair: 50.0 deg (build/cl_ffh3); a scratch copy of that run's deck
with the extracted capacitors removed net by net (ngspice on a copy of cells.spice in /tmp)
showed 11.2 fF from pg to vref along neighbouring spines (52.7 deg without vref's capacitors);
(3) pg's spine kept 4 um from those of vref, fbn and nd: pg to vref 2.2 fF, 52.2 deg
(build/cl_ffh4); tt 64.2 deg. With every extracted capacitor removed the deck reads 60.7 deg
(the schematic's 60.2); the rest of the loss is spread: removing every capacitor to VSS gives
+5.4 deg, most of it on the 57 interior nodes of the rppd chains (about 4 fF each to VSS, e.g.
3.9 fF on one of Rr's). Met at every corner (core_ldo, extracted: 64.2 tt, 76.3 ss_cold, 61.6
ff_cold, 52.2 ff_hot); not improved further in this step.

**F25. The bias block's two planted faults no longer applied.** After spice/bias.sp lost its
wire estimates (a drawn block keeps none), `patch -p1 --dry-run` of
tests/faults/bias_mirror_uncascoded.patch and bias_startup_sense.patch failed (a hunk FAILED: their
context held the removed Xc lines). Cause: both patches are context diffs of the schematic. Fix:
both remade on the new spice/bias.sp with the same change and the same kind of first lines, and
each now changes the drawn bias in layout/core.py the same way (Msn's gate on pbias; the two
cascode fingers made shorted dummies and the mirrors' drains on ncas and pbias), so that a patched
copy's layout still matches its schematic: `signoff run signoff/core.toml --only drc,lvs` on each
patched copy with its layout drawn again gave DRC 0 and LVS match on all six cells (scratch copies
in /tmp, 2026-12-24). `patch --dry-run` applies both.

**F26. The extracted bias and regulator made the whole bench 2.4 to 2.8 times as slow a step, and
the 50 C trim failed.** With bias and ldo given their layout keys in signoff/sactick.toml (branch
s5_draw, `signoff run -j 6 signoff/sactick.toml --out build/so_full`, 2026-12-24), the whole
bench's tt point failed: `ngspice failed on .../whole/tt/trim1.sp: Transient op failed, timestep
too small; trouble with node "vdda"` (the same at tt 0 C and 85 C, which share the trims), and
every trim run took 150..240 s against 64..76 s before. Cause, from the -25 C trim deck of that
run run alone with its cells swapped (ngspice 45, one thread each, in pairs under one load,
/tmp scratch; `rusage all`): the extracted regulator holds 689 capacitors (548 between two signal
nets, median 0.06 fF) and 69 rppd segments, the bias 121 and 12; the circuit grew to 1301
equations. Timepoints were the same (15089 against 14885) but the time per step was 4.5 times:
250.6 s against 55.5 s for the schematics with their wire estimates (the segmented schematics
without extraction: 154.6 against 121.7 s in another pair). With `.options klu` the extracted deck
took 133.4 s (the schematic's 55.2 s: KLU gains nothing there), and the 50 C trim deck that fails
with the default sparse solver (NaN in the first step) ran through with KLU. Not fixed in this
step: at 2.4 times a step the whole bench would cost about 45 step-1 points against the budget's
18. bias and ldo stay drawn and judged alone in signoff/core.toml; signoff/sactick.toml simulates
their schematics, unsegmented and without wire loads (LVS merges the series segments, so the
drawing matches them). What would let their layout keys in: resistor chains drawn as a few bent
units instead of 69 straight segments (far fewer nets and coupling capacitors), and KLU in the
transient decks.

**F27. At ff_hot the recalibration's figure measured the step control, not the rail.** The
recalibration rows moved from ss_hot to ff_hot, where ldo_loop puts the largest difference between
the modes' settled rails (rail_mode_mv 0.160 against 0.064 at ss_hot). `signoff sim
signoff/sactick.toml whole --corner ff_hot --samples 0 --at temp=125` (worktree at commit 6065ba2
with those corners, 2026-12-24): recal_dev_pct 0.202, over the row's 0.15. Its periods under the
recalibration's step control (chgtol_recal 1e-15) read 1002.8, 1004.5, 1005.3, 1005.4, 1004.7 ns
before the request while the rail stood at 667.776 mV within 1 uV: the 0.26 % wander was the
integrator's (the HRRO period is about 14.1 steps of 200 ps there), and the reference periods sat
0.7 % above the fine window's 997.8 ns. Fix: chgtol_recal 1e-16 (benches/timestep.inc): the same
run read recal_dev_pct 0.059, periods before the request within 0.07 % of each other, a deviation
during the recalibration of -0.04..-0.06 %, which the mode step predicts (0.154 mV at 0.35 % a
mV); 3e-16 read 0.079 with a 0.14 % wander. Cost: the recalibration leg's analysis took 1337 s
against 986 s at 1e-15 (1101 s at 3e-16), at the two recalibration points only.

**F28. The recalibration at ss_cold handed over no code.** `.ci/run` on a clean clone of commit
44c9e29 (2026-12-24, stopped after this): whole at ss_cold printed 'the recalibration: code 336
to 336 (c0 +1024; the logic's arithmetic on its count 17792 against the power-up count 17696)',
'no hand-over to see', recal_dev_pct 999 and recal_ok 0. Cause: the recalibration's count runs
under its own step control (chgtol_recal, now 1e-16, F27) and the power-up count under ngspice's
default; the RRO/CRO ratio reads 0.54 % apart between the two, which at ss_cold, -25 C moved the
code by -4 and cancelled c0's step of +4 codes (at ff_hot, 125 C it added +4: 354 to 362, F27's
run). F19 had met the same with two codes. Fix: c0 steps by eight codes (RECAL_C0_STEP 2048 in
benches/whole_decks.py), twice the largest move seen.

**F29. Two KLayout builds at once can fail on a file of the kit's.** With two layout faults in
signoff/core.toml (nand_pmos_length, ldo_pair_gate), `signoff run signoff/core.toml -j 2` on
branch s5_pd_analog failed ldo_pair_gate's build with 'FileNotFoundError:
/tmp/via_stack_code_pre.py': the kit's via_stack PCell writes and removes that fixed file for each
via, so two builds at once race on it; with -j 1 both faults were caught. The CI run of commit
44c9e29 caught both at -j 4, by chance. Fix: the Makefile runs signoff/core.toml with -j 1 (its
24 bench runs take about three minutes one at a time); the kit's file is not the project's.

**F30 (open). The level shifter's pulse width fails about one mismatch draw in five at
ss_cold.** Found on branch s5_pd_analog (its doc/failures.md P4, 2026-12-24): core_lvlshift's
deck at ss_cold on a copy of this product's extracted shifter with one inert device inserted (every
terminal on VSS; it only moves the mismatch draws of the devices after it) failed the sample that
lvlshift_pw_mc draws as its first (ls_margin_ps -2247: a runt pulse at the flip-flop's clock pin,
y reaching 1.00 of 1.14 V); over seeds 1..24 of that netlist 5 failed (1, 9, 17, 18, 20), and the
product's own device order passes seeds 1..8 (377..633 ps). So the row lvlshift_pw_mc, three fixed
seeds, passes while about a fifth of the draws at 1.5 times fHRRO at ss_cold would not. Not fixed:
the fix is the shifter's sizing (its weak PMOS against the pull-downs, design review P4), which
moves every ring figure; the order of its devices is not arranged to keep the old draws. With
the clock driver in (F33): 4 of seeds 1..24 fail at ss_cold, the three fixed seeds pass.

**F31. hrro_supply failed its own settling check with the rail settled.** `.ci/run` on a clean
clone of commit 48c9c22 (2026-12-24): hrro_supply at tt printed dev_pct 999, as settle_ppm_lo (the
first and the second 50 HRRO periods of the 1.14 V window) read 676 ppm against the check's 500.
The deck run again with the rail saved (ngspice on a copy in /tmp): the rail's mean over the two
halves of that window 708.3281 and 708.3331 mV, 5 uV apart (0.002 % of fHRRO), so the check no
longer read settling. With the bias and regulator schematics of commit 6065ba2 (their wire
estimates in) the same deck read 266 and 398 ppm, a pass by chance. First fix tried (commit
be89626): the windows under the fine truncation-error control of benches/timestep.inc; the copy
then read 533, 339 and 547 ppm with the rail's halves 3.7 uV apart, so the spread is not the time
step's: the constant load's ring, running beside the HRRO in run mode since step 4, modulates the
HRRO's period on the rail by about 0.05 % over 50 periods. Fix: the check reads the settling on
the rail itself, the mean over each half of the window within 0.1 mV (the 0.05 % that the old
check stood for, at 0.35 % of fHRRO a mV); the fine control over the windows stays, as the whole
bench reads fHRRO (design review W1).

## step 5: power-down, logic

**L6. A comment line that began with Verilator's name stopped the lint.** The first
`verilator --lint-only -Wall` of rtl/ with rtl/rail_wait.sv (branch s5_pd_logic) stopped with
%Error-BADVLTPRAGMA at a comment line that began `// Verilator's and Icarus's ...`. Cause:
Verilator reads a comment that starts with its own name as a pragma. Fix: the sentence reworded
("An all-zero start, or an unknown one ..."); the lint then gave no warning.

**FL12. The routed logic failed hold by 0.097 ns in a synchroniser on clk_out.** `signoff sim
signoff/sactick.toml flow --corner tt --out build/flow1` on the logic with pd (commit 9e73589):
hold_slack_ns -0.0969 (0.039 before), u_recal.u_sel0_sync.meta to .q at the slow corner; every
other figure met. Cause: clk_out's clock is declared only after the clock tree (FL6), so until
then its net (27 recal_ctrl registers, the divider's XOR and the output pin) was a data net over
the fanout limit of 8, and placement buffered it with a chain of sg13g2_buf_1: the two flip-flops
of that synchroniser sat on branches 0.3 ns apart in clock arrival, and global routing's hold
repair stopped at -0.134 ns ("Unable to repair all hold checks within margin"). The step's new
cells had only moved the placement; the chain was there before. First fix tried (build/flow2,
stopped at routing): clk_out declared as a clock of its own before the tree step and its net given
to the tree builder; placement still buffered the net, and the tree builder found it with 0 sinks
(CTS-0041). Fix: recal_ctrl takes clk_out through an always-open clock gate (u_cg_rc), whose net
clk_rc drives clock pins only; with clk_out a clock (clk_outc) until the tree is built, clk_rc is
a clock net that placement leaves alone, the tree builder gives it a tree of 27 sinks, and
flow/post_cts.tcl replaces clk_outc by the generated clock clk_outg. build/flow3: setup 0.0519,
hold 0.0556 ns, violations 0; run mode 115.3 uA (114.1 before: the divider's placement and hold
buffers move it by a few uA from run to run; the new cells take 0.22 uA of it).

**FL13. The power step stopped in power-down: no clock.** The same run (build/flow1): OpenROAD's
read_vcd in the power-down run stopped with STA-0820 "No clocks have been defined", as no ring
runs in power-down and so no port gets a clock. Fix: flow/power.tcl declares a virtual clock
(no pin, so no network and no activity) when the mode runs no ring; `python3 flow/flow.py
build/flow1_pw --orfs ...` on build/flow1's routed logic then read i_vdd_pd_na = 577.9, and
build/flow3 574.4 nA (the new cells' share 5.2 nA).

## step 5: the logic's clock pins on the level shifters (issue 20)

**F32. idd_analog missed at tt with the product's load on the HRRO clock: 47.7 uA against 32.**
The whole bench loaded each level shifter with one sg13g2_buf_1 on VDD, "the root of its clock
tree" (F1's economy), but since FL7 the flow builds no tree on clk_hrro: the product's shifter
drove the logic's four clock pins (two sg13g2_dfrbpq_1, two sg13g2_lgcp_1, 15.4 fF in the typical
Liberty), 23.0 fF of routed net (the stock flow's 6_final.spef on rtl/ of f3944f4) and the run
from the analog top (10 fF, an estimate) from VDDA, and the bench charged that current to VDD
through a cell in neither spice/ nor the routed logic. With the product's loads in the bench
(benches/clk_loads.inc, commit cd3be13; `signoff sim signoff/sactick.toml whole --corner tt
--samples 0 --at temp=27`): idd_ua 47.72 uA, idd_cal_ua 55.48 uA; core_lvlshift at tt read
ls_margin_ps -362 (834 ps edges at the pins, the shifter's VDDA current 33.6 uA at 1.5 x fHRRO),
and at ss_cold the pins never reached 80 % of VDD. Cause: every HRRO edge charged the pins and
their wire from VDDA through the shifter's 0.3/0.4 um output inverter. Fix: the level shifter
ends in a clock driver on VDD, the kit's sg13g2_buf_2 (spice/lvlshift.sp; drawn in the shifter's
cell from the kit's GDS by layout/core.py; named as the three clocks' driving cell in
flow/constraint.sdc with 10 fF for the run from the analog top), so VDDA charges only the
driver's input (2.62 fF). Driver sizes tried on core_lvlshift's deck (schematic driver behind
the drawn shifter, HRRO pins, 1.5 x fHRRO): sg13g2_buf_1 216 ps of margin at ss_cold (304 ps
edges), buf_2 399 ps (150 ps), buf_4 508 ps (83 ps); the shifter's VDDA current at tt 11.7, 12.0
and 12.7 uA: buf_2 taken. After the fix (`signoff sim`, 2026-12-25, the tree of commit ec3655a but for
the sign of idd_drv_ua): whole at tt idd_ua 30.51 uA, works 1, err_pct 0.337 %, the drivers' VDD
24.4 uA; core_lvlshift's margin 394 ps ss_cold, 633 tt, 689 ff_cold, 626 ff_hot (edges 79..152
ps), 195, 490 and 435 ps over the three samples at ss_cold; the flow with sg13g2_buf_2 and 10 fF
on the clock ports: setup 0.0143 ns (0.0519 with sg13g2_buf_4 and no load), hold 0.0512 ns.
The pins as the kit's cells took the whole bench's cost a time step to about twice: a trim deck
at 50 C (run outside signoff, three at once, `rusage all`) had 1066 circuit equations and
101,796 iterations in 252..290 s with the cells, 672 equations and 87,113 iterations in
116..153 s with their capacitance, 99 s before the driver (commit f3944f4's deck); KLU took
258 s against 252 (the cost is the devices'). At that cost the whole bench would have taken
CI past its 120 minutes on two cores. Behind the driver the pins move no whole-bench figure
(VDDA sees the driver's input only), so the whole bench, ldo_loop, the model bench, the jitter
estimate and core_hrro/rro/cro carry the pins' capacitance and wire (clk_cap_*), and the cells
stand where a figure reads them: hrro_supply (its VDDA current in run mode, the own row
idd_analog_pins) and core_lvlshift (the pulse widths). hrro_supply with the cells against the
same deck with their capacitance (`signoff sim ... hrro_supply --corner tt`, and its run.sp with
clk_cap_* in place of clk_pins_*): VDDA 30.41 against 30.45 uA, the drivers' VDD 25.6 against
24.4 uA (the pins' own clock inverters add their Miller charge), fHRRO at 1.20 V 325.54 against
325.36 MHz, dev_pct 0.208 against 0.237 %.

**F33. core_lvlshift counted its periods from the first rise of the run.** With the driver,
lvlshift_pw_mc's first sample at ss_cold stopped with "the measure tf found nothing". The
shifter starts from rest and its first input period passed no pulse (y reached 0.73 V), so the
k-th rise of the run was period k + 1 and the 15th rise's fall lay past the run's 17 periods.
Fix: each of periods 8..15 is taken from the first rise after k/fin, a period that holds no pulse
counts as a pulse of zero width (the old count would have read a missing pulse as a long one),
and the run is 18 periods. The sample then read 195 ps of margin with 71 % duty. Over seeds
1..24 of the same netlist at ss_cold 4 fail outright (9, 17, 18, 20: x stays low, as the short
high phase of inb pulls y down only to 0.51 V against the cross-coupled PMOS) and seed 15 reads
86 ps: F30 stands, not fixed here.

**F34. The whole bench's transient stopped: "timestep too small" at node vdda.** After the
driver went in, the model point run at tt (27 C) and later the -25 C trim stopped 0.2..0.5 us
after the rings' enable. The failing trim run again with the supplies saved: v(vdd) and
i(vvdd) alternated in sign from one 200 ps step to the next, the trapezoidal rule's ringing on a
stiff node: each supply came through 10 ohm onto a node of a few femtofarads (a time constant
far under the step), and the clock drivers' edges now drew from it. Loading the RRO's and CRO's
tree roots (first suspect) did not cure it, nor did removing the driver's ammeter (the -25 C
trim failed at 1.268 us without it); a decoupling capacitor on either supply did, in every deck
tried (-25 C, 50 C, the model point). Fix: 10 pF on each supply at the IP's pins, the chip's
decoupling, in the whole bench's decks, hrro_supply and ldo_loop (a plain capacitor outside the
IP; 100 ps with the 10 ohm). The failing -25 C trim with it: 16,838 time points against 17,218
without (a passing variant), 304 s against 298 s side by side.

**F35. A trim run placed the rings' enable 22 HRRO edges late.** `.ci/run` on a clean clone of
commit ec3655a (stopped once this was found): the whole bench's mismatch sample 2 at tt printed
works 0, as its -25 C trim failed its own check ("the enable came 63.550 ns off its place"; the
deck: "trim: the edge was passed before it was placed"). That sample's HRRO, started from rest,
gave two edges and then paused 20.7 ns before it ran (edges at 32.8, 36.2 and 56.9 ns). The
deck's legs took the local period over the last 8 edges as soon as 9 had passed, so the pause
made it 5.7 ns instead of 3.1, and the next leg ran past the 224th edge. Fix
(benches/whole_decks.py, control_place_edge): the period is taken once 16 edges have passed.
The same deck, run again outside signoff on the CI's folder, placed the enable at 695.8 ns
against the 224th edge at 696.0 ns of its raw file.

**F36. The landing CI of commit 68bcaf5 did not finish in its 7200 s on two cores.** It printed
pytest 60 of 60 and core.toml SIGNOFF PASS, and sactick.toml's spec check alone took 6585 s
(`issues ci`); the faults never ran. Cause, measured before any change: the clock drivers did not
make a whole point dearer. Side by side on this machine (2026-12-25, `signoff sim
signoff/sactick.toml whole --corner tt --samples 0 --at temp=27`): commit f3944f4's whole tt took
1050 s (final run 763 s), the CI run of 68bcaf5 read 1081 s (758 s). Its trim deck at 50 C (run
alone outside signoff, `rusage all`): 74,944 Newton iterations before the driver, 86,085 with the
drivers and their loads, 74,619 with the drivers unloaded. The machines ran about 1.5 times
slower than in step 5 (f3944f4's point: 665..707 s in step 5's CI run), and the sum was over the
18 step-1 points already (20.60 in step 5), so the landing machine's day decided it. Where a
point's time went (rusage of the tt final run of 68bcaf5's CI, run again alone): the coarse part
to cal_done 527,131 iterations in 501 s (88,093 steps accepted, 17,142 rejected); the three output
periods under chgtol 1e-17 322,545 iterations in 297 s for 3.25 us; the trims and the model's point
about 78 s each; the recalibration legs at ss_cold and ff_hot 1539 and 1594 s.
Levers measured on the 50 C trim deck (iterations against 86,085; time is not a fair measure with
other runs beside it): itl4 30, none (no step failed Newton); abstol 1e-10, -1.5 %; vntol 1e-5
with abstol 1e-11, -1.1 %; reltol 2e-3 or 3e-3 outside the windows, nothing beyond trtol's;
method gear, 1.83 times; xmu 0.4, +3 % (and fHRRO +0.6 %); trtol 10 everywhere, -11 %, but the
fine window then read the HRRO 0.08 % lower; trtol 15 outside the windows and 7 inside, -14 %,
trtol 25 no further. The kit's psp103.va compiled here with OpenVAF: 7 % less load time, but not
the kit's model binary, so not taken. On the run-mode window made 1 us long (HRRO at tt 50 C,
against a 25 ps cap with chgtol 1e-17, 322.888 MHz): chgtol 1e-18 -0.060 % (113,032 iterations),
1e-17 -0.077 % (99,902), 3e-17 -0.101 % (82,248), 1e-16 -0.142 % (72,965), 1e-15 -0.551 %
(45,101, spread 28 ps); trtol 15 with chgtol 4.67e-18 -0.234 % (63,341). ldo_loop with trtol 15:
no gain in time (131 against 140 s at tt) and its step_on_mv moved from 2.72 to 3.67 mV: not taken.
Fix (commit ed25e93): trtol 15 outside the measuring windows and 7 inside them and in the
recalibration (benches/timestep.inc; in a deck with d_cosim ngspice sets trtol from xtrtol at
each resume, so each option line sets both: `option trtol=7` alone left a window at 15 and the
HRRO 0.2 % low); chgtol_window 3e-17; the trims' run-mode window 0.1 us; the final's tail 3.1 us.
Side by side at tt (three whole runs at once with four others): sim_s 1206 s for 68bcaf5, 1046 s
with trtol alone, 946 s with trtol, 3e-17 and the 3.1 us tail (the 0.1 us window came after
these runs); err_pct 0.337, 0.331, 0.327 %; code 325 in all three; agree_pct 0.004, 0.0001, 0.013 %; at tt 0 C err_pct 0.269
against 0.240 % and sim_s 1089 (CI) against 995 s. Not cut: the three output periods (the locked
rows works and works_tt name three), the recalibration legs' 1e-16 (F27), the model's point run
and the trims (rows read them), the constant load's fault at ldo_loop at five corners.
The CI run of ed25e93 (`.ci/run` on a clean clone, empty HOME, SIGNOFF_JOBS=6 on 8 cores,
2026-12-26): 4246 s wall against 4776 s for 68bcaf5's; scripts/ci_table.py 266.1 core-minutes
against 297.3 (whole 200.1 against 229.7; whole points 851..937 s against 994..1133 s, the two
with the recalibration 2446 and 2495 s against 2610 and 2641 s); 133.0 minutes over two cores at
perfect packing. Every row that was met still is; the figures that moved: acc_corners 0.327 tt,
0.549 ss_cold (code 336 where 68bcaf5's run had 335: one divider step), 0.060 ss_hot, 0.074
ff_cold, 0.212 % ff_hot; acc_tt_0_85 0.240 / 0.121 %; acc_model_k10 0.450 tt, 0.683 ss, 0.480 %
ff (the model bench's RRO and CRO decks now at trtol 15 as the whole bench's R is); recal_dev
0.036 ss_cold, 0.063 % ff_hot; model_agrees at most 0.023 %. Scaled from 68bcaf5's landing, a
machine as slow as that one would take about 7000 s: the cut is not enough to be sure of the
7200 s (README, "CI time").

## step 5: the kit's latch-up rule LU.b on the drawn cells (issue 23)

**F37. The drawn bias's core row missed LU.b: N+ Activ 20.7 um from a substrate tie.** A run of
the kit's rules on commit 7e4929a read core:drc:bias/LU.b, 1 of 'Max. space from each part of
N+Activ outside NWell to a substrate tie is 20.0 um' at (37.56, 29.342); `signoff run
signoff/core.toml` had passed DRC, as its deck (the kit's sg13g2_maximal.drc with its latch-up
rules) holds LU.a, LU.c and LU.d but has no LU.b (read in the deck), and the LU.b of the kit's
table deck flags only an N+ shape with no part at all within 20 um of a tie (issue 26). Cause:
the core row (a dummy, M2's eight fingers four each side of M1, MN3, Msn and a dummy: 13
devices, L = 3 um, 59 um long) had a ptap1 at its two ends only, 57 um apart; the resistor row's
tie at x = 19.3..20.3 um, 11.7 um below, covered its left half, and part of M2's seventh finger
(the third right of M1) stood 20.7 um from the nearest tie: 20.68 um on a 50 nm grid (issue 26),
20.70 um by tests/latchup.py (the ties grown by an inscribed 128-gon, to 10 nm). This is F22's
case (LU.a on the PMOS cascode row) on the NMOS side: the row's "tap" entry, F22's fix, was used
in no NMOS row.

Two fixes, the second kept (layout/core.py, bias; the cell's outline 80.62 x 62.38 um both
times):
- A ptap1 on each side of M1 (an earlier submission, which did not land): worst 15.68 um, but it
  parts M2's two inner fingers from M1, which they flanked.
- One ptap1 between M2's last finger and MN3, M2's fingers about M1 as they were: worst 14.94 um
  (tests/latchup.py on `make gds`, 2026-12-27), 9.52 um in the regulator, 0.93..1.73 in the
  rings and the shifter. `signoff run -j 1 signoff/core.toml` on that tree: DRC 6 of 6 and LVS
  6 of 6 (the core_bias figures: README, "Known issues").

The project's own check stands in for the rule: tests/latchup.py measures the largest distance
from any part of N+ Activ outside NWell to a P+ substrate tie, and fails a folder with no GDS, a
file with no single top cell or no Activ, and N+ Activ with no tie. tests/test_latchup.py runs
it on build/gds (each drawn cell of signoff/core.toml), on the planted case
tests/faults/bias_core_ties_dropped.patch (the tie removed: 7e4929a's bias, read at 20.70 um),
and on shapes whose answers are known by hand (tests/cases/lu_b_shapes.py: a part beside a tie,
3.0 um; a tie diagonally off a part, 7.81 um, where a box grown square would read 6.0; two parts
written in both orders, 20.5 um and one part beyond; parts in an NWell, left out; an empty
layout, one with no tie, and a folder with no GDS, which fail).

## step 5: CI time (the landing of issue 23's commits)

The commits that F38 and F39 name after 7e4929a (ff28914 to 472b790: issue 23's layout fix, its
check, and the CI changes below) were a submission that did not land, as each landing CI ran
past its 7200 s; they are not in this history. What they changed is in issue 26's commits (F40),
with the layout fix made again, and their runs were runs of those trees.

**F38. The landing CI of commit a7e09f4 ran past its 7200 s on two cores.** The landing before
it (stop 21: ed25e93 and documents) had taken 7046 s; issue 23 added about 20 s of pytest. Two
causes. The sum of the runs is over the budget (README, "CI time": 28.1 step-1 points against 18)
and a machine's speed varies from day to day (on 2026-12-27 this machine ran ldo_loop at tt in
330 s against 131..140 s in F36, and whole points in 1746..1880 s against 851..937 s in this
issue's CI run below).
And the shape of `make signoff` wasted the two cores: signoff/core.toml ran first and one run
at a time (F29; DRC 58 s, LVS 20, PEX 20, spec 418, faults 20 on the landing machine), so one
core idled for about nine minutes; and SIGNOFF_JOBS 3 put three runs on two cores, which
stretches each run by half, so that the whole bench's two points with the recalibration (about
42 core-minutes each in issue 20's CI run) came near their 70-minute time-out.

Where the time goes, measured on the tt final deck of ff28914 (the same design and benches as
a7e09f4) over its first 2.5 us (ngspice `rusage all`; variants run in groups of two to six on
the 8 cores, so their seconds compare only within a group, their counts always): 931 equations, 13477
time points (12947 accepted), 4.9 Newton iterations a point, 91 % of the analysis in device
load, and 77 % of the CPU in PSP103's evaluation and its libm calls (`perf record -e
cpu-clock`). In a whole tt final run (`signoff sim ... whole --corner tt`, beside other runs)
the calibration, 14.4 us at the 200 ps cap, took 815 s, and the 3.1 us tail under chgtol 3e-17
462 s: 36 % of the final run, 2.6 times a coarse microsecond. Levers measured and not taken, on
the 2.5 us segment: abstol 1e-9 or 1e-10, reltol 2e-3, or vntol 1e-4 with abstol 1e-9 left the
Newton iterations within 5 % of the base's 63546 (the same 12947 accepted points); method=gear
took 38 % more time points (18570) and 41 % more iterations; KLU 4 % more time than the run
beside it; the eight MOS whose four terminals are one net (the extracted rro's and hrro's
dummies), dropped, about 1 % less, within the noise. The 101 constant pins as two bridged nodes
fanned out into d_cosim, and n_count and code written by eprvcd in place of 26 dac_bridge
outputs (they held no node of the circuit), read 7 % and 16 % less time on the segment, each
beside its base, but the whole tt final run beside a7e09f4's
took 1276.7 s against 1281.8 s (815 against 837 s to cal_done) with every figure the same
(err_pct 0.327364, n_count 17744, code 325; err_pct at the other five tt points as in the
README's table): 0.4 %, not worth the change, so it was not kept. A segment of the
run is not the run: its first 2.5 us hold the reset, and one pair of runs started together
still differs by a few per cent.

Fix (commits d905a68 and 73922b0): SIGNOFF_JOBS defaults to one run a core on a machine of
fewer than three cores (two on CI's), so that no run shares a core; `make signoff` runs signoff/sactick.toml in
the background beside core.toml's one-at-a-time run, its log printed when it ends (only
core.toml's faults draw with KLayout, so F29's race cannot occur between the two); .ci/run
builds the co-simulation library only, and `make test` draws and extracts once (it did both
twice). The whole bench's time-out goes from 70 to 110 minutes and the flow's from 20 to 30: a
run that shares no core takes its own core's time, and on the slowest days seen here (2.0 to
2.6 times slower a core) the points with the recalibration (2446 and 2495 s in issue 20's run)
and the flow (9.8 minutes) pass the old time-outs, as they did in issue 23's run of 2026-12-26
(README, "CI time"), while the CI's own 7200 s still bounds the whole. On a machine as fast as
stop 21's landing that is about 7046 + 20 - 270 - 30 s, some 6800 s: under the 7200 s, not safely; the sum of the runs is unchanged and stays over the 18
points. scripts/ci_table.py summed the faults check's wall seconds only (10.8 core-minutes in
issue 20's table); it now sums each fault's runs, as the benches' (README, "CI time").
`.ci/run` on a clean clone of 73922b0 (SIGNOFF_JOBS=6 on 8 cores, 2026-12-27, a day about 2.0
times slower a core than issue 20's): exit 0 in 8494 s; pytest 62 of 62, core.toml SIGNOFF
PASS, sactick.toml SIGNOFF OPEN (32 of 33, the pending i_vdd_run; faults 6 of 6), every figure
compared as in issue 20's run; the recalibration points took 5064 and 5117 s and the flow 1251
s, past the old time-outs. Counted by their runs the faults took 54.1 core-minutes (25.6 of wall
time), and the sum scaled to issue 20's day is about 30 step-1 points.

**F39. The landing CI of commit 0b0430b ran past its 7200 s as well.** Its log printed
`signoff run -j 3 signoff/sactick.toml` beside core.toml's one-at-a-time run: `nproc` on the
landing machine counted three CPUs or more, where this machine kind's size is two cores (its
notes say that `nproc` may give more than 2), so four runs shared the machine. On two cores the
wall time is about the sum of the runs over two whatever the number of runs at once (a list
schedule of the CI run of 73922b0's runs in their start order, two cores shared alike by the runs
that stand at once: 17,743 s with two runs at once and 17,554 with three, on that day's
seconds), so the cause is F38's: the sum of the runs, on a machine slower than stop 21's.

Fix (no deck, corner, sample, product wait or figure of any row changed):
- scripts/cores.py gives SIGNOFF_JOBS its cores: the CPUs this process may run on, capped by its
  control group's CPU quota (cgroup v2 cpu.max, or v1 cpu.cfs_quota_us over cpu.cfs_period_us),
  since `nproc` counts the former only. Checked on this machine in a v1 group with a quota of two
  cores, where `nproc` printed 8: cores.py 2, `make -n signoff` -j 2 beside core.toml's -j 1;
  tests/test_cores.py holds it on v1 and v2 trees written by the test. With a quota of two cores a
  run then shares its core with at most one other (core.toml's), and the whole bench's points
  with the recalibration stay well inside their 110 minutes.
- The planted fault of the constant load (rail_load_in_phase) reran ldo_loop at the five corners
  of recal_rail_step: 45.4 of the faults' 54.1 core-minutes in the CI run of 73922b0 (toolnotes:
  a fault reruns its row at every corner of that row). It now names rail_load_match, a row of its
  own (signoff/sactick.toml) at tt: the constant load's current in run mode less RRO's and CRO's
  with their shifters' input stages in calibration mode, within ±1 uA. The limit comes from the
  regulator's load regulation at tt, measured with the fault: ldo_loop at tt on a copy with the
  patch applied (`signoff sim signoff/sactick.toml ldo_loop --corner tt`, 2026-12-27) read
  i_cal_ua 20.07 and i_run_ua 7.17, and rail_mode_mv 3.34 for that 12.9 uA step, about 0.26 mV a
  uA, so 1 uA takes 0.26 mV of recal_rail_step's 0.4. The same copy read load_diff_ua -6.59
  (rail_load_match missed) and recal_rail_step 3.34 mV (missed); the clean tree read -0.172 uA
  (met) and 0.094 mV. recal_rail_step stays at its five corners. The fault's reruns go from five
  ldo_loop runs to one: in the CI run below that fault took 5.0 core-minutes against 45.4 in
  73922b0's.

Measured and not taken:
- A coarser time-step cap for the whole bench (SACTICK_TSTEP, `signoff sim signoff/sactick.toml
  whole --corner tt --at temp=27 --samples 0`, the three caps side by side, 2026-12-27): 200 ps
  took 1464 s (final run 1024 s), 250 ps 1407 s (1000 s) with err_pct 0.327 % as at 200 ps, and
  300 ps 1307 s (921 s) with err_pct 0.637 %, n_count 17696 against 17744 and code 324 against
  325: the count moved. Larger steps take more Newton iterations each, so 25 % fewer steps gave
  4 % less time, and 50 % fewer 11 % with the figure changed: the cap stays at 200 ps.
- hrro_supply at reltol 1e-3 failed (F12). Side by side at tt (2026-12-27): its reltol 1e-4
  took 1392 s and read dev_pct 0.208 %, f_hrro_mhz 325.54 and idd_ua 30.41; 3e-4 834 s and
  0.214 %, 324.75 MHz, 30.32 uA; 5e-4 582 s and 0.111 %, 324.21 MHz, 30.46 uA. The figures move
  with reltol (the HRRO by 0.24 % at 3e-4), and a saving of 2 % of the sum does not pay for a
  bench read less closely: not taken.

`.ci/run` on a clean clone of 062a2d6 (empty HOME, a copy of shared/ beside it, SIGNOFF_JOBS=6 on
8 cores, 2026-12-27): exit 0 in 7156 s; pytest 67 of 67; core.toml SIGNOFF PASS, its figures
the same as in 73922b0's run (values.csv diffed); sactick.toml SIGNOFF OPEN, spec 33 of 34 with
the one miss under signoff/pending (i_vdd_run 115.2 uA), faults 6 of 6 in 306 s of wall time
(1537 s in 73922b0's run); every figure of values.csv the same as in 73922b0's run, and one more,
rail_load_match -0.172 uA at tt. Whole points took 1688..2266 s (the two with the recalibration
5113 and 4610 s) on a day about 2.2 times slower a core than issue 20's.

What is left, said plainly: the sum of the runs is 27.1 step-1 points (that run, scaled to issue
20's day by the whole bench) against 30.0 in F38's run and the architecture's 18. On two cores
of a machine as fast as stop 21's landing that is about 6200 s (F38's estimate of 6800 s less a
tenth of the runs: an estimate, not a run), and the landing of 0b0430b, which F38 put at about
6800 s, shows that the landing machine can be slower than that; on a day as slow as this
machine's 2026-12-26 or 2026-12-27 (2.0 to 2.6 times slower a core than issue 20's) no schedule
of these runs lands in 7200 s on two cores. The whole bench is 78 % of the sum (430.4 of 551.9
core-minutes in that run) and its time is product waits simulated at the 200 ps cap (F38); the
cuts that the design review names for it (Y4, a single wait where two cover one event; Y5)
change the product and belong to steps 5b and 6, outside this issue.

**F40. The landing CI of commit 472b790 ran past its 7200 s too, with a core idle.** Its log
printed `signoff run -j 3 signoff/sactick.toml` beside core.toml's one-at-a-time run, with
scripts/cores.py in: the landing machine showed three CPUs or more and no CPU quota under three,
and the Makefile capped SIGNOFF_JOBS at three. Its core.toml read spec 471 s (DRC 219, LVS 63,
PEX 63, faults 17) beside sactick.toml's three runs, against 418 s for the same benches with
core.toml run alone on a7e09f4's landing (F38): one run a core did not slow down when three more
stood beside it, which a machine of two cores cannot give, so that machine most likely had four
CPUs or more. Once core.toml ended (some ten minutes in), at least one of them then idled for the
rest of the run while the whole bench's runs, most of the CI's time, waited three at a time. The
cap of three came from the load under which the step-1 unit was timed (three runs at once on
this 8-core machine), which is no reason for CI to leave a core idle.

Fix (Makefile, .ci/run; no deck, corner, sample, product wait or figure changed): SIGNOFF_JOBS
is scripts/cores.py's count with no cap, one run a core, and .ci/run prints `nproc` and that
count, so that a landing log tells how many runs stood at once. On four CPUs sactick.toml's
runs go four at a time instead of three after core.toml ends; on two or three nothing changes.
The sum of the runs is unchanged (F39) and stays over the 18 points.

`.ci/run` on a clean clone of 1a59c62 (issue 26's commits; empty HOME, a copy of shared/ beside
it, SIGNOFF_JOBS=6 on 8 cores, 2026-12-27, a day about 1.9 times slower a core than issue 20's):
exit 0 in 6873 s; pytest 75 of 75; core.toml SIGNOFF PASS; sactick.toml SIGNOFF OPEN, spec 33 of
34 with the one miss under signoff/pending (i_vdd_run 115.2 uA), faults 6 of 6 in 228 s of wall
time; every figure of values.csv as in the README's tables. The sum of its runs scaled to issue
20's day is 27.8 step-1 points (README, "CI time"): about 132 minutes on two cores at perfect
packing on a day as fast as issue 20's, so a machine of two cores still cannot land it in 120;
on four, about 66. Not run: a landing of this fix on a machine of two, three or four cores.
Found and not taken: the model's point run (123 s of a 1717 s tt point) runs at all ten whole
points, while model_agrees is judged at the five corners only (values.csv); leaving it out at
the other five would save about 2.5 % of the whole bench, but a bench that drops a figure by its
run's temperature or sample is a change to the bench, outside this issue.

