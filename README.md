# Sactick: a self-calibrating 1 MHz clock reference on IHP SG13G2

Sactick gives your low-power wireless sensor-node chip a 1 MHz clock with no crystal, aimed at
±1.5 % from -25 to 125 C after calibration on a 1.14 to 1.26 V supply. After each power-up it
estimates its own temperature from the frequency ratio of two ring oscillators of different delay
cells, an inverter ring (RRO) and a four-input NOR ring (CRO), counts RRO edges while the CRO
counts to 2^k (k = 6 or 10 by the cal_k10 pin), maps the count N through a quadratic whose three
coefficients are pins (c2·N² + c1·N + c0, trimmed in production at -25, 50 and 125 C), and divides
a third, half-length ring (HRRO, about 320 MHz) by the result. The technique is that of the
reference paper on a dual-ring silicon oscillator ("A 0.6 V, 200 kHz silicon oscillator with
ring-oscillator temperature compensation in 90 nm CMOS", sections II and III-A to III-C).

The specification is built whole (steps 1 to 3): the circuit on transistors with its core drawn
and extracted, the Python model on ring tables that its own bench makes, the calibration logic
with its own bench, reset test and the kit's stock OpenROAD flow, planted faults, and the
[datasheet](doc/datasheet.md). Step 4 goes beyond it (architecture, "Beyond the
specification"): a **tracking recalibration** while clk_out runs (pins recal_sel[1:0], recal_req,
recal_busy; the new code handed over at a rising edge of clk_out), a **constant load** on the
ring rail (spice/rail_load.sp) so that the recalibration does not move the rail that the HRRO
runs on, a **divider with two flip-flops on the free HRRO clock** to cut the logic's current,
and **converged figures**: the whole bench's HRRO read within 0.1 % of a 50 ps step, with no
period locked to the time step (doc/failures.md F14, F17). Step 5 has begun: the **bias and the
regulator are drawn** (layout/core.py; DRC 0, LVS match and a row each on the extracted block in
signoff/core.toml; the kit's latch-up rule LU.b, which signoff's DRC deck does not hold, met in
all six cells by the project's own check, tests/test_latchup.py), and the **power-down pin pd**
has its logic side (all three clock domains reset, clocks stopped, clk_out and cal_done low,
the HRRO domain's reset released only after a rail-up count of 1024 HRRO edges:
rtl/rail_wait.sv).

What is not met stands in [signoff/pending](signoff/pending), with its best figure: the logic's
run-mode VDD current (115.2 uA against the step's 60 uA budget, after the recorded attempts of
doc/failures.md G2, G3, FL11; 394 uA in step 3). Every locked row of the specification is met
(see the results below). Not built yet, said plainly: the drawn bias and regulator are judged
alone but the whole circuit's benches still simulate their schematics (their extracted netlists
took 2.4 to 2.8 times as long a time step: doc/failures.md F26); power-down's analog side (the
bias, the regulator and the shifters switched off, the rail pulled down, and its bench of
i_pd_na and t_rail_us) is a first cut on branch s5_pd_analog, not in this product; so pd
stops the logic and clk_out, and the analog part keeps drawing its current. A weakness found and
not yet fixed: the level shifter's pulse-width row over mismatch (lvlshift_pw_mc) passes its three
fixed seeds, but about one draw in six fails at ss_cold (4 of 24 seeds with the clock driver in:
doc/failures.md F30, F33). The CI budget of 18 step-1 points is exceeded (28.1 in issue 20's table;
about 27 in issue 23's last CI run, doc/failures.md F39), and the landing CIs of issue 20's first
commit (68bcaf5) and of issue 23's work three times ran past their 120 minutes; what CI does about
it, and what is left, is in "CI time" below.

## Block diagram

```
 VDDA ─┬─────────────┬────────────────────────────────────────┐ (level shifters on VDDA)
   ┌───┴───┐ pbias ┌──┴────────────┐ vrail 0.70 V              │
   │ bias  ├──────►│ ldo           ├──┬──────┬───────┬───────┐ │
   │ β-mult│ pcas  │ 5T OTA, PMOS  │ ┌┴───┐ ┌┴───┐ ┌─┴───┐ ┌─┴────────┐      VDD (1.2 V logic)
   │ rppd  │       │ pass, Cc + Rz │ │rro │ │cro │ │hrro │ │rail_load │ en tied on  │
   │ start │       │ Vref=Vgs+I·R  │ │7inv│ │5nor│ │3inv │ │5inv, on  │  ┌──────────┴────────────────┐
   └───────┘       └───────────────┘ └┬─▲─┘ └┬─▲─┘ └┬────┘ │while rings│  │ sactick_logic (SV)         │
                                      │ │    │ │    │      │are off   │  │ ratio_counter  (RRO, CRO)  │
                                     ┌▼─┴────▼─┴────▼──┐   └──────────┘  │ poly_eval      (CRO)       │
                                     │ 3 x lvlshift    ├────────────────►│ period_divider (HRRO, /16) ├─► clk_out
                                     │ 0.7 V -> VDDA,  │ clk_*: 4 pins,  │ sequencer      (HRRO)      ├─► cal_done, cal_fault
                                     │ driver on VDD   │ tree roots      │                            │
                         en_rro, en_cro (1.2 V) ◄──────────────────────────┤ recal_ctrl     (clk_out)   ├─► n_count[15:0], code[9:0]
                                                                         └──▲─────────────────────────┘─► recal_busy
                                       rst_n, pd, cal_k10, c2[31:0], c1[31:0], c0[31:0], recal_sel[1:0], recal_req
```

| file | block |
|---|---|
| spice/bias.sp | self-biased beta multiplier with an rppd resistor, cascoded mirrors, start-up branch; drawn (signoff/core.toml), simulated as its schematic in the whole circuit (F26) |
| spice/ldo.sp | ring rail regulator: 5T OTA, PMOS pass device, Miller cap with rppd nulling resistor, cap_cmim decoupling; settles a ring step in 0.23..0.40 us; drawn (signoff/core.toml), simulated as its schematic in the whole circuit (F26) |
| spice/rail_load.sp | the constant load (step 4): a 5-stage ring of the RRO's devices that runs while the rings' enable is low, so the regulator sees one load in both modes (14 transistors, schematic with estimated wire loads) |
| spice/rro.sp, hrro.sp, cro.sp | the three rings on sg13_lv devices (7 and 3 inverter stages, 5 NOR4 stages); drawn |
| spice/lvlshift.sp | cross-coupled level shifter from the rail to VDDA, ending in its clock driver on VDD (the kit's sg13g2_buf_2), which drives the logic's clock pins; drawn |
| spice/sactick_analog.sp | the analog top |
| rtl/*.sv | calibration logic (sequencer, counters, shift-and-add evaluation, the divider with two flip-flops on the free HRRO clock, recal_ctrl for the tracking recalibration, rail_wait for the wake-up from power-down); the waits in rtl/sactick_pkg.sv |
| layout/core.py | the drawn analog blocks: rro, hrro, cro, lvlshift, bias and ldo from the kit's PCells and plain rectangles (`make gds`); layout/png.py draws doc/layout_*.png; tests/latchup.py reads the kit's rule LU.b on them (tests/test_latchup.py) |
| model/ | sactick_model.py (number formats, production trim, the logic's arithmetic bit for bit, the model of the calibrated output on a ring table), jitter.py (the period-jitter estimate from .noise), vectors.py (the logic bench's cases) |
| benches/ | whole.py (the whole circuit, with the model's agreement and, at ss_cold and ff_hot, a recalibration appended to its final run; its decks from whole_decks.py), recal.py (the recalibration's analysis, and its own deck for `make recal`), ngrun.py (starting ngspice and the one check of its run for every bench), model.py (the model bench), logic.py (the logic's bench), ldo_loop, hrro_supply, bias_startup, core_* (each drawn block alone), clk_out_edge.sp, and the recorded runs converge.py, supply_order.py, trim_check.py, temp_skew.py |
| tb/ | tb_logic.sv and tb_logic.cpp (Verilator, self-checking), tb_reset.sv (Icarus reset test) |
| flow/ | config.mk, constraint.sdc and flow.py: the calibration logic through the kit's stock OpenROAD flow |
| doc/ | datasheet.md, design_review.rst, failures.md, plots.py and its PNG plots, the layout pictures |
| scripts/ | build_cosim.sh (the logic's co-simulation library), cores.py (the cores that the Makefile's SIGNOFF_JOBS counts: the CPUs, capped by a control group's CPU quota), ci_table.py (the cost table of "CI time" from a CI run's folders; not run by CI) |
| signoff/ | sactick.toml (kind models: every locked row, on the extracted core), core.toml (kind analog: DRC, LVS and each drawn block's own rows), the copied limits, pending |

The drawn analog blocks (KLayout, extracted by signoff's LVS): RRO 104.1 um², HRRO 71.2 um², CRO
230.2 um², level shifter with its clock driver 77.3 um² (three instances in the analog top): the
core, 637 um²; the
bias 5029 um² and the regulator 11,430 um² (its two cap_cmim plates, 40 x 40 and 27 x 27 um, and
its three rppd chains of 20, 20 and 3 segments take most of it): 17,096 um² in all, the constant
load (not drawn) and the wiring between blocks aside (CELL.area_um2 of `signoff run
signoff/core.toml`, CI run below). Pictures, made by layout/png.py: [rro](doc/layout_rro.png),
[hrro](doc/layout_hrro.png), [cro](doc/layout_cro.png), [lvlshift](doc/layout_lvlshift.png),
[bias](doc/layout_bias.png), [ldo](doc/layout_ldo.png).


## Results

All figures below come from one run unless the row says otherwise: **the CI run of issue 20**
(`.ci/run` on a clean clone of commit ed25e93 with an empty HOME and a copy of shared/ beside
it, 2026-12-26, SIGNOFF_JOBS=6, 4246 s wall on 8 cores; pytest 60 of 60; `signoff run -j 1
signoff/core.toml`: SIGNOFF PASS; `signoff run -j 6 signoff/sactick.toml`: SIGNOFF OPEN, spec 32
of 33 with the one miss (i_vdd_run) under signoff/pending, faults 6 of 6;
build/signoff/*/spec/values.csv). After ed25e93: documents, commit 85a1f8e, which gives
benches/whole_decks.py one reader for timestep.inc's parameters, and 0705515 (a test's literal
pinned again, comments); every deck byte for byte the same. Issues 23 and 26 (commits 728f214 to 1a59c62) drew a
substrate tie into the bias's core row (README, "Known issues") and made the fault
bias_startup_sense's patch again for it; sactick.toml simulates the bias as its schematic, so
that change cannot move its figures, and core.toml read the drawn blocks' figures of the table
below to the printed digit. They also changed how CI schedules its runs, two time-outs, the
constant load's fault (it names a new own row at tt, rail_load_match) and no deck ("CI time").
Issue 26's CI run (`.ci/run` on a clean clone of 1a59c62, empty HOME, a copy of shared/ beside
it, SIGNOFF_JOBS=6 on 8 cores, 2026-12-27: exit 0 in 6873 s; pytest 75 of 75; core.toml SIGNOFF
PASS; sactick.toml SIGNOFF OPEN, spec 33 of 34 with i_vdd_run pending, faults 6 of 6) read every
figure of the two tables below the same at the printed digit (values.csv read row by row), and
rail_load_match -0.172 uA.
"Extracted" means the drawn core (rro, hrro, cro,
lvlshift with its clock driver) simulated from its extracted netlist (Magic, capacitance only,
through signoff) with the bias and the regulator as schematics without wire loads (they are
drawn; doc/failures.md F26 says why their extracted netlists are not simulated here) and the
constant load as a schematic with its estimated wire loads, as every transistor row runs; "model"
means the model bench (benches/model.py) on the ring table that it makes from block runs of
those same netlists. Every HRRO frequency is read under the fine step control of
benches/timestep.inc (W1). Each ring clock is loaded as the product loads it
(benches/clk_loads.inc): the HRRO's by four clock pins (two sg13g2_dfrbpq_1, two sg13g2_lgcp_1),
23 fF of routed net and 10 fF from the analog top; the RRO's and the CRO's by the root buffer of a
clock tree and its wire; as the kit's cells in hrro_supply and core_lvlshift, as their
capacitance elsewhere (doc/failures.md F32).

