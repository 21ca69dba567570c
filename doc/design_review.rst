Sactick design review table
==========================

Each fault found in the plan (R1..R11, from the plan's review), each case of the second review (S1,
S2), each finding of the review of step 1 (V1..V6) and of the plan for steps 2 and 3 (P1..P5), of
the review of steps 2 and 3 (W1..W5) and of the plan for steps 4 and 5 (Q1, Q2, Q4, Q5; Q3 belongs
to step 5) and the drawn bias's latch-up finding (L1), with its severity, the fix or the reason for
none, and the test or run that answers it. A result names the run that made it and whether it came
from the schematic, the model or an extracted layout. "Step 2" is this build's corners, waits, CI
time and drawn core; "step 3" is the model, the logic's bench and flow, and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 27 40

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run, and result
   * - R1
     - CRO enable of the wrong polarity on every NOR4 stage: the ring runs in reset, stops when
       enabled, and a ring gated at every stage can start in a 3- or 5-edge mode.
     - high
     - en active high at every ring port, through an inverter pair on vrail; one gated stage in
       each ring (the NAND2 of RRO and HRRO, one NOR4 spare input of the CRO), the other spare
       inputs tied to VSS.
     - benches/ring_start.sp prints the edges in flight of each ring and its first-period
       frequency against the settled one. Schematic, `signoff sim signoff/sactick.toml ring_start` at tt and ss_cold: one edge in flight in each ring at both corners; the first period within 0.005 % of the settled one for RRO and CRO, +1.8 % (tt) and +1.9 % (ss_cold) for the HRRO, whose enable is tied on in use. ff_hot not yet run on the h = 3 rings (the h = 5 rings passed it).
       Step 2: ring_start is retired; ldo_loop starts each ring from its enable on the real bias
       and regulator and prints hrro_edges, rro_edges, cro_edges, held to 1 by the project's own
       rows (V6). Extracted rings, `signoff sim signoff/sactick.toml ldo_loop` at the five corners
       (2026-12-24): 1, 1, 1 at every corner. signoff/core.toml's hrro_mode, rro_mode and cro_mode
       rows hold each drawn ring alone to 1 at tt, ss_cold, ff_cold and ff_hot.
   * - R2
     - The rail is not settled when the count window opens and when the first output period
       starts: the first period 1 to 5 % fast.
     - high
     - Waits W_ON and W_OFF, counted in HRRO cycles, from the measured settling of the
       calibration-to-run load step (rtl/sactick_logic.sv parameters).
     - ldo_loop prints settle_us and step_mv; whole prints rail_err_mv at the first output edge.
       Schematic, ldo_loop at the five corners: settle_us 1.30 (ff_cold) to 1.80 (ss_hot), step_mv 12.2 to 21.2. Open: W_ON = W_OFF = 384 HRRO cycles (1.1 us at 350 MHz) is 10..30 % short of that settling, a cut for CI time (R8); whole's rail_err_mv at the first output edge, CI run of 2026-12-23: 0.44 to 1.44 mV over the seven points run (target 0.25 mV), while the output error stays at 0.07 to 0.37 %.
       Step 2 (V2, P3): the regulator settles in 0.23..0.40 us (doc/failures.md A12); W_UP = 768,
       W_ON = W_OFF = 224 from ldo_loop's settle_*_cyc (rtl/sactick_pkg.sv); whole prints
       rail_win_mv and rail_err_mv, held to 0.25 mV by the project's rows rail_window and
       rail_first_edge. Extracted core, `signoff sim ... whole` at the five corners (2026-12-24):
       rail_win_mv 0.0005..0.0021, rail_err_mv 0.0009..0.0058.
   * - R3
     - A plain Miller cap cannot give 45 degrees at the bleeder-only load (right-half-plane
       zero near the unity-gain frequency).
     - high
     - rppd nulling resistor Rz >= 1/gm_pass at the lightest load, in series with the Miller cap.
     - ldo_loop's pm_deg is the worst over the ring modes, bleeder-only load included.
       Schematic, ldo_loop, CI run of 2026-12-23: worst-mode pm_deg (the bleeder-only load at every corner) 74.5 at tt, 85.9 ss_cold, 69.4 ss_hot, 75.2 ff_cold, 62.9 ff_hot (limit 45).
       Step 2, new regulator (CL 2.4 pF, Cc 1.1 pF, Rz 35 k), ldo_loop at the five corners
       with the extracted rings (2026-12-24): bleeder-only pm 72.9 tt, 83.5 ss_cold, 68.9 ss_hot,
       73.0 ff_cold, 61.2 ff_hot, the worst of the four modes at each corner.
   * - R4
     - The HRRO held off by a flop that it clocks itself; a reset that never makes an edge in
       Verilator.
     - high
     - HRRO enable tied to the rail in spice/sactick_analog.sp; reset synchroniser in the HRRO
       domain; benches drive rst_n low from t = 0, then high, low, high after the supplies.
     - whole starts with rst_n low and makes the high-low-high sequence after the ramp.
       CI run of 2026-12-23 (schematic): the whole bench starts every point with rst_n low and makes the high-low-high sequence; works = 1 at tt, 0 C, 85 C and all five corners. Step 3, the logic bench (benches/logic.py): the Verilator bench starts each case from an
       all-zero or a seeded random state with rst_n high, low, then high (from a random state each
       ring first makes three edges with rst_n high, so that the asynchronous reset is an event in
       every domain: doc/failures.md L1), and asserts rst_n again in W_UP, W_ON, the window, the
       arithmetic, W_OFF and run mode; the Icarus test starts with every register unknown (no
       initial values), one copy with rst_n high then low then high, one with rst_n unknown for
       5 ns then low then high. CI run: 0 failures over 236 cases, 0 unknown output bits in
       12250 samples.
   * - R5
     - VDD reached the HRRO through the enable buffer (about +-0.24 % of fHRRO), and the supply
       bench could not see it.
     - medium
     - Each ring's enable enters through an inverter pair on vrail.
     - hrro_supply sweeps VDDA and VDD together. CI run of 2026-12-23 (schematic): hrro_supply dev_pct = 0.340 % at tt with VDDA and VDD moved together (limit 0.75 %).
   * - R6
     - S <= 2 did not follow from "R changes by 8 %": the count term could reach 0.7 %.
     - high
     - The CRO is sized for dln R >= 0.5 dln fHRRO over -25..125 C; rail within +-15 mV over
       temperature.
     - The model bench prints s_ratio (|delta ln fHRRO| / |delta ln R| from -25 to 125 C at
       1.2 V) at each process corner, held to 2 by the project's row s_ratio, and s_ratio_local
       (the largest between neighbouring temperatures). Step 3 CI run (extracted rings, model
       bench): s_ratio 1.10 tt, 1.99 ss, 0.19 ff (met, ss at the edge); s_ratio_local 1.47,
       2.31, 0.91; the count's term at k = 6 is at most 0.163 % tt, 0.181 % ss, 0.076 % ff
       (budget 0.2 %). Step 4's constant load pushed ss to 2.03 (missed); Rr 17.1 um and R1
       28.2 um put it back (doc/failures.md F21). Step 5 CI run (commit e12a8e8): s_ratio 0.978 tt, 1.865 ss,
       0.100 ff (met).
   * - R7
     - Trim and final run could see different mismatch draws.
     - high
     - One deck text for the three trim runs and the final run, differing only in temperature,
       supply and pin values; separate ngspice runs with one seed (one session with a temperature
       change between runs was not tried), which draw alike when the netlists hold the same
       devices in the same order.
     - tests/test_same_draw.py runs the trim deck and the final deck with one seed and compares
       drawn delvto of ring devices, and shows that another seed draws otherwise. tests/test_same_draw.py passes: the trim deck (-25 C) and the final deck (85 C, 1.14 V, other pins) print the same delvto for six ring stage devices with seed 11; seed 12 prints others.
   * - R8
     - The CI time budget did not close; a whole run may take 15 to 60 minutes.
     - high
     - Five long NOR4 stages in the CRO; HRRO of h = 3 stages and RRO of 7 (not 5 and 11: 40 %
       fewer edges a second, and a 200 ps step); kit buffers, not flip-flops, as clock loads;
       waits W_UP 256, W_ON and W_OFF 384; a radix-16 evaluation (11 CRO cycles, not 40); the
       trim runs stop after the ratio window and a run-mode W_OFF.
     - The first whole run at tt is timed in the README. A whole point would have taken about 58 min at first; after the cuts in doc/failures.md F1 it took 1753 s at tt in the CI run of 2026-12-23 (29 core-minutes against the planned 10: open). The README gives the CI run's wall time.
       Step 2: see V1 and the README's CI table.
   * - R9
     - Line regulation credited to the OTA loop, which follows Vref 1:1; a rail change also
       moves R.
     - high
     - Cascoded mirrors and reference source.
     - hrro_supply's dev_pct (See R5.). The model bench prints dlnr_dv (the largest
       |d ln R / d VDDA| over -25..125 C) and rail_line_mv (the rail's largest move from 1.20 V
       to either end, both modes), the latter held to the architecture's 0.7 mV at tt by the
       project's row rail_line. Step 3 CI run: dlnr_dv 0.0051 /V tt, 0.0061 ss, 0.0041 ff (R
       moves 0.03 % over the supply range); rail_line_mv 0.596 tt (met), 0.742 ss, 0.503 ff (the
       budget is typical; ss is 6 % over it). The model-moving fault
       tests/faults/bias_mirror_uncascoded.patch (this finding's failing case: the bias's PMOS
       mirrors uncascoded) raises rail_line_mv to 1.41 mV and is caught by rail_line.
   * - R10
     - Model agreement a coin flip at slow corners (the model's N against the run's count).
     - medium
     - The model takes the run's own n_count, and its own N is checked against it within one
       raw count.
     - whole prints agree_pct and n_diff (the run's n_count less the model's 1024 R). Step 3 CI
       run: agree_pct 0.006..0.059 % at the ten points (limit 0.5 %); n_diff -10.1..+12.6
       counts, within one raw count (16) everywhere, so the run's n_count was used at every
       point.
   * - R11
     - The power-up wait shorter than the bias may take; reset released unsynchronised.
     - medium
     - Reset synchroniser in the HRRO domain; W_UP counted in HRRO cycles, which run only once
       the rail (and so the bias) is up; the rst_n rule in the datasheet.
     - `make supply-order` (recorded, not in CI): the whole circuit at ss_cold and ff_cold with
       the specification's 10 us ramp, VDDA 5 us after VDD, rst_n released before VDDA is up,
       judged by err_pct <= 2.0 %. Result: see below (step 2).
       `make supply-order`, extracted core (2026-12-24, recorded, not in CI): ss_cold err_pct
       0.200 %, works 1, rail_win_mv 0.0009; ff_cold err_pct 0.121 %, works 1, rail_win_mv 0.277
       (the window opens while VDDA still rises): both within 2.0 %.
   * - S1
     - A bias that never starts passes t95_us: its leakage is the "final" value, reached at
       once.
     - high
     - bias_startup prints a failing t95_us unless the settled current is within the
       budgeted 0.6..1.6 uA.
     - bias_startup prints t95_us = 999 unless the settled current is within 0.6..1.6 uA and steady, for the ramped bias and for a copy started in its zero-current state. The planted fault tests/faults/bias_startup_sense.patch (turn-off device on pbias) leaves that copy at -0.07 uA at ss_cold and t95_us = 999, where the clean design gives 0.96 us (schematic, signoff sim at ss_cold).
   * - S2
     - The model-agreement row cannot see an error in the model's own ratio, since it takes
       the run's n_count.
     - high
     - The model (step 2) predicts N from its own ring table, and uses the run's n_count only
       where the two differ by at most one raw count (16 at k = 6); otherwise its own N.
     - benches/whole.py (model_point_run, model_agreement): the model's ring table at the run's
       point is one more block run (a trim run's deck at the final run's temperature and
       supply, the same devices and draw); the model predicts N = 1024 R from it and prints
       model_n_own = 1 where it had to use its own N. The shares of the error's terms at that
       point (residue, count, coefficient rounding, divider step, rail) are printed; at tt
       27 C they sum to +0.440 % against the run's +0.441 %.
   * - V1
     - CI cannot land on a 2-core machine: a whole point took 14.7 to 29 core-minutes and ten of
       them ran before the drawn core, the model and the flow arrive.
     - high
     - The trim runs are decks of the analog top alone (same kit devices in the same order as the
       final deck, tests/test_same_draw.py), enabled by kit buffers from sources, started from the
       operating point with the supplies up: no logic, reset sequence or power-up wait; a regulator
       that settles four times faster shortens the product's W_ON and W_OFF; hrro_supply on the
       shared cap with 1 us plateaus; ring_start retired; every bench costed in step-1 points.
     - Unit: one step-1 point = 567.7 s wall (commit 7242866, whole at tt 27 C, signoff sim, this
       8-core machine with three such runs at once). Side by side, started together on one
       machine: the step-1 deck 640.3 s, this step's deck (extracted core, W_UP 768, W_ON and
       W_OFF 224) 552.0 s: 0.86 step-1 points (target 0.9); with eight runs at once, 0.89 (tt)
       and 0.86 (ff_hot). CI run of 2026-12-24 (commit b1e9060, 8 cores): 1253 s wall, 116.6
       core-minutes in all, at least 58 minutes on 2 cores; 12.33 step-1 points against the
       lightly loaded unit (over the 11.5 asked), 9.2 against the unit measured with eight runs
       at once (759.8 s). The README's CI table gives every bench's runs and core-minutes.
   * - V2
     - The trim emulation measured fHRRO on a rail still settling, cancelling the rail error
       that a chip shows in its first output periods; W_ON and W_OFF short of the settling.
     - medium
     - The trim measures fHRRO in run mode and R in calibration mode, each after the product's
       W_ON of its own load step on a settled rail (drift over each window printed); waits from
       the measured settling of each step (R2); whole prints rail_win_mv, rail_err_mv and each
       output period's signed error; the project's rows hold both rail figures to 0.25 mV.
     - Extracted core, `signoff sim ... whole` at the five corners (2026-12-24): the trims' rail
       drift over their windows -0.007..+0.011 mV; rail_win_mv at most 0.0021, rail_err_mv at most
       0.0058; the three periods' errors within 0.02 % of each other (tt: +0.435, +0.455,
       +0.435 %). `make trim-check` (recorded, tt 27 C): the trim from the operating point
       against a trim after a power-up with the product's waits: N within 4 counts and fHRRO
       within 0.062 % at the three temperatures, the same code (320) and err_pct (0.455 %).
   * - V3
     - The time step's effect on the figures was not shown; the model will compare absolute
       frequencies.
     - medium
     - One cap, benches/timestep.inc (200 ps), read by whole, ldo_loop and hrro_supply; `make
       converge` runs the tt point at the cap and at 50 ps.
     - `make converge` (recorded, not in CI), tt 27 C, extracted core (2026-12-24): the 200 ps
       cap reads fHRRO 0.79 % low in the trim (50 C) and 0.72 % low in the final run against
       50 ps; err_pct 0.455 % at the cap, 0.238 % at 50 ps (-0.22 points).
       Step 3: the model bench's block runs take the same cap from benches/timestep.inc and
       whole's trim options; at tt its HRRO agrees with the whole bench's final runs within
       0.06 % at 0 and 85 C. Found on the way (doc/failures.md F14): at -25 C the whole bench's
       HRRO period locks to fifteen 200 ps steps (333.33 MHz at tt and ss), a discretisation
       artefact of 0.7 % at that point that the model's decks do not show.
   * - V4
     - ldo_loop loaded the rail with a DC current sink in .ac: the rings' conductance (several
       times I/V) was left out.
     - medium
     - A fourth .ac mode: the rings' incremental conductance dI/dV from the up-step's transient
       (the rail off by step_on_mv against settled) as an AC-only conductance with the
       calibration current; pm_deg is the worst of four modes.
     - ldo_loop at the five corners (extracted rings, 2026-12-24): g_ring_us 69.8..101.8, pm_g_deg
       104..112; the worst mode is the bleeder alone everywhere (61.2 deg at ff_hot). g_ring is an
       estimate: gear with reltol 1e-4 read it 15 % higher at tt (doc/failures.md, ldo_loop).
   * - V5
     - The corner points never test the quadratic between trim points at the skewed processes.
     - medium
     - The model sweeps temperature at each process corner; `make temp-skew` runs whole at ss and
       ff at 0 and 85 C.
     - The model bench sweeps -25, 0, 25, 50, 85, 100, 125 C and 1.14, 1.20, 1.26 V at each
       process (acc_model_k10: 0.514 % tt, 0.532 % ss, 0.345 % ff at k = 10; residue at most
       0.448, 0.492, 0.312 %). `make temp-skew` (recorded): see the datasheet, "Accuracy against
       temperature".
   * - V6
     - R1 was unshown at the fast corner on the real rail: ring_start fed the rings from a source.
     - medium
     - Edges in flight of each ring, started from its enable on the real bias and regulator, in
       ldo_loop's transient at every corner, held by the project's rows hrro_one_edge,
       rro_one_edge, cro_one_edge; ring_start retired.
     - See R1: 1 edge in each ring at the five corners.
   * - P1
     - A whole point could not reach the planned cost with the longer waits and parasitics.
     - high
     - Costed bottom-up first (README, CI time); trim runs from the operating point (no power-up
       wait); a faster regulator (A12, +3.4 uA at tt, phase margin 61.2 deg at ff_hot); waits from
       measured settling.
     - See V1: 0.86 step-1 points with the drawn core extracted and the measured waits.
       Step 3: with the model's point run (one more block run, R10 and S2) and the trim windows
       cut to 0.2 us (fHRRO) and three CRO periods (R), side by side with the step-1 deck under
       one load (tt 27 C, `signoff sim`, 2026-12-24): 572.8 s against 636.9 s, 0.90 step-1
       points (the architecture's line, 0.9). The cut moved the tt trim's N by -4, +2, -2 counts
       and fHRRO by +0.000, +0.006, -0.030 % at -25, 50, 125 C; code (320) and err_pct (0.455 %)
       did not change.
   * - P2
     - The CI budget left items out and was counted on the faster machine.
     - high
     - A cost table per bench from the CI run's own folders (scripts/ci_table.py), every bench,
       configuration and fault included; the model-moving fault aims at the model bench at tt
       (one run of about 2 minutes) rather than hrro_supply (6 minutes), and the constant load's
       fault at ldo_loop's rail_load_match at tt (one run) rather than recal_rail_step's five
       corners (doc/failures.md F39).
     - README, "CI time". The landings of issue 23's work ran past their time (doc/failures.md
       F38 to F40): the table had counted the faults check by its wall seconds, which left out
       most of its core time; scripts/ci_table.py sums each fault's runs. Since then sactick.toml
       runs beside core.toml, one run a core (scripts/cores.py, counting a CPU quota), and the
       constant load's fault reruns one ldo_loop run instead of five (5.0 core-minutes against
       45.4). Still open: the sum is over the 18 points (28.1 in issue 20's CI run, about 27 in
       issue 23's last, F39).
   * - P5
     - The model-moving fault was to be planted in a block that step 2 draws, where a patch
       only breaks LVS.
     - medium
     - The fault patches the bias, which is not drawn: its PMOS mirrors left uncascoded (R9's
       failing case). The regulator's reference source left uncascoded was tried first and
       moved rail_line_mv only from 0.598 to 0.697 mV at tt (the bias's cascodes hold the
       reference current; scratch run of the model bench), under the row's 0.7 mV: not a
       fault that the design would show, so the bias's mirrors were taken instead.
     - [[fault]] bias_mirror_uncascoded in signoff/sactick.toml, fails spec:rail_line; the
       model bench on the patched copy: rail_line_mv 1.41 mV, dlnfh_dv 0.087 /V (clean: 0.596 mV,
       0.025 /V), err_k10_pct 0.77 % (clean 0.51 %). Caught in the step 3 CI run (faults 3 of 3).
   * - P3
     - The count window opened on a rail that no figure measured; W_UP covered 0.6..13.2 % of
       HRRO error; the supply-order run was to be judged by works.
     - high
     - W_UP, W_ON, W_OFF from each step's settling, measured in ldo_loop from a settled state to
       a final value at least six time constants later (ntau printed); rail_win_mv held to
       0.25 mV; supply-order judged by err_pct <= 2.0 %.
     - ldo_loop (2026-12-24): settle_up_cyc 130..513, settle_on_cyc 83..131, settle_off_cyc
       84..129 HRRO edges, ntau 8.2..37; whole's hrro_mode_pct at tt -0.02 % (step 1: 5.6 %).
       Supply order: see R11 (err_pct 0.200 % ss_cold, 0.121 % ff_cold).
   * - P4
     - The level shifter sat near its limit before extraction, at corners not checked.
     - medium
     - signoff/core.toml holds the drawn, extracted shifter at tt, ss_cold, ff_cold and ff_hot and
       over three fixed-seed samples at ss_cold: its shortest output pulse at the kit flip-flop's
       clock pin against that flip-flop's Liberty minimum clock pulse width at 1.5 times the HRRO.
     - Extracted, `signoff run signoff/core.toml` (2026-12-24): margin 608 ps tt, 433 ss_cold,
       548 ff_cold, 591 ff_hot; 377, 520, 545 ps over the samples at ss_cold; duty at most
       64.6 %. The output stage did not need to change. Open since step 5 (doc/failures.md F30):
       over 24 seeds of the extracted shifter at ss_cold (scratch runs on branch s5_pd_analog)
       5 draws failed, so the three fixed seeds of the row pass while about one draw in five
       does not; the fix is the shifter's sizing, not done.
   * - W1
     - The whole bench's HRRO read 0.7..0.95 % low at the 200 ps cap and its period locked to
       fifteen steps at -25 C (333.336 MHz at every tt run), up to 0.7 % of the tt 0 C figure.
     - high
     - Cause found by scratch decks (doc/failures.md F17): the truncation-error control never
       acted on the rings, whose few-fC nodes sat far below the charge tolerance chgtol
       (1e-14 C), so every step sat at the cap: a fixed-step map, trapezoidal's h^2 phase error
       and a lock near a whole number of steps. Fix: `option chgtol=1e-17` only in the windows
       where an HRRO frequency is read (each trim's run-mode window, the final run's output
       periods, the model bench's HRRO deck), the cap and chgtol 1e-14 elsewhere
       (benches/timestep.inc, whole_decks.window_on). About 3.4 times a coarse microsecond
       inside a window; a cap halved everywhere would have doubled the whole bench.
     - `make converge` (tt, extracted core, 2026-12-24, commit d376045's benches): fHRRO
       against a 50 ps cap -0.079, -0.029, -0.083 % in the trims at -25, 50, 125 C and
       -0.077, -0.024, -0.092 % in the final runs at -25, 27, 125 C (item: within 0.2 %); the
       single periods' spread 3.3..14.6 ps, none locked (periods 14.80..15.85 steps).
   * - W2
     - The logic drew 394 uA in run mode (clock network 275 uW with balancing buffers,
       divider 176 uW), fifteen times the analog part.
     - high
     - A divider with two flip-flops on the free HRRO clock (the first prescaler stage and the
       one that places clk_out's edges), the later stages on a chain of kit clock gates at
       fHRRO/2../16, the scheduler at /16; no clock tree on clk_hrro and no insertion-delay
       buffers; the sequencer behind clock gates; own rows i_vdd_run (60 uA) and i_vdd_cal
       (500 uA) on the flow bench's power step.
     - Flow bench (python3 flow/flow.py, build/flow3 of commit 39077e3, 2026-12-24): run mode
       114.1 uA, recalibrating 358.1 uA (typical Liberty corrected as FL4, gate-level activity);
       setup 0.056 ns, hold 0.039 ns, 0 violations. i_vdd_cal met; i_vdd_run missed after the
       recorded attempts (first cut 133 uA, ripple prescaler 83 uA failing timing FL9, OR-gate
       prescaler unknown in the gate-level run FL10, the latch-gated chain 108..114 uA): in
       signoff/pending with its best figure (doc/failures.md G2, G3).
   * - W3
     - The code holds only at the temperature of power-up: about -0.05 %/C uncompensated.
     - high
     - Tracking recalibration (recal_sel, recal_req, recal_busy; rtl/recal_ctrl.sv, the
       sequencer's recalibration states, the hand-over at a rising edge of clk_out), with the
       rail held by the constant load (Q1).
     - The logic bench (make logic, 2026-12-24): 261 cases (the 236 of step 3 unchanged), 2.3·10^8
       checks, 0 failures: requests in reset, in each power-up phase, during a recalibration
       and in run mode; the three intervals at their product counts; clamp and watchdog faults
       in a recalibration; hand-overs 128 <-> 1023; every output period M_old or M_new HRRO
       cycles. The fault handover_any_edge (the hand-over on any edge of clk_out) fails 2214
       checks. The whole circuit at ss_hot and ss_cold (below, Q1).
   * - W4
     - benches/whole.py held deck writers, the runner and the analyses in 911 lines.
     - medium
     - benches/whole_decks.py writes every deck kind (trim, model point, final, recalibration;
       .options and .tran from one place each, the d_cosim node lists as constants),
       benches/ngrun.py starts and checks ngspice, benches/whole.py runs and analyses, and the
       recalibration run joins the final run at the corners --recal-at names (recal.py keeps the
       recalibration's analysis).
     - Every deck kind written for fixed arguments before and after the split: identical byte
       for byte (commit 1166816); tests/test_decks.py, tests/test_same_draw.py.
   * - W5
     - The model bench and the jitter estimate checked ngspice differently from whole.
     - medium
     - One check (benches/ngrun.py) for whole, the model bench, the jitter estimate and the
       tests: the exit status, a failure line on either stream, each figure or file that the
       caller names; stdout parsed apart from stderr (the step-3 trap of merged streams).
     - The model bench at tt before and after: the same figures (signoff sim, 2026-12-24).
   * - Q1
     - A 0.5 % allowance during a recalibration breaks the error budget, and a dummy load
       breaks idd_analog.
     - high
     - spice/rail_load.sp, a 5-stage ring of the RRO's devices (14 transistors) that runs while
       RRO and CRO are stopped; the bleeder from 3.7 to 1.0 uA pays for it; the phase margin at
       every load once the rail is up; rows recal_rail_step (0.4 mV, every corner, ldo_loop),
       recal_dev (0.15 %) and recal_ok (ss_cold and ss_hot in step 4, ss_cold and ff_hot since
       step 5); the fault rail_load_in_phase; since issue 23's CI time (doc/failures.md F39)
       the row rail_load_match (the constant load's run-mode current within 1 uA of RRO's and
       CRO's in calibration mode, tt), which that fault names.
     - ldo_loop at the five corners (signoff sim, branch s4_analog, 2026-12-24): the settled rails
       of the two modes 0.004..0.081 mV apart (1.1..2.9 mV before), the enable's dip 0.7..3.5 mV
       (13.7..16 mV before), phase margin 59.8..82.8 deg; idd_ua 29.99 uA at tt (whole, signoff
       sim of commit e77c50f), the constant load 6.42 uA, the bleeder 3.71 -> 1.05 uA. The
       recalibration appended to the whole bench's final run (signoff sim, branch s4_recal,
       2026-12-24): recal_dev_pct 0.096 % ss_hot, 0.062 % ss_cold; recal_ok 1 at both (codes
       295 -> 297 and 334 -> 336 handed over at a rising edge, recal_busy fell on that edge's
       event). The fault rail_load_in_phase: rail_mode_mv 3.34 mV at tt (caught); on
       2026-12-27 (F39) the same 3.34 mV and load_diff_ua -6.59 uA against rail_load_match's
       ±1 uA, where the clean tree reads -0.172 uA. Step 5 CI run
       (commit e12a8e8), the rows at ss_cold and ff_hot under chgtol 1e-16 with c0 stepped by
       eight codes (doc/failures.md F27, F28): recal_dev_pct 0.032 % ss_cold, 0.077 % ff_hot;
       recal_ok 1 at both (336 -> 340, 354 -> 366).
   * - Q2
     - 50 uA of logic cannot hold with synchronisers on the free HRRO clock.
     - medium
     - recal_req's edge caught by a flip-flop that the pin clocks, its and recal_sel's
       synchronisers and the interval counter on clk_out (rtl/recal_ctrl.sv); the sequencer
       and its reset synchroniser on a clock gate closed in run mode (the reset synchroniser
       stays on the HRRO's gated clock to keep power-up cycle-exact: a departure, said in
       G2). The run-mode budget of 60 uA is not met: 114.1 uA, doc/failures.md G2, G3.
     - 114.1 uA, doc/failures.md G2, G3; 115.3 uA in the step 5 CI run (commit e12a8e8) with
       the power-down logic
   * - Q4
     - The new runs and the convergence target do not fit 18 step-1 points, and a coarse step
       cannot resolve the recalibration's figure.
     - high
     - The cause of the lock found before any cap was cut (W1); the fine control only in the
       windows; the recalibration appended to the whole bench's final run at two corners (not a
       run of its own, which would repeat the power-up calibration), under a lock-free setting
       (chgtol 1e-15) with its reference periods under the same setting and a lock check.
     - Costs in the README's CI table (the CI run of this step). The sum is over the 18 step-1
       points asked: the fine windows add about 38 % to each whole point, the recalibration
       about 1.5 points at each of its two corners, the new fault five ldo_loop runs; the
       README says so and what would cut it.
   * - Q5
     - A runt edge could leave the sequencer at an unused state code that `default: ;` held.
     - medium
     - Every unused state code of the sequencer goes to its start state (step 4, as the
       sequencer changed); the pd release and the shifter's rows on a rising rail are step 5.
     - rtl/sequencer.sv; the logic bench and the reset test from an unknown state (make logic: 0 failures, the reset test 0 unknowns in 26,628 samples).
   * - Q5 (step 5, pd)
     - Released from power-down like rst_n, the HRRO domain's reset would go on the first two
       runt edges that the shifter passes while the rail rises.
     - medium
     - pd asserts the resets of all three domains asynchronously and shuts the sequencer's clock
       gate; on release the HRRO domain's reset waits for a ripple count of 1024 HRRO edges that
       pd clears and that cannot lock (rtl/rail_wait.sv: every state leads to the terminal count;
       a runt edge reaches only the first stage), then sync2. Open: the count's size against the
       rail's measured rise (t_rail_us on the analog side's bench, not in this product) and the
       shifter's pulse-width row over the rail's rise at ss_cold, both with the analog side.
     - The logic bench (285 cases with pd in every phase, both orders with rst_n, requests while
       powered down; 0 failures, [CI]); the reset test with pd (0 unknowns, [CI]); the planted
       fault pd_rail_count_skipped (the synchroniser fed 1 instead of the count) caught by the
       logic bench (signoff's faults check, [CI]).
   * - Q3
     - Power-down at 100 nA is below the logic's own leakage.
     - high
     - The budget as the review gives it: VDDA ≤ 50 nA, VDDA + VDD ≤ 1 uA, of which the logic may
       take 950 nA (own row i_vdd_pd). The logic's side is built: with pd high every clock stops.
       The analog side (VDDA in power-down) is not in this product (branch s5_pd_analog), so the
       VDDA figure and the sum are not shown here.
     - The flow bench's power step in power-down (typical Liberty, pd high, every ring stopped):
       i_vdd_pd_na 574.4 nA against 950 (step 5 CI run, commit e12a8e8); no header switch is needed for the logic's
       share.
   * - L1
     - Drawn bias: N+ Activ 20.7 um from a substrate tie (LU.b, 20 um).
     - low
     - A ptap1 between M2's last finger and MN3 (doc/failures.md F37).
     - tests/test_latchup.py, drawn GDS: worst 14.94 um; planted case 20.70 um.

Also noted in step 2, not ranked: on the extracted core the quadratic's residue between trim
points looked larger than the 0.35 % that the architecture's error budget gives it (0.7 % at 0 C,
tt, from the whole bench's own counts). Step 3 answer: most of it is the whole bench's -25 C trim
point, whose HRRO period locks to fifteen 200 ps steps and reads 0.7 % low (doc/failures.md F14).
On the model bench's table, which does not lock there, the residue is at most 0.448 % at tt,
0.492 % at ss and 0.312 % at ff over -25..125 C and the three supplies (largest near 0 C at
1.26 V and near 100 C at 1.14 V): still over the 0.35 % budget, and the accuracy rows hold
(acc_model_k10 at most 0.532 % against 1.5 %). The shapes behind it: fHRRO falls 5.1 % from -25
to 50 C but 1.3 % from 50 to 125 C at tt while R rises almost evenly.

Also noted in step 3, not ranked: the logic's VDD current. The architecture reports it from the
flow and does not budget it; the first routed logic drew 1.20 mA in run mode at tt (gate-level
activity, flow bench's power step, commit cedc7cb), about 46 times the analog part's 26 uA, because
about a hundred registers in the HRRO domain clocked at 320 MHz while the sequencer sat in its run
state. Fix: two integrated clock gates (sg13g2_lgcp_1; rtl/clock_gate.sv) ahead of the sequencer's
registers (closed in the run state after the start pulse) and the divider's half-period registers
(open only in S_OFF). CI run of commit ba54669: 394 uA in run mode at tt (493 uA at the fast Liberty), 1459 uA calibrating;
the logic bench, the reset test and the flow's rows unchanged. Open: the divider's counter, which
must run at fHRRO, and the clock network around the gates (latency-balancing buffers and a small
tree for the free-clock registers, about 150 uA) remain; a divider clocked at a fraction of
fHRRO would change the divider's step and is not done.

Departures from the architecture
--------------------------------

Each change to a block, a port or a budget of architecture.md, with its reason.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - what
     - change and reason
     - evidence
   * - HRRO and RRO stage count
     - h = 3 (HRRO: NAND2 and 2 inverters; RRO: 7 stages), not 5 and 11, with 0.53 um
       stages for about 300 MHz. Reason: CI time (R8); the 3-stage ring makes 40 % fewer
       edges a second and keeps its frequency accuracy at a 2.5 times longer step.
     - doc/failures.md F1, F2; ring_start at tt and ss_cold
   * - CRO stage count
     - 5 NOR4 stages of 1.6 um channels, not 15..25: fewer devices (R8); R = 15.0 at tt 27 C
       with the 7-stage RRO, near the planned 16.
     - ring_start (tt): ratio_r 15.011
   * - CRO enable
     - one inverter on vrail, not a pair: the NOR4's spare input stops the ring when high, so an
       even count would invert en. The stop devices still see only the rail's swing (R5).
     - spice/cro.sp
   * - level shifter output
     - the complement of its input; a stopped RRO and HRRO rest with their clock high, the CRO's
       low. The counters count rising edges, so the frequency is unchanged.
     - spice/lvlshift.sp (failures B2)
   * - clock loads (issue 20)
     - each level shifter ends in a drawn sg13g2_buf_2 on VDD driving the logic's clock pins:
       kit cells in hrro_supply and core_lvlshift, their capacitance in the whole bench.
     - doc/failures.md F32..F34
   * - regulator reference
     - Vref (diode-connected NMOS and rppd, flat over temperature only near 0.39 V in this kit)
       is multiplied by 1.8 through the divider between vfb and the OTA's input, which is also
       the 2 uA bleeder: vrail = 1.80 Vref. Ports unchanged. The rail tracks process: about
       0.64 V at ff_cold to 0.77 V at ss_cold (ldo_loop's vrail_run_mv).
     - doc/failures.md A1; ldo_loop at the five corners
   * - waits
     - W_UP = 768 (not 2^12), W_ON = W_OFF = 224 HRRO cycles, in rtl/sactick_pkg.sv, each 1.5 to
       1.7 times the most HRRO edges that its own step of the rail takes to settle to 0.25 mV over
       the five corners (ldo_loop's settle_*_cyc). W_UP covers the bias's start-up too: the HRRO
       runs on the unregulated rail before the bias is up (doc/failures.md A16).
     - rtl/sactick_pkg.sv, benches/ldo_loop.sp
   * - regulator sizes
     - rail decoupling 2.4 pF (not 9.6), Cc 1.1 pF, Rz 35 k, OTA tail 4.65 uA (budget 3), bleeder
       3.7 uA (budget 2): the rail settles in 0.23..0.40 us instead of 1.3..1.8 us (A12), at
       +3.4 uA of VDDA at tt; the rail's ripple at the HRRO's frequency is larger (0.8 mV pp in
       20 ns at tt, run mode), averaged out over the windows that the figures use.
     - spice/ldo.sp, benches/ldo_loop.sp
   * - trim emulation
     - the trim runs are decks of the analog top alone with the enables from sources, started
       from the operating point with the supplies up (no power-up, no logic): fHRRO in run mode
       after W_ON HRRO edges of the HRRO's own start, then R after the enable and W_ON. The chip's
       production trim reads the same quantities after a power-up; `make trim-check` compares
       the two at tt.
     - benches/whole.py, benches/trim_check.py
   * - evaluation
     - radix-16 shift and add, 11 CRO cycles from N to done, not about 40; cal_k10 and the
       coefficients are sampled in the CRO domain on the edge that opens the window.
     - rtl/poly_eval.sv, doc/failures.md L3
   * - d_cosim wrapper
     - four input ports (5 + 3 x 32 bits) instead of one 101-bit vector: ngspice 45's shim takes
       no port over 32 bits. The XSPICE node order is unchanged.
     - doc/failures.md L1
   * - constant load (step 4)
     - spice/rail_load.sp: a 5-stage ring of the RRO's devices at 4/3 of their widths (14
       transistors) on en_rro through one rail inverter, so it runs while RRO and CRO are
       stopped; it stands for RRO, CRO and their shifters' input stages together, not a replica
       of each (the CRO's 44 devices cost 26 % of a whole run) and not a sink (a bias-derived
       current does not track f*C*V). The bleeder comes down from 3.7 to 1.0 uA. ldo_loop's
       pm_deg is the worst of the loads that the regulator sees once the rail is up (run mode,
       calibration mode, the HRRO alone at a hand-over, run mode with the running rings'
       conductance); the bleeder alone (pm_bleed_deg 19.8..36.4 deg) is printed and is no longer
       in pm_deg: it exists only below regulation, before the HRRO and the constant load run
       from the rising rail.
     - ldo_loop at the five corners (rail_mode_mv at most 0.081 mV, pm_deg at least 59.8 deg,
       ff_hot); doc/failures.md A17..A19
   * - drawn bias and regulator (step 5)
     - both drawn by layout/core.py and judged alone on their extracted netlists
       (signoff/core.toml: DRC, LVS, bias_current, ldo_rail, ldo_pm_core), but not given their
       layout keys in signoff/sactick.toml, against the architecture's "every transistor row then
       runs on a fully drawn analog part": their extracted netlists (810 capacitors, 81 rppd
       segments) took 2.4 to 2.8 times as long a time step and the default sparse solver failed
       the 50 C trim's operating point, so the whole bench would cost about 45 step-1 points. The
       whole circuit's benches simulate their schematics without wire loads. The schematics keep
       each resistor as one bent device; the drawing's straight segments give the same resistance
       at tt 27 C within 0.01 % and LVS merges them.
     - doc/failures.md F26; signoff/core.toml
   * - recalibration corners (step 5)
     - the recalibration rows moved from ss_cold and ss_hot to ss_cold and ff_hot: with the
       constant load the settled rails of the two modes differ most at ff_hot (0.160 mV), and the
       recalibration's step control went from chgtol 1e-15 to 1e-16, which resolves that corner.
     - doc/failures.md F27; ldo_loop at the five corners (commit 6065ba2)