| row | limit | figure | where | kind |
|---|---|---|---|---|
| acc_model_k10: model, k = 10, -25..125 C, 1.14..1.26 V | ±1.5 % | 0.450 % tt, 0.683 % ss, 0.480 % ff | tt, ss_cold, ff_hot (each sweeps 7 temperatures and 3 supplies) | model |
| acc_tt_0_85: output error, tt, 1.2 V, k = 6 | ±1.0 % | 0.240 % (0 C), 0.121 % (85 C) | tt | extracted |
| acc_corners: output error, k = 6 | ±2.0 % | 0.327 % tt, 0.549 % ss_cold, 0.060 % ss_hot, 0.074 % ff_cold, 0.212 % ff_hot | five corners | extracted |
| hrro_supply: HRRO change over 1.14..1.26 V | ±0.75 % | 0.208 % (-0.21 % at 1.14 V, +0.08 % at 1.26 V; the rail settled within 3 uV in each window) | tt, 27 C | extracted |
| ldo_pm: regulator phase margin, worst load once the rail is up (run mode with the constant load, calibration mode, the HRRO alone, run mode with the rings' conductance) | ≥ 45° | 71.7° tt, 83.3° ss_cold, 71.0° ss_hot, 69.4° ff_cold, 60.7° ff_hot (the drawn regulator alone: 64.2° tt, 52.2° ff_hot, core_ldo below) | five corners | extracted rings, schematic regulator |
| bias_startup: to 95 % after a 10 us ramp | ≤ 5 us | 0 us (tt, ss_hot, ff_cold, ff_hot), 0.365 us (ss_cold) | five corners | schematic |
| bias_startup_mc | ≤ 5 us | 0 us in every sample | tt, 5 samples | schematic |
| idd_analog: VDDA current once calibrated | ≤ 32 uA | 30.50 uA (the HRRO's clock pins as the kit's cells, hrro_supply: 30.41 uA, own row idd_analog_pins below) | tt | extracted |
| works_tt: calibrates, three periods near 1 MHz | 1 | 1 (f_out 1003.24 kHz, duty 49.843 %, code 325, n_count 17744) | tt | extracted |
| works_corners | 1 | 1 at all five corners | five corners | extracted |
| acc_mc: output error over mismatch, own trim each | ±2.0 % | 0.147 %, 0.192 %, 0.022 % | tt, 3 samples | extracted |
| model_agrees: the model's output frequency for the run against the transistors' | ±0.5 % | 0.011 % tt; 0.000..0.023 % over the ten points; the run's n_count 1.2..12.6 counts from the model's 1024 R (n_diff -12.6..+4.9), within one raw count (16) at every point, so the model took the run's count | ten whole points | model against extracted |
| logic_bench: self-checking Verilator bench on the model's vectors | 0 failures | 0 (285 cases, 2.35·10^8 checks; the recalibration's and power-down's cases included) | RTL | logic |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 (28,822 samples; recal_sel, recal_req, recal_busy and pd included) | RTL | logic |
| flow_setup, flow_hold: worst slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | setup 0.014 ns, hold 0.051 ns (the ring clocks driven by sg13g2_buf_2 with 10 fF on each port) | the stock OpenROAD flow | routed logic |
| flow_routed: routing and DRC violations | 0 | 0 (routing DRC, antenna, slew, cap and fanout); 4379 cells, 57,981 um² of cells | | routed logic |
| stretch: acc_model_1v2, model k = 10 at 1.2 V | ±0.5 % | 0.305 % tt, 0.471 % ss, 0.116 % ff | | model |
| stretch: jitter, rms period jitter of clk_out (an estimate from .noise) | ≤ 5 ns | 1.34 ns tt; 1.06..1.34 ns over the five corners | five corners | model (estimate) |
| stretch: drift_uncompensated, code held at its 50 C value | reported | 6.31 % tt, 11.85 % ss, 2.54 % ff peak to peak | | model |

The project's own rows (signoff/sactick.toml, not locked), same run:

| row | limit | figure | kind |
|---|---|---|---|
| rail_window, rail_window_mc: mean rail over the count window against the settled calibration-mode rail | ≤ 0.25 mV | at most 0.0026 mV over the five corners, the two tt temperatures and the three samples | extracted |
| rail_first_edge, rail_first_edge_mc: rail at the first output edge against the settled run-mode rail | ≤ 0.25 mV | at most 0.060 mV | extracted |
| hrro_one_edge, rro_one_edge, cro_one_edge: edges in flight, each ring started from its enable on the real bias and regulator (ldo_loop) | 1 | 1 in every ring at all five corners | extracted |
| rail_line: the rail's largest move from VDDA 1.20 V to 1.14 or 1.26 V, -25..125 C, both modes (design review R9) | ≤ 0.7 mV | 0.564 mV | model bench, tt |
| s_ratio: \|Δln fHRRO\| / \|Δln R\| from -25 to 125 C (design review R6) | ≤ 2 | 0.984 tt, 1.862 ss, 0.097 ff (2.027 ss in step 4, doc/failures.md F21) | model bench |
| recal_rail_step: the settled rail of run mode against calibration mode (step 4; 0.15 % of fHRRO at 0.35 % a mV) | ≤ 0.4 mV | 0.094 tt, 0.017 ss_cold, 0.063 ss_hot, 0.031 ff_cold, 0.161 ff_hot mV (1.1..2.9 mV in step 3) | ldo_loop, extracted rings |
| rail_load_match: the constant load's current in run mode less RRO's and CRO's (with their shifters' input stages) in calibration mode (ldo_loop; design review Q1; the regulator's 0.26 mV a uA makes 1 uA 0.26 mV of recal_rail_step's 0.4) | -1..1 uA | -0.172 uA at tt (issue 26's CI run on a clean clone of 1a59c62; -0.068..-0.331 over the five corners, not judged there) | ldo_loop, extracted rings |
| recal_dev: a recalibration in run mode (k = 6), the largest deviation of an output period from the request to the third after the hand-over | ≤ 0.15 % | 0.036 % ss_cold, 0.063 % ff_hot (0.94..1.17 % before the constant load, doc/failures.md F16; ff_hot read 0.202 % under the coarser step control, F27) | whole, extracted |
| recal_ok: the code handed over at a rising edge of clk_out, every period M_old or M_new HRRO periods, cal_fault low, recal_busy from the request to the hand-over, the HRRO's periods not locked | 1 | 1 at ss_cold (336 -> 341) and ff_hot (354 -> 365) | whole, extracted |
| idd_analog_pins: VDDA current in run mode at 1.20 V with the ring clocks loaded by the logic's clock pins as the kit's cells (hrro_supply; issue 20, doc/failures.md F32) | ≤ 32 uA | 30.41 uA (the clock drivers' VDD: 25.6 uA) | extracted |
| i_vdd_run: the logic's VDD current in run mode (flow bench's power step, typical Liberty, gate-level activity) | ≤ 60 uA | **115.2 uA (missed; signoff/pending, doc/failures.md G2, G3)**; 394 uA in step 3 | routed logic |
| i_vdd_cal: the same while recalibrating | ≤ 500 uA | 358.1 uA (1459 uA in step 3) | routed logic |
| i_vdd_pd: the same in power-down (pd high, every ring stopped; the logic's share of VDDA + VDD ≤ 1 uA, design review Q3) | ≤ 950 nA | 585.3 nA | routed logic |

Planted faults, each a patch to a copy whose first lines say it is a deliberate test bug, all
caught in the same run (signoff's faults check, 6 of 6 in sactick.toml, 2 of 2 in core.toml):
the bias start-up's turn-off device on the wrong node (bias_startup) and the bias's PMOS mirrors
left uncascoded, the model-moving fault (the model bench's rail_line), each changing the
schematic and the drawn bias alike so that LVS still matches; the rounding dropped in the
logic's evaluation (the logic bench); step 4's two: the constant load's enable taken in phase
with the rings instead of in antiphase (ldo_loop's recal_rail_step in that run; since F39 its
row rail_load_match at tt, which read -6.59 uA with the fault in `signoff sim` on a patched copy,
2026-12-27, and caught it in issue 26's CI run on a clean clone of 1a59c62), and the recalibration's
hand-over taken on any edge of clk_out (the logic bench); step 5's: the HRRO domain's reset
synchroniser fed 1 instead of the rail-up count after power-down (the logic bench: 44 failures,
all in power-down cases, on branch s5_pd_logic); and two layout faults caught by LVS: a NAND
stage's PMOS drawn at another length than its siblings', and a finger of the regulator's input
pair drawn with its gate on the other input (vref instead of fbn).

The drawn blocks alone (signoff/core.toml, kind analog; tt, ss_cold, ff_cold, ff_hot), same run:
DRC 0 errors and LVS match in all six cells; every row met. The bias and the regulator are
judged on their extracted netlists: core_bias reads the branch current through a cascoded
consumer copy (operating point), core_ldo the rail at the run-mode load and the worst phase
margin of the run, calibration and HRRO-alone loads as current sinks, the bias's current from
ideal sources at the drawn bias's corner value (benches/core_bias.sp, core_ldo.sp). Beside each,
the same deck on the schematic that the whole circuit's benches simulate (`signoff sim
signoff/core.toml BENCH --corner C --schematic`, commit 44c9e29's tree, 2026-12-24):

| row | limit | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| hrro_band: HRRO alone on the corner's rail | 200..450 MHz | 316.1 | 326.1 | 349.1 | 331.5 |
| rro_band | 85.7..192.9 MHz | 139.3 | 144.4 | 153.8 | 145.1 |
| cro_band | 5.36..12.06 MHz | 8.04 | 8.34 | 9.52 | 8.23 |
| hrro_mode, rro_mode, cro_mode: edges in flight | 1 | 1 | 1 | 1 | 1 |
| lvlshift_pw: shortest pulse at the HRRO clock's four pins (kit cells, behind the shifter's clock driver) minus the larger Liberty minimum of the two cells, input at 1.5 x fHRRO | ≥ 0 ps | 633 | 394 | 689 | 626 |
| lvlshift_pw_mc: the same over three fixed-seed samples | ≥ 0 ps | | 195, 490, 435 | | |
| bias_current: the drawn bias's branch current (architecture 0.6..1.6 uA) | 0.6..1.6 uA | 0.929 (schematic 0.929) | 0.684 (0.684) | 0.858 (0.861) | 1.447 (1.447) |
| ldo_rail: the drawn regulator's rail at the run-mode load (0.64..0.77 V widened by ±15 mV) | 0.625..0.785 V | 0.7090 (0.7089) | 0.7766 (0.7767) | 0.6459 (0.6452) | 0.6683 (0.6684) |
| ldo_pm_core: its worst phase margin | ≥ 45° | 64.2 (72.8) | 76.3 (84.3) | 61.6 (70.7) | 52.2 (61.1) |

Drawn against schematic, the regulator loses 8 to 9 degrees of phase margin at every corner (the
wiring's capacitance on the pass device's gate, the divider node and the rppd chains' interior
nodes: doc/failures.md F24) and holds its rail within 0.7 mV; the bias current moves at most
0.3 %. Settling, the whole loop with the real rings at ff_hot (ldo_loop; extracted bias and
regulator on branch s5_draw, 2026-12-24, against the schematics of this run): start-up to
0.25 mV 0.353 us against 0.342 us (127 against 123 HRRO cycles, τ 0.063 us both), the rings'
enable 0.062 us both, their stop 0.142 against 0.141 us; the modes' settled rails
0.154 against 0.161 mV apart; phase margin 51.8 against 60.7 degrees.

The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives the characterisation: currents
calibrating and running, the logic's VDD current and area, start-up time, clk_out's edges, the
accuracy against temperature at each process with the transistor points on the model's curves
([doc/accuracy.png](doc/accuracy.png)), the uncompensated drift and the jitter estimate.

## Known issues

A rule of the kit that `signoff run` does not show is held by an own check of the project, and
a miss of it is listed here by its name, with its figure, not in signoff/pending. None is missed
now. The one such rule known here is LU.b; signoff's deck was read for the latch-up rules only,
not compared with the kit's other decks rule by rule.

| rule | own check | figure |
|---|---|---|
| core:drc:CELL/LU.b: each part of N+ Activ outside NWell at most 20.0 um from a substrate tie (signoff's deck, the kit's sg13g2_maximal.drc, holds LU.a, LU.c and LU.d, not LU.b) | tests/test_latchup.py: tests/latchup.py on build/gds, the largest Euclidean distance from N+ Activ to a tie, in each drawn cell; its planted case tests/faults/bias_core_ties_dropped.patch (the bias as drawn at 7e4929a), which it reads at 20.70 um; shapes with answers known by hand (tests/cases/lu_b_shapes.py); a missing or empty layout fails | met in all six cells (drawn GDS; tests/latchup.py on `make gds` of 728f214's tree, 2026-12-27; tests/test_latchup.py passed, 10 of 10, in issue 26's CI run on a clean clone of 1a59c62): worst 14.94 um in bias, 9.52 ldo, 1.73 lvlshift, 1.22 rro and hrro, 0.93 cro (doc/failures.md F37) |

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, Icarus
Verilog, KLayout, Magic, Netgen, OpenROAD with its flow in `$FLOW_HOME`, Python 3 with numpy,
scipy and pytest, and `signoff`, the project's sign-off command, which the project needs and does
not contain. `signoff run` ends with one verdict line; only **SIGNOFF PASS** is signed off
(SIGNOFF OPEN means that everything that failed is on the pending list).

Run the main job, the whole circuit at the typical corner (the core drawn and extracted,
production trim emulated at -25, 50 and 125 C, the model's block run at 27 C, then the calibrated
circuit at 27 C with k = 6; it prints the trimmed coefficients, the code, the output frequency,
its error and the model's agreement):

    make run

Run the tests (pytest, then `signoff run` on each configuration in signoff/: core.toml one run at
a time, sactick.toml beside it with one run a core, its log printed when it ends):

    make test

`.ci/run` does the same on a fresh machine: it installs numpy, scipy and pytest into a venv of its
own, builds the co-simulation library from rtl/, the drawn core's GDS and its extracted netlists,
runs `make test`, prints signoff/pending and its own wall time. While designing,
`make sim BENCH=ldo_loop CORNER=tt` runs one bench at one corner; `make model`, `make recal`,
`make logic` and `make flow` run those benches outside signoff. Recorded runs, not in CI: `make converge`,
`make supply-order`, `make trim-check`, `make temp-skew`, `make clk-out`, and `make plots`, which
installs matplotlib into build/venv and redraws the datasheet's plots (below).

## How the whole-circuit bench works

`benches/whole.py` runs two kinds of deck, written by `benches/whole_decks.py`, that hold the same kit devices in the same order (the
analog top, a kit buffer on VDD for each enable, what the product puts on each ring's clock
(benches/clk_loads.inc: the logic's clock pins as the kit's cells, the routed net and the run from
the analog top), a kit buffer on clk_out), so that one seed draws the same mismatch in all four
runs of a point (tests/test_same_draw.py checks the drawn threshold of ring, shifter and kit-cell
devices). Each supply comes through 10 Ω with 10 pF of the chip's decoupling (doc/failures.md
F34):

- Three trim runs at -25, 50 and 125 C (VDDA = VDD = 1.2 V) emulate the production trim on the
  analog top alone, its enables driven by the kit buffers from sources: no logic, no reset
  sequence, no power-up. Each starts from the operating point with the supplies up; the HRRO
  starts at once (run mode) and fHRRO is measured over 0.1 us after W_ON HRRO edges; then RRO and
  CRO are enabled and, W_ON HRRO edges later, R = fRRO/fCRO over three CRO periods gives
  N = round(1024 R) (what a k = 10 count gives within one count). The rail's drift over each
  window is printed (at most 0.011 mV in this step's runs). The exact quadratic through
  (N_i, fHRRO_i / 1 MHz) is quantised to the pin formats (model/sactick_model.py).
- The model's block run (design review R10, S2): a fourth deck of the trim's kind at the final
  run's temperature and supply gives the model's R and fHRRO at that point; the model predicts
  N = 1024 R and takes the final run's n_count only where the two differ by at most one raw count
  (16 at k = 6), computes the code with the logic's arithmetic and fHRRO / code, and prints
  agree_pct against the transistors' mean output frequency, n_diff and the shares of the error's
  terms (residue, count, coefficient rounding, divider step, rail).
- The final run at the row's corner and temperature: the whole circuit with the logic in d_cosim
  through Verilator (build/cosim/sactick_cosim.so, built by scripts/build_cosim.sh from rtl/),
  supplies from zero through 10 Ω in 0.6 us, rst_n low through the ramp, then high, low, high;
  k = 6, the trimmed coefficients; calibration and three output periods. It prints err_pct (the
  worst of the three periods) and each period's signed error, works, idd_ua, n_count, code,
  rail_win_mv (the mean rail over the count window against the settled calibration-mode rail)
  and rail_err_mv (the rail at the first output edge against the settled run-mode rail).

The product's waits, in HRRO cycles (rtl/sactick_pkg.sv), come from ldo_loop's count of HRRO
edges within each step of the rail's settling to 0.25 mV at the five corners: start-up 130..513,
rings on 83..131, rings off 84..129; W_UP = 768, W_ON = W_OFF = 224.

The recalibration (design review W3, Q1, Q4): at the corners that `--recal-at` names (in
signoff `python3 benches/whole.py --recal-at ss_cold,ff_hot`; rows recal_dev and recal_ok) the
final run goes on after its three output periods with one tracking recalibration. Its step
control changes to a lock-free setting (chgtol 1e-16, benches/timestep.inc: no absolute accuracy
is needed, only no period locked to the step and periods steady to 0.07 % while the rail is;
1e-15 let them wander 0.26 % at ff_hot: doc/failures.md F27), two more output periods run as the
reference, c0's pins step by eight codes (the recalibration's own count, under the finer step
control, lands up to four codes from the power-up one either way, so a step of eight makes the
hand-over visible: F28; the logic's arithmetic gives m_new) and
recal_req rises; the run ends three full periods after recal_busy's fall. benches/recal.py's
analysis counts the HRRO edges in every output period (m_old before the hand-over, m_new from
it, nothing else), finds the hand-over edge and prints recal_dev_pct (the largest deviation of a
period, from the one that holds the request to the third after the hand-over, against the
reference, scaled by m_new/m_old after the hand-over), recal_ok (the code handed over at a
rising edge, cal_fault low, recal_busy high from the request to the hand-over, the code pins at
m_new, the HRRO's periods not locked: a spread of at least 0.5 ps) and the rail in each period.
Every figure of the final run is read up to the end of its tail, so the appended part does not
reach them (tests/test_recal.py). `make recal` runs recal.py's own deck outside signoff (tt,
c0 pinned to codes 320 and 322, no trim).

Every bench that starts ngspice (whole, recal, model, model/jitter.py) runs it through
`benches/ngrun.py`: a run fails on a non-zero exit, on a line with "error" or "fatal",
"aborted", "timestep too small" or "no convergence" on either stream (a bench whose .control
part checks its own measures lets ngspice's "Error: measure" lines through), and on a missing
figure (the echoed lines and written files that the caller names). stdout is parsed, stderr only
checked; both go to DECK.log. Every deck's `.options` line and `.tran` arguments come from one
function each in whole_decks.py (options_line, tran_args), which the model bench's ring decks
use too.

Every deck whose ring frequency enters a figure takes its step control from benches/timestep.inc
(design review V3, W1): a 200 ps cap (trapezoidal, reltol 1e-3, trtol 15, and xtrtol 15 in the
decks with d_cosim), and inside the windows where an HRRO frequency is read (each trim run's
run-mode window, the final run's three output periods, the model bench's HRRO deck) ngspice's
charge tolerance chgtol at 3e-17 instead of 1e-14 and trtol at 7, ngspice's default, set with
`option chgtol=... trtol=... xtrtol=...` in .control before the window and back after it (in a
deck with d_cosim ngspice takes trtol from xtrtol at each resume). trtol 15 outside the windows
cuts only the steps that trtol 7 took on the nodes with real charge, the clock drivers' loads and
the supplies' decoupling: the rings ride the cap either way (doc/failures.md F36). At the cap
alone the truncation-error control never acted on the rings (their nodes hold a few fC), every
step sat at the cap, the HRRO read 0.7..0.95 % low and at -25 C its period locked to fifteen
steps (doc/failures.md F14, F17); with the windows it reads within 0.1 % of a 50 ps cap at -25,
27 and 125 C with no period locked (`make converge`, below, run with chgtol 1e-17; 3e-17, taken
in issue 20 for CI's time, read 0.10 % under a 25 ps cap where 1e-17 read 0.077 %, on a scratch
window at tt 50 C: F36). A window takes about 2.8 times the Newton iterations of a coarse
microsecond; the R windows (RRO and CRO) stay at the cap in trim and final run alike.

Production trim (for the datasheet): at -25, 50 and 125 C, VDDA = VDD = 1.2 V, set c2 = c1 = 0,
c0 = 256 (raw 256·2^8), release rst_n with cal_k10 = 1; read N from n_count and
fHRRO = 256·f(clk_out); fit the exact quadratic through (N_i, fHRRO_i / 1 MHz); quantise to the
pin formats (c2 LSB 2^-40, c1 LSB 2^-24, c0 LSB 2^-8, two's complement, 32 bits each). Hold
rst_n low until both supplies are within 1.14..1.26 V.

## The model bench

`benches/model.py` (bench `model`, run at every corner that its rows name: five, through the
jitter row) makes its own ring table from block runs of the cells that signoff hands it, with
the same step control and trim options as whole (the HRRO's deck under the fine control of
whole's HRRO windows, the RRO and CRO at the cap, as whole reads R):

1. the bias and regulator at DC (operating points) at 7 temperatures (-25, 0, 25, 50, 85, 100,
   125 C) and VDDA = VDD = 1.14, 1.20, 1.26 V, the ring load of each mode as a sink (the stopped
   RRO and CRO leak through an ammeter; run mode carries the constant load's running current,
   calibration mode its stopped current, from a block run of rail_load): the rail of each mode;
2. each ring with its level shifter (its clock driver loaded by the capacitance of its clock's
   pins and wire, benches/clk_loads.inc) and wire load on a rail source through
   50 Ω into the regulator's own 2.4 pF cap_cmim, at each temperature and two rail values that
   bracket step 1's rails (each ring in a deck of its own): frequencies, currents;
3. step 1 again with the measured currents as each mode's load;
4. then model/sactick_model.py (accuracy): R = fRRO/fCRO at the calibration-mode rail, fHRRO at the
   run-mode rail, ln f linear in the rail; the production trim at -25, 50, 125 C at 1.2 V; at every
   temperature and supply the two counts a k = 10 or k = 6 window can give, the code by the
   logic's arithmetic, and the error's terms;
5. the period-jitter estimate from .noise (model/jitter.py), at the corner's own temperature and
   supply.

It prints err_k10_pct, err_k10_1v2_pct, err_k6_pct, drift_pct, s_ratio, dlnr_dv, rail_line_mv,
jitter_ns (an estimate) and the terms, and writes model_table.csv and model_curves.csv. About
130..170 s a run with four runs at once (signoff sim, 2026-12-24).

## Recorded runs (make targets, not in CI)

- `make converge` (V3, W1): whole.py outside signoff with the kit's tt models at three
  final-run temperatures, each with the step control of benches/timestep.inc and with a 50 ps
  cap (the same windows), raw files kept; the HRRO over each trim's run-mode window and over each
  final run's three output periods. Run of 2026-12-24 on commit e77c50f's benches (the constant
  load in, extracted core; build/converge.log, four points at once, 895..968 s wall for a point
  at the cap and 1753..1771 s at 50 ps):

  | window | fHRRO, step control of timestep.inc | fHRRO, 50 ps cap | difference | single periods' spread | mean period / 200 ps |
  |---|---|---|---|---|---|
  | trim -25 C | 337.805 MHz | 338.072 MHz | -0.079 % | 12.6 ps | 14.801 |
  | trim 50 C | 319.579 | 319.672 | -0.029 % | 4.7 ps | 15.646 |
  | trim 125 C | 315.483 | 315.746 | -0.083 % | 3.3 ps | 15.849 |
  | final -25 C | 337.807 | 338.067 | -0.077 % | 14.6 ps | 14.801 |
  | final 27 C | 323.398 | 323.476 | -0.024 % | 7.2 ps | 15.461 |
  | final 125 C | 315.458 | 315.749 | -0.092 % | 3.8 ps | 15.850 |

  Every window within 0.2 % of 50 ps (the item's limit; at most 0.092 %), no period locked (the
  smallest spread 3.3 ps; step 3's -25 C trims read 333.336 MHz with a spread of 0). err_pct of
  the finals: 0.249 / 0.022 % at -25 C, 0.133 / 0.148 % at 27 C, 0.176 / 0.080 % at 125 C (step
  control of timestep.inc / 50 ps). Step 3's run at the cap alone read the HRRO 0.79 % (trim) and
  0.72 % (final) low at 27 C, err_pct 0.455 against 0.238 %.
- `make supply-order` (R11, P3), ss_cold and ff_cold at -25 C, 10 us ramps, VDDA 5 us after VDD,
  rst_n released before VDDA is up (extracted core, 2026-12-24): ss_cold err_pct 0.200 %, works 1,
  code 334, rail_win_mv 0.0009; ff_cold err_pct 0.121 %, works 1, code 352, rail_win_mv 0.277
  (the count window opens while VDDA still rises; the datasheet's rule holds rst_n low until both
  supplies are in range). Both meet err_pct ≤ 2.0 %.
- `make trim-check`, tt 27 C: the trim from the operating point (the CI's) against a trim after a 0.6 us power-up
  with the product's waits (W_UP, the enable, W_ON, the window, the stop, W_OFF): N differs by +1,
  +4, -1 counts and fHRRO by +0.001, +0.004, -0.062 % at -25, 50, 125 C; the final run gives the
  same code (320) and err_pct (0.455 %) with either. Extracted core, 2026-12-24
  (build/trim_check.log).
- `make temp-skew` (V5): whole at ss (1.14 V) and ff (1.26 V) at 0 and 85 C beside the model;
  results in the datasheet ("Accuracy against temperature"): err_pct 0.805 % ss 0 C, 0.425 % ss
  85 C, 0.337 % ff 0 C, 0.131 % ff 85 C (k = 6, extracted core; working tree of commit 7df8550,
  2026-12-24); the model at the same points -0.19, -0.44/-0.11, +0.35, +0.13 %.
- `make clk-out`: clk_out's rise and fall through the kit buffer into 10 and 50 fF at tt,
  ss_cold and ff_hot (datasheet, "Output").
- `make plots` (doc/plots.py, which says that it made them): doc/accuracy.png from a
  `make signoff` or CI folder and build/temp_skew, doc/whole_run.png from
  `SACTICK_KEEP_RAW=1 make run`.

## CI time

The unit is one **step-1 point**: the whole bench at tt 27 C as step 1 built it (commit 7242866),
567.7 s wall on this 8-core machine (`signoff sim signoff/sactick.toml whole --corner tt`, three
such runs at once, whole.py's sim_s). Side by side with it, started together under one load
(2026-12-24, tt 27 C): the step-1 deck 636.9 s, this step's (extracted core, the product's waits,
the model's point run, trim windows of 0.2 us and three CRO periods) 572.8 s: **0.90 step-1
points** (the architecture's line: 0.9).

Cost table of issue 20's CI run above (scripts/ci_table.py on its build/signoff folders; six
runs at once on 8 cores for sactick.toml, one at a time for core.toml; a run's time is its
folder's span or its sim_s line), beside the CI run of commit 68bcaf5 (issue 20's clock drivers
before the cut below; clean clone, same settings, 2026-12-25, 4776 s wall) and step 5's:

| bench or check | runs | core-minutes | step-1 points (unit 567.7 s) | 68bcaf5's CI | step 5's CI |
|---|---|---|---|---|---|
| sactick: whole (three trim runs, the model's point run, the final run; at ss_cold and ff_hot the recalibration appended) | 10 | 200.1 | 21.15 | 24.28 | 16.21 |
| sactick: model (block runs, the model, the jitter estimate) | 5 | 11.1 | 1.17 | 1.31 | 0.90 |
| sactick: ldo_loop | 5 | 13.7 | 1.44 | 1.31 | 0.63 |
| sactick: hrro_supply (the clock pins as the kit's cells since issue 20) | 1 | 11.5 | 1.21 | 1.18 | 0.56 |
| sactick: flow (the stock OpenROAD flow, one thread, and its power step in three modes) | 1 | 9.8 | 1.04 | 1.01 | 0.89 |
| sactick: logic (Verilator bench and Icarus reset test) | 1 | 0.6 | 0.06 | 0.06 | 0.04 |
| sactick: bias_startup | 10 | 0.5 | 0.05 | 0.04 | 0.03 |
| sactick: faults (six: the two bias faults, the model-moving fault at the model bench, three logic faults at the logic bench, the constant load's at ldo_loop at five corners; wall, report.json) | | 10.8 | 1.14 | 1.31 | 0.65 |
| core: core_rro, core_hrro, core_cro, core_lvlshift, core_bias, core_ldo | 27 | 6.8 | 0.73 | 0.79 | 0.59 |
| core: DRC, LVS, extraction, the two layout faults (wall, report.json) | | 1.2 | 0.13 | 0.14 | 0.11 |
| sum | | 266.1 | **28.12** | 31.42 | 20.60 |

**Over budget, said plainly.** The budget is 18 step-1 points and a CI that lands within 120
minutes on 2 cores. The landing CI of commit 68bcaf5 did not: it stopped at 7200 s on two cores
with sactick.toml's spec check alone at 6585 s (doc/failures.md F36). The clock drivers of issue
20 were not the cause: side by side on this machine, commit f3944f4's whole point at tt took
1050 s and 68bcaf5's about the same, and that f3944f4 point had taken 665..707 s in step 5's CI:
the machines ran about 1.5 times slower on these days than when the unit was timed, on a sum
that was over the 18 points already. So the points in this table count this day's slower core
against the unit of step 1; the step-1 deck was not timed again.

What was cut in issue 20 (commit ed25e93, F36), with no row, corner, sample or product wait
cut: trtol 15 outside the measuring windows (a trim: 14 % fewer Newton iterations; the final's
calibration 19 %), chgtol_window 3e-17 (a window: 18 % fewer), the trims' run-mode window 0.1 us
and the final's tail 3.1 us. On the CI runs: whole points 851..937 s against 994..1133 s, the two
with the recalibration 2446 and 2495 s against 2610 and 2641 s (their legs, 1555 and 1563 s under
chgtol 1e-16, were not touched); the sum 266.1 against 297.3 core-minutes (-10.5 %). The sum
over 2 cores is 133.0 minutes at perfect packing on this day's machine (148.7 before), with the
longest single run 41.6 minutes (the whole bench at ss_cold with its recalibration). Scaled from
68bcaf5's landing (sactick's spec core-minutes 247.3 against 276.2 here), that landing machine
would take about 5900 s for the spec check and, with the faults, core.toml and the set-up, about
7000 s in all: **at the limit on a machine as slow as that one**, about 3800 s on the machine that
landed step 5 (4236 s for f3944f4). The cut is not enough to be sure. Not taken, and why
(F36): the three output periods (the locked rows works and works_tt name three); the
recalibration's 1e-16 (1e-15 and 3e-16 let its periods wander, F27); the constant load's fault,
which reruns ldo_loop at five corners (1150 core-seconds in this run, 1325 in 68bcaf5's);
hrro_supply's reltol 1e-4 (F12); sharing the identical trim runs of tt, tt 0 C and tt 85 C (the
tool notes: benches share no results).

**Since issue 20 (doc/failures.md F38 to F40).** Three landings of issue 23's work ran past their
7200 s (its commits are not in this history; issue 26's commits hold what they changed). What CI
does now, with no row, corner, sample, product wait or deck cut for it: `make signoff` runs
sactick.toml in the background beside core.toml's one-at-a-time run (F38); SIGNOFF_JOBS is one run
a core as scripts/cores.py counts them (the CPUs, capped by a control group's CPU quota), with no
cap at three since the landing of F40 ran three runs on a machine that most likely had four CPUs or
more; .ci/run prints that count; the constant load's planted fault names the own row
rail_load_match at tt, so it reruns ldo_loop once instead of at recal_rail_step's five corners
(45.4 core-minutes to 5.0, F39); the whole bench's time-out is 110 minutes and the flow's 30, for
the slowest days seen here (2.0 to 2.6 times slower a core than issue 20's). Where the whole
bench's time goes (F38): in a final run at tt the calibration (14.4 us at the 200 ps cap) took 815
s and the three output periods under chgtol 3e-17 (3.1 us) 462 s; per time point 4.9 Newton
iterations over 931 equations, 91 % of the analysis in device load, 77 % of the CPU in PSP103's
evaluation. Measured and not taken (F38, F39): abstol, reltol and vntol (no fewer Newton
iterations), gear (38 % more time points), KLU, the constant pins' bridges (0.4 %), a 250 or 300 ps
cap (4 and 11 % less time at tt, and at 300 ps err_pct 0.637 % against 0.327 %), hrro_supply at
reltol 5e-4 or 3e-4 (its figures moved). The sum of the runs stays over the budget: the whole bench
is about three quarters of it, and its time is product waits simulated at the 200 ps cap; the cuts
that the design review names for it (Y4, a single wait; Y5) change the product and belong to steps
5b and 6.

**Issue 26's CI run.** `.ci/run` on a clean clone of 1a59c62 (empty HOME, a copy of shared/
beside it, SIGNOFF_JOBS=6 on 8 cores, so sactick.toml's six runs beside core.toml's one;
2026-12-27, a day about 1.9 times slower a core than issue 20's): exit 0 in 6873 s. pytest 75 of
75; core.toml SIGNOFF PASS; sactick.toml SIGNOFF OPEN, spec 33 of 34 with the one miss under
signoff/pending (i_vdd_run 115.2 uA), faults 6 of 6 in 228 s of wall time. Whole points took
1498..1796 s, the two with the recalibration 4586 s (ss_cold) and 4776 s (ff_hot). Its cost table
(scripts/ci_table.py; the points column divides this day's seconds by the unit of step 1, timed
on a faster day):

| bench or check | runs | core-minutes | step-1 points |
|---|---|---|---|
| sactick: bias_startup | 10 | 0.7 | 0.08 |
| sactick: flow | 1 | 17.5 | 1.85 |
| sactick: hrro_supply | 1 | 24.3 | 2.57 |
| sactick: ldo_loop | 5 | 25.2 | 2.66 |
| sactick: logic | 1 | 1.1 | 0.12 |
| sactick: model | 5 | 22.1 | 2.34 |
| sactick: whole | 10 | 377.7 | 39.92 |
| sactick: fault bias_mirror_uncascoded (model) | 1 | 3.4 | 0.36 |
| sactick: fault bias_startup_sense (bias_startup) | 5 | 0.5 | 0.06 |
| sactick: fault handover_any_edge (logic) | 1 | 0.9 | 0.09 |
| sactick: fault pd_rail_count_skipped (logic) | 1 | 0.8 | 0.09 |
| sactick: fault poly_round_dropped (logic) | 1 | 0.9 | 0.09 |
| sactick: fault rail_load_in_phase (ldo_loop) | 1 | 3.7 | 0.39 |
| core: core_bias | 4 | 0.7 | 0.07 |
| core: core_cro | 4 | 1.7 | 0.18 |
| core: core_hrro | 4 | 2.3 | 0.24 |
| core: core_ldo | 4 | 1.1 | 0.12 |
| core: core_lvlshift | 7 | 6.6 | 0.70 |
| core: core_rro | 4 | 3.3 | 0.35 |
| core: check drc (wall, report.json) |  | 0.8 | 0.08 |
| core: check lvs (wall, report.json) |  | 0.8 | 0.08 |
| core: check pex (wall, report.json) |  | 0.8 | 0.08 |
| sum | | 496.9 | 52.52 |

sum over 2 cores: 248.4 min (lower bound: perfect packing); longest single run 79.6 min
sactick: check faults 3.8 min wall (report.json)
core: check faults 0.4 min wall (report.json)

Scaled to issue 20's day by the whole bench (377.7 against 200.1 core-minutes, 1.89 times), the
sum is about 263 core-minutes, **27.8 step-1 points** against the budget's 18. On two cores that
is about 132 minutes at perfect packing on a day as fast as issue 20's, over the 120; on four,
about 66. The whole bench is 76 % of the sum, its final runs about three quarters of a point's
time (a tt point in `signoff sim` on this day: trims 303 s, the model's point run 123 s, the
final run 1290 s of 1717 s).

## Documents

- [doc/datasheet.md](doc/datasheet.md): pins, production trim, calibration time, every row of the
  specification with its figure, and the characterisation.
- [doc/design_review.rst](doc/design_review.rst): each fault found in the plan and in the
  reviews, its fix and the run that answers it.
- [doc/failures.md](doc/failures.md): each design failure met, with its cause and fix.
- [signoff/pending](signoff/pending): every row not met and every part not built yet.
