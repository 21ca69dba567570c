# Sactick datasheet

Self-calibrating 1 MHz clock reference for IHP SG13G2, for low-power wireless sensor-node chips.
No crystal: after each power-up the clock measures its own temperature as the frequency ratio of
two ring oscillators and sets the divider of a third ring from a quadratic trimmed in production.
±1.5 % from -25 to 125 C after calibration on 1.14 to 1.26 V (the specification; see "Every row of
the specification" for what was shown and how).

**Where the figures come from.** Each figure names its run, and says whether it comes from the
model (model/, the model bench), the schematic or the extracted layout. "Extracted" means the
drawn core (RRO, HRRO, CRO and the level shifter) simulated from its extracted netlist (Magic,
capacitance only) with the bias and the regulator as schematics; every transistor-level row of
the specification runs so. The bias and the regulator are drawn too and judged alone on their
extracted netlists (signoff/core.toml; section 6, "The drawn bias and regulator"), but the whole
circuit's benches simulate their schematics, which lost their estimated wire loads once drawn
(their extracted netlists cost 2.4 to 2.8 times as long a time step: doc/failures.md F26). The
runs:

- **[CI]**: issue 20's `.ci/run` on a clean clone of commit ed25e93 with an empty HOME,
  2026-12-26 (8 cores, SIGNOFF_JOBS=6, 4246 s wall; signoff/core.toml SIGNOFF PASS,
  signoff/sactick.toml SIGNOFF OPEN, spec 32 of 33 with the one miss (i_vdd_run) under
  signoff/pending, faults 6 of 6): `signoff run signoff/sactick.toml` and `signoff run
  signoff/core.toml`; figures from their values.csv and run logs (build/signoff/*/spec/). Later
  commits: documents, 85a1f8e (one reader for timestep.inc's parameters in
  benches/whole_decks.py) and 0705515 (a test and comments); every deck byte for byte the same.
  Issues 23 and 26 (728f214 to 1a59c62: a substrate tie in the drawn bias's core row, CI's
  scheduling, an own row of the constant load) changed no deck; their CI run (`.ci/run` on a
  clean clone of 1a59c62, 2026-12-27, 6873 s) read every figure of section 5 the same at the
  printed digit.
- **[CI4]**: step 4's CI run (clean clone of commit b51f86b, 2026-12-24), kept only where this
  step did not run the same thing again, and said so.
- **[CI3]**: step 3's CI run (clean clone of commit ba54669, 2026-12-24, SIGNOFF PASS on both),
  before the constant load, the new logic and the fine step control; its figures are kept only
  where step 4 did not run the same thing again, and say so.
- **[temp-skew]**: `make temp-skew`, 2026-12-24: the whole bench at ss and ff at 0 and 85 C, and
  the model bench at ss_cold and ff_cold, through `signoff sim` (build/temp_skew/summary.txt).
  The flow bench's power step: a gate-level Icarus run of the routed netlist with the kit's cell
  models dumps each mode's activity, read by OpenROAD's report_power with the routed parasitics.
- **[clk-out]**: `make clk-out`, 2026-12-24: benches/clk_out_edge.sp at tt, ss_cold and ff_hot
  through `signoff sim` (kit cells, schematic).
- **[converge]**, **[supply-order]**, **[trim-check]**: the recorded runs of step 2 (README).

Every transistor figure holds for these loads on the ring clocks that the analog top hands to
the logic, each driven by its level shifter's clock driver (sg13g2_buf_2 on VDD;
benches/clk_loads.inc): clk_hrro four clock pins (two sg13g2_dfrbpq_1, two sg13g2_lgcp_1,
15.4 fF) with 23 fF of routed net and 10 fF from the analog top to the logic; clk_rro and clk_cro
the root sg13g2_buf_4 of a clock tree (3.7 fF) with 9.8 and 30.2 fF of routed net and the same
10 fF.

Every transistor figure is simulated with the step control of benches/timestep.inc: a 200 ps
cap (trtol 15 in the whole bench's and the model bench's decks), and a fine truncation-error
control (chgtol 3e-17, trtol 7) inside every window where an HRRO frequency is read
(hrro_supply's windows too, since step 5: doc/failures.md F31). With chgtol 1e-17 the whole
bench's HRRO read within 0.1 % of a 50 ps step at -25, 27 and 125 C with no period locked to the
step (README, `make converge`; doc/failures.md F17); 3e-17, taken in issue 20 for CI's time,
read 0.10 % under a 25 ps step where 1e-17 read 0.077 % (a scratch window at tt 50 C,
doc/failures.md F36). Step 3's figures, at the cap alone, read the HRRO 0.7..0.95 % low and
locked it at -25 C (F14).

## Contents

1. What it is, and its pins
2. How it runs (power-up, calibration, run mode)
3. Production trim, step by step
4. Calibration time at k = 6 and k = 10, and what k buys
5. Every row of the specification
6. Characterisation: currents, duty, start-up, clk_out edges, accuracy against temperature,
   uncompensated drift, jitter, area
7. Plots

## 1. What it is, and its pins

```
 VDDA ─ bias (beta multiplier, rppd) ─ ldo (rail 0.70 V) ─┬ RRO  (7 inverter stages) ─┐
                                                           ├ CRO  (5 NOR4 stages)      ├ 3 level shifters (VDDA), ─┐
                                                           │                           │ each with a clock driver  │
                                                           │                           │ (sg13g2_buf_2 on VDD)     │
                                                           └ HRRO (3 stages, ~320 MHz) ┘                           │
 VDD ─ sactick_logic: ratio counter, shift-and-add quadratic, period divider, sequencer ◄───────────────────────────┘
```

| pin | direction | supply | description |
|---|---|---|---|
| VDDA | supply | | analog supply, 1.14..1.26 V: bias, regulator (the rings' 0.70 V rail), level shifters |
| VDD | supply | | logic supply, 1.14..1.26 V (sg13g2_stdcell): the logic and the level shifters' three clock drivers (sg13g2_buf_2), which drive the logic's clock pins; characterised with VDD = VDDA |
| VSS | ground | | |
| pd | in | VDD | power-down, active high, asynchronous. While high: the resets of all three clock domains held, the clocks stopped, clk_out, cal_done, cal_fault, en_rro, en_cro and recal_busy low, code and n_count 0; a recal_req edge is dropped. On release: 1024 HRRO edges (the rail-up count, rtl/rail_wait.sv), the HRRO domain's two-flop synchroniser, then the power-up sequence (W_UP, a calibration). **The analog part does not power down yet** (section 2, "Power-down"). If pd is released while rst_n is low, rst_n's release starts the power-up sequence as after a reset, with no rail-up count: hold rst_n low no longer than the rail takes to rise. |
| rst_n | in | VDD | asynchronous reset, active low; released through a two-flop synchroniser on the HRRO clock. Hold it low until VDDA and VDD are both within 1.14..1.26 V. A low pulse at any time stops the rings and starts a new calibration. |
| cal_k10 | in | VDD | 1: the count window is 2^10 CRO periods; 0: 2^6. Sampled when the window opens. |
| c2[31:0] | in | VDD | quadratic coefficient, two's complement, LSB 2^-40. Sampled when the window opens. |
| c1[31:0] | in | VDD | linear coefficient, two's complement, LSB 2^-24 |
| c0[31:0] | in | VDD | constant, two's complement, LSB 2^-8 |
| clk_out | out | VDD | the 1 MHz clock: fHRRO / code, high floor(code/2) HRRO periods, low ceil(code/2); low until cal_done; starts with a full period. Leaves through a kit buffer (sg13g2_buf_1). |
| cal_done | out | VDD | rises with the first full output period |
| cal_fault | out | VDD | sticky until reset: the code had to be clamped to 128..1023, N < 2048 (a count that makes no sense), or the watchdog ended a calibration whose CRO never finished (2^18 HRRO periods after the window opened; clk_out then runs on c0 alone, rounded and clamped) |
| n_count[15:0] | out | VDD | N: the RRO count of the last calibration on the k = 10 scale (k = 6 counts times 16); 0 after a watchdog event. Valid when cal_done is high. |
| code[9:0] | out | VDD | the divider code M, 128..1023. Valid when cal_done is high; after a recalibration it changes on the HRRO edge of the hand-over. |
| recal_sel[1:0] | in | VDD | 0: calibrate at power-up only (the specification's behaviour); 1, 2, 3: also every 2^10, 2^14, 2^18 output periods (about 1 ms, 16 ms, 262 ms at 1 MHz). Synchronised on clk_out. |
| recal_req | in | VDD | a rising edge asks for one recalibration now; its edge is caught by a flip-flop that the pin clocks and synchronised on clk_out. Counted only while cal_done is high and recal_busy low, else ignored (never queued). |
| recal_busy | out | VDD | high from the clk_out edge that starts a recalibration (the third rising edge after a request, or the interval's expiry) until the rising edge of clk_out from which the new code is in use |

Bad input: a code outside 128..1023 is clamped and flagged; N below 2048 is flagged; a ring that
never starts (the CRO) ends in the watchdog with cal_fault high and clk_out still running on c0;
clk_out never runs faster than fHRRO/128. The logic's own bench runs each of these cases (logic
bench, [CI]: 285 cases, 0 failures).

## 2. How it runs

1. Power-up: the bias starts, the regulator brings the ring rail to about 0.70 V (0.64 V ff_cold
   .. 0.78 V ss_cold: the rail tracks process, ldo_loop [CI]), and the HRRO runs whenever the
   rail is up (its enable is tied on inside the analog top).
2. rst_n released: W_UP = 768 HRRO periods for the bias and rail, then RRO and CRO are enabled;
   W_ON = 224 periods for the rail to recover; then the window: the CRO counts 2^k periods while
   the RRO's edges are counted through a synchronised gate. N = 1024 fRRO/fCRO on the k = 10 scale.
3. On the CRO clock the logic evaluates M' = (c2 N + c1) N + c0 by shift and add, rounds it
   (half up) to the code M and clamps it to 128..1023 (cal_fault where it had to).
4. RRO and CRO stop; W_OFF = 224 HRRO periods for the rail; then clk_out = fHRRO / M, and cal_done
   rises with the first full period. In run mode only the HRRO, its level shifter, the bias, the
   regulator and the constant load draw from VDDA; the HRRO's clock driver draws from VDD.

The waits are counted in HRRO periods (rtl/sactick_pkg.sv); each is 1.5 to 1.7 times the most
that its step of the rail took to settle to 0.25 mV (0.1 % of fHRRO) at the five corners
(ldo_loop, extracted rings, step 2).

### Power-down (pd)

Step 5's power-down is built on its logic side only. pd high asserts the resets of the HRRO, RRO
and CRO domains at once and shuts the sequencer's clock gate: the logic's clocks stop, every
output is low and a recalibration request is dropped. The logic's VDD current in power-down is
585.3 nA at typical (the flow bench's power step with pd high and every ring stopped, typical
Liberty; i_vdd_pd_na, [CI]), within the 950 nA that the logic may take of VDDA + VDD ≤ 1 uA
(design review Q3). On pd's release the HRRO domain's reset waits for 1024 HRRO edges counted by
a ripple counter that pd clears and that cannot lock (rtl/rail_wait.sv), then its two-flop
synchroniser, because the level shifter passes runt edges while the rail rises (design review
Q5); then W_UP = 768 HRRO periods and a calibration. From pd's release to the first clk_out edge
at k = 6: 1024 + 2 + 768 + 224 HRRO periods, about 83 CRO periods for the window and the
arithmetic, W_OFF = 224 and one output period: about 17.4 us at tt (the logic's exact counts at
the HRRO and CRO frequencies of the tt point), plus the time that the rings take to restart.
**Not built in this product:** the analog side (the bias's start-up and mirrors, the regulator's
pass device and the shifters switched off, the rail pulled to VSS: VDDA current ≤ 50 nA asked)
and its bench of i_pd_na, t_rail_us and t_wake_us are a first cut on branch s5_pd_analog; with
pd high today the analog part keeps drawing its running current (about 30 uA from VDDA) and the
HRRO keeps running, only the logic stops.

### Tracking recalibration (recal_sel, recal_req)

The code computed at power-up holds only at the temperature of power-up: uncompensated, the output
moves by about -0.04 %/C at tt (6.31 % over -25..125 C, "Uncompensated drift"), so a part that
warms by 60 C would be about 2.5 % off. A recalibration measures again while clk_out keeps running on
the old code, and hands the new code over at a rising edge of clk_out:

1. go: a rising edge of clk_out, the first of each interval (recal_sel = 1, 2, 3: rise
   1 + j·2^10, 2^14, 2^18 after the first), or the third rising edge after a rising edge of
   recal_req. recal_busy rises on it.
2. RRO and CRO start one HRRO edge after go; W_ON; the window of 2^k CRO periods; the
   arithmetic; the rings stop; W_OFF. In a recalibration the sequencer counts its waits in
   ticks of the divider's prescaler (every 16th HRRO edge), so each wait is its product value
   (W_ON = W_OFF = 224 HRRO periods) or up to 16 periods longer, never shorter, and the
   sequencer's registers do not take the full-rate clock while clk_out runs. The constant load
   (spice/rail_load.sp) runs whenever RRO and CRO are stopped, so the regulator sees one load in
   both modes and the rail, which the HRRO runs on, does not move with them.
3. Hand-over: the new code is used from the first rising edge of clk_out that the divider arms
   after that (22..37 HRRO periods after W_OFF at the soonest, at most one output period later).
   code changes and recal_busy falls on that HRRO edge. Every output period is exactly M_old or
   M_new HRRO periods (high floor(M/2), low ceil(M/2)): none mixes two codes, none is shorter
   than min(M_old, M_new).
4. A recalibration that ends in a fault (the code clamped, N below 2048, the watchdog) keeps the
   old code and sets cal_fault; n_count shows the latest count (0 after the watchdog). rst_n
   restarts everything as after power-up.

From go to the hand-over: 12.2 us at k = 6 and 132.2 us at k = 10 (on average over the ticks'
alignment) at the model's typical
frequencies (HRRO 320 MHz, CRO 8.0 MHz, M = 320; flow/flow.py's recal_time_s from the logic's
cycle counts). The logic's cycle-by-cycle behaviour is in rtl/sactick_logic.sv's header and is
checked case by case by the logic bench (make logic).

## 3. Production trim, step by step

The coefficients are a per-part (per-corner) fit through three temperatures; the reference
paper's compensation mapper does the same with its own polynomial (section III-C).

1. At -25 C, with VDDA = VDD = 1.2 V: set c2 = 0, c1 = 0, c0 = 256·2^8 (code 256), cal_k10 = 1.
2. Hold rst_n low until both supplies are up, then release it. Wait for cal_done.
3. Read N-25 from n_count. Measure f(clk_out) over many periods (at least 1 ms): fHRRO = 256·f(clk_out).
4. Repeat at 50 C and at 125 C: (N50, fHRRO,50), (N125, fHRRO,125).
5. Fit the exact quadratic m(N) = a2 N² + a1 N + a0 through the three points (N_i, fHRRO,i / 1 MHz)
   (model/sactick_model.py, fit_quadratic, centred on the middle count).
6. Quantise: c2 = round(a2·2^40), c1 = round(a1·2^24), c0 = round(a0·2^8), each a 32-bit two's
   complement value; a coefficient that does not fit is a failed trim, not a wrap
   (sactick_model.quantise raises TrimRangeError).
7. Store c2, c1, c0 in the part's non-volatile memory and drive the pins from it.

The benches emulate this trim on the same netlist and mismatch sample: N from the RRO and CRO
frequencies on a settled rail in calibration mode (N = round(1024 R), what a k = 10 count gives
within one count), fHRRO in run mode on a settled rail (benches/whole.py, trim runs; the model
bench on its ring table).

## 4. Calibration time, and what k buys

From rst_n's release: W_UP + W_ON (992 HRRO periods, 3.1 us at 320 MHz), the window (2^k CRO
periods), the arithmetic (11 CRO periods), W_OFF (224 HRRO periods, 0.7 us), then the first
output period (1 us). The CRO runs at 7.0..9.6 MHz over process and temperature (model bench,
[CI]: 8.28 MHz at tt 25 C):

| | k = 6 | k = 10 |
|---|---|---|
| window, tt 25 C | 64 / 8.28 MHz = 7.7 us | 1024 / 8.28 MHz = 124 us |
| from the supply ramp's start to the first clk_out edge, tt 27 C | 14.4 us (whole, [CI], t_first_out_us; a 0.6 us ramp and the rst_n sequence included) | about 130 us (the k = 6 figure plus 960 CRO periods at 8.28 MHz; not simulated) |
| longest (CRO at 7.10 MHz, ss, 125 C) | 9.0 us window | 144 us window |
| the count's error term, worst over -25..125 C and 1.14..1.26 V (model bench, [CI]) | 0.143 % tt, 0.156 % ss, 0.088 % ff | 0.007 % tt, 0.010 % ss, 0.006 % ff |

k = 6 counts 64 CRO periods, so N moves in steps of 16 on the k = 10 scale, one step being
about 0.09 % of N; through the quadratic's slope that is up to 0.18 % of the output (the count
term). k = 10 cuts it sixteen-fold for a window sixteen times longer (about 0.12 ms more at
start-up). The integer divider's step (up to 0.17 %) and the quadratic's residue (up to 0.62 %)
are the same for both; the model bench's worst figure over the range ([CI]) is 0.450 / 0.565 %
(k = 10 / 6) at tt, 0.683 / 0.683 % at ss and 0.480 / 0.480 % at ff: at k = 6 a point may land
on the next code (model_curves.csv).

## 5. Every row of the specification

Limits are those of the specification (lock/signoff/sactick.limits.toml, committed as
signoff/sactick.limits.toml); figures from [CI] unless the row says otherwise.

| row | limit | figure | kind |
|---|---|---|---|
| Model, k = 10, -25..125 C, 1.14..1.26 V, every process corner (acc_model_k10) | ±1.5 % | 0.450 % tt, 0.683 % ss, 0.480 % ff (worst over 7 temperatures and 3 supplies) | model |
| Transistors, tt, 1.2 V, k = 6, 0 and 85 C (acc_tt_0_85) | ±1.0 % | 0.240 % at 0 C, 0.121 % at 85 C | extracted |
| Transistors, every corner, k = 6 (acc_corners) | ±2.0 % | 0.327 % tt, 0.549 % ss_cold, 0.060 % ss_hot, 0.074 % ff_cold, 0.212 % ff_hot | extracted |
| Transistors, tt, 27 C: HRRO change over 1.14..1.26 V (hrro_supply) | ±0.75 % | 0.208 % (-0.21 % at 1.14 V, +0.08 % at 1.26 V; the rail settled within 3 uV in each window) | extracted |
| Regulator phase margin, every corner, with its decoupling and ring load (ldo_pm) | ≥ 45° | 71.7° tt, 83.3° ss_cold, 71.0° ss_hot, 69.4° ff_cold, 60.7° ff_hot (worst of the loads once the rail is up; the bleeder alone, a load only below regulation, 20.3° at ff_hot: design review, constant load); the drawn regulator alone 52.2° at ff_hot (section 6) | schematic regulator, extracted rings |
| Bias current to 95 % after a 10 us ramp from zero, every corner (bias_startup) and over 5 mismatch samples (bias_startup_mc) | ≤ 5 us | 0 .. 0.365 us (ss_cold); 0 us in every sample | schematic |
| VDDA current once calibrated, tt (idd_analog) | ≤ 32 uA | 30.50 uA (the HRRO's clock pins as the kit's cells behind its clock driver, hrro_supply: 30.41 uA) | extracted |
| The whole circuit calibrates and gives three periods near 1 MHz (works_tt, works_corners) | 1 | 1 at tt and at the five corners | extracted |
| Mismatch, k = 6, own trim each (acc_mc) | ±2.0 % | 0.147 %, 0.192 %, 0.022 % (three fixed-seed samples at tt) | extracted |
| Model against transistors on output frequency (model_agrees) | ±0.5 % | 0.000 .. 0.023 % at the ten points (five corners, tt at 0 and 85 C, three samples) | model against extracted |
| Logic: self-checking bench (logic_bench) | 0 failures | 0 of 2.35·10^8 checks over 285 cases | RTL |
| Logic: unknown outputs after reset in Icarus (logic_reset) | 0 | 0 (28,822 samples) | RTL |
| Logic after the stock OpenROAD flow: setup slack, slow and fast corners, 5 % derate (flow_setup) | ≥ 0 ns | 0.014 ns (the ring clocks driven by sg13g2_buf_2 with 10 fF on each port) | routed |
| the same, hold slack (flow_hold) | ≥ 0 ns | 0.051 ns | routed |
| routing and DRC violations (flow_routed) | 0 | 0 (routing DRC, antenna, slew, capacitance and fanout) | routed |
| Stretch: model, k = 10, 1.2 V (acc_model_1v2) | ±0.5 % | 0.305 % tt, 0.471 % ss, 0.116 % ff | model |
| Stretch: rms period jitter, an estimate from .noise (jitter) | ≤ 5 ns | 1.34 ns tt, 1.33 ss_cold, 1.29 ss_hot, 1.26 ff_cold, 1.06 ff_hot (estimate) | model |
| Stretch: uncompensated drift, -25..125 C, code held at its 50 C value, peak to peak (drift_uncompensated) | reported | 6.31 % tt, 11.85 % ss, 2.54 % ff | model |

The project's own rows (signoff/sactick.toml and signoff/core.toml), [CI]: the rail within
0.25 mV of its settled value when the window opens and at the first output edge (at most
0.0026 mV and 0.060 mV); one edge in flight in each ring started from its enable on the real
rail, five corners; the rail's move from VDDA 1.20 V to either end at most 0.7 mV (0.564 mV tt,
model bench); S = |Δln fHRRO| / |Δln R| at most 2 (0.984 tt, 1.862 ss, 0.097 ff, model bench;
2.027 at ss in [CI4], doc/failures.md F21); the settled rails of run and calibration mode at most
0.4 mV apart (0.017..0.161 mV, five corners); a recalibration's output periods within 0.15 %
(0.036 % ss_cold, 0.063 % ff_hot) with the code handed over at a rising edge (recal_ok 1 at both:
336 to 341 and 354 to 365); the VDDA current in run mode at most 32 uA with the ring clocks
loaded by the logic's clock pins as the kit's cells (idd_analog_pins, hrro_supply: 30.41 uA; the
clock drivers' VDD 25.6 uA); the logic's VDD current while recalibrating at most 500 uA
(358.1 uA) and powered down at most 950 nA (585.3 nA); each drawn block's frequency band, mode
and the level shifter's pulse width at the HRRO clock's four pins behind its clock driver
(lvlshift_pw: 394 ps of margin over the kit's Liberty minimum at ss_cold, 633 tt, 689 ff_cold,
626 ff_hot; lvlshift_pw_mc 195, 490 and 435 ps over three samples at ss_cold), the drawn bias's
current (0.684..1.447 uA) and the drawn regulator's rail (0.646..0.777 V) and phase margin (at
least 52.2°) (DRC 0, LVS match in all six cells; the kit's latch-up rule LU.b, outside
signoff's deck, met in all six by tests/test_latchup.py: N+ Activ at most 14.94 um from a
substrate tie, in the bias; README, "Known issues").
Missed and under signoff/pending: the logic's run-mode VDD current at most 60 uA (**115.2 uA**:
doc/failures.md G2, G3, FL11).

## 6. Characterisation

### Supply currents

| | tt 27 C | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| VDDA, running (three output periods) | 30.50 uA | 29.18 | 30.72 | 33.36 | 39.08 | whole, [CI], extracted |
| VDDA, calibrating (over the count window) | 34.43 uA | 32.74 | 33.76 | 38.47 | 44.08 | whole, [CI], extracted |
| VDD, the three clock drivers of the analog top into the logic's clock pins, running | 24.47 uA | 25.57 | 22.82 | 26.35 | 26.70 | whole, [CI], extracted (the pins as their capacitance; with the pins as the kit's cells 25.6 uA at tt, hrro_supply) |
| VDD, the same, calibrating | 32.56 uA | 33.51 | 29.32 | 34.95 | 36.83 | whole, [CI], extracted |
| of which the constant load (runs while RRO and CRO are stopped) | 6.42 uA | | | | | model bench's block run, tt 27 C (branch s4_analog) |
| VDD, the logic, run mode (gate-level activity, typical Liberty corrected as FL4) | 115.2 uA (320 MHz HRRO) | | | 144.1 uA (fast Liberty) | | flow bench's power step, [CI], routed layout |
| VDD, the logic, recalibrating in run mode | 358.1 uA (HRRO 320, RRO 140, CRO 8.0 MHz) | | | | | flow bench's power step, [CI], routed layout |
| VDD, the logic, powered down (pd high, every ring stopped: leakage) | 585.3 nA | | | | | flow bench's power step, [CI], routed layout |
| the whole IP, VDDA + VDD, running | 170 uA | | | | | the lines above, tt |
| the whole IP, VDDA + VDD, calibrating | 425 uA | | | | | the lines above, tt |

The specification holds the VDDA current at tt only (idd_analog, 32 uA); at ff_hot it is 39.1 uA.
The clock drivers take from VDD what the logic's clock pins and their wire draw at each ring's
frequency (in run mode, with RRO and CRO stopped, nearly all of it the HRRO's); VDDA charges only
their inputs (doc/failures.md F32).
The constant load costs 6.4 uA of VDDA in run mode; the bleeder came down from 3.7 to 1.0 uA to
pay for it (the lightest load once the rail is up is no longer the bleeder alone).

Average VDD current of the logic with tracking recalibration (the flow bench's power step, [CI]:
I = I_run + (I_cal - I_run) t_recal / (2^N M / fHRRO), at fHRRO 320 MHz, fCRO 8.0 MHz, M = 320;
t_recal from the logic's cycle counts, 12.2 us at k = 6 and 132.2 us at k = 10; I_cal charged
over the whole recalibration, so an upper bound):

| | recal_sel = 1 (every 2^10 periods) | 2 (2^14) | 3 (2^18) |
|---|---|---|---|
| k = 6 | 118.1 uA | 115.4 uA | 115.2 uA |
| k = 10 | 146.6 uA | 117.2 uA | 115.3 uA |

The logic's VDD current is still the product's largest, four times the analog part. In run mode
two flip-flops take the free HRRO clock (the prescaler's first stage, 17 uA, and the one that
places clk_out's edges, 7.4 uA); the later prescaler stages run on a chain of the kit's clock
gates at fHRRO/2 .. /16, the sequencer behind its own gates; no clock tree and no insertion-delay
buffers on the HRRO clock. The step's budget of 60 uA is not met (doc/failures.md G2, G3: the
first stages and their gates alone draw about 73 uA). Step 3 drew 394 uA in run mode and
1459 uA calibrating. The figures read the kit's Liberty without the flip-flops' unconditional
internal-power groups, which OpenSTA adds on top of the conditional ones (doc/failures.md FL4);
as OpenSTA reads the kit's Liberty unchanged they are 151.1 uA (run, tt), 187.7 uA (run, fast)
and 544.2 uA (recalibrating).

### Output

| | figure | source |
|---|---|---|
| duty cycle | 49.84 .. 50.00 % over the ten whole points of [CI]; 49.843 .. 49.850 % at tt 27 C (code 325: high 162, low 163 HRRO periods) | whole, extracted |
| start-up, supply ramp start to the first clk_out edge, k = 6 | 14.4 us at tt 27 C (12.5 us ff_cold .. 16.4 us ss_hot over the five corners) | whole, [CI], extracted |
| clk_out rise / fall (10..90 %) into 10 fF, kit buffer sg13g2_buf_1 on VDD | 73 / 57 ps tt; 101 / 80 ps ss_cold; 54 / 48 ps ff_hot | [clk-out], schematic |
| the same into 50 fF | 307 / 224 ps tt; 432 / 322 ps ss_cold; 216 / 186 ps ff_hot | [clk-out], schematic |
| divider step (one code) | 0.30 % at code 330 .. 0.35 % at code 290 | design |

### Accuracy against temperature

The model bench (model/, benches/model.py) makes its own ring table at each process corner:
the bias and regulator's rail at DC at each mode's load (7 temperatures from -25 to 125 C, VDDA =
VDD at 1.14, 1.20 and 1.26 V), the rings on that rail in block runs at the same 200 ps step, then
the production trim at -25, 50 and 125 C on the table, the count's quantisation at k = 10 and 6,
the quadratic's residue, the coefficients' rounding and the integer divider. Worst |error| over
the table, [CI]:

| process | k = 10, all supplies | k = 10, 1.2 V | k = 6, all supplies | residue | count k = 6 / k = 10 | divider | rail line (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.450 % | 0.305 % | 0.565 % | 0.402 % | 0.143 / 0.007 % | 0.152 % | 0.564 |
| ss | 0.683 % | 0.471 % | 0.683 % | 0.617 % | 0.156 / 0.010 % | 0.166 % | 0.707 |
| ff | 0.480 % | 0.116 % | 0.480 % | 0.352 % | 0.088 / 0.006 % | 0.140 % | 0.474 |

Transistor points beside the model at the same temperature and supply (k = 6; the model gives the
two codes that the two possible counts can give; signed error of the mean of three periods).
**This table is step 3's** ([CI3], [temp-skew]): the HRRO at the 200 ps cap alone, before the
constant load and the fine step control of W1; the whole points of steps 4 and 5 are in section 5
(err_pct 0.022..0.549 % at the ten points of [CI], each within 0.023 % of its own model point) and
were not laid beside the model's curves again:

| point | transistors (whole) | model, k = 6 | run |
|---|---|---|---|
| tt, 0 C, 1.2 V | +0.623 % (err_pct 0.628) | +0.068 / +0.374 % | [CI3] |
| tt, 27 C, 1.2 V | +0.441 % | not on the model's grid (25 C: +0.253 %) | [CI3] |
| tt, 85 C, 1.2 V | -0.253 % | -0.250 % | [CI3] |
| ss, -25 C, 1.14 V | +0.100 % (fHRRO locked at 333.33 MHz, F14) | -0.197 % | [CI3] |
| ss, 125 C, 1.14 V | -0.268 % | -0.271 % | [CI3] |
| ff, -25 C, 1.26 V | +0.116 % | +0.147 % | [CI3] |
| ff, 125 C, 1.26 V | +0.254 % | +0.260 / -0.029 % | [CI3] |
| ss, 0 C, 1.14 V | -0.804 % (err_pct 0.805; agree_pct 0.254) | -0.187 % | [temp-skew] |
| ss, 85 C, 1.14 V | -0.416 % (err_pct 0.425; agree_pct 0.035) | -0.443 / -0.108 % | [temp-skew] |
| ff, 0 C, 1.26 V | +0.328 % (err_pct 0.337; agree_pct 0.032) | +0.345 % | [temp-skew] |
| ff, 85 C, 1.26 V | +0.129 % (err_pct 0.131; agree_pct 0.029) | +0.132 % | [temp-skew] |

Where the model's grid holds the whole bench's point, the transistors land within 0.05 % of one of
the model's two codes, except where the whole bench's HRRO locks its period to fifteen 200 ps steps
(333.33 MHz; doc/failures.md F14): at ss -25 C the final run itself reads 333.33 MHz (+0.100 %
against the model's -0.197 %), and at tt 0 C and ss 0 C the -25 C trim point does (0.7 % below
the model's unlocked 335.6 MHz at tt, 0.5 % above its 331.7 MHz at ss), which bends the fitted
quadratic at 0 C (the residue's share at ss 0 C is -0.63 %, from whole's own decomposition). The
model's table does not lock there. Each whole point's own model prediction, from a block run at
that very point (model_agrees), agreed within 0.07 % at the ten points of [CI3] (at tt 0 C the run's
count was 16.2 counts above the model's 1024 R and the model took its own N, with the same code);
at ss 0 C ([temp-skew]) the run's count fell 16.9 counts below the model's 1024 R, one raw count
and a little more, so the model took its own N and its code differs by one (agree_pct 0.254 %,
within the 0.5 % of the row; design review R10 and S2 are this case).

[temp-skew] ran on the working tree of commit 7df8550, before the trim windows were cut (fHRRO
over 0.3 us, R over five CRO periods); the CI points above ran with the cut windows (0.1 us
since issue 20, three periods).

### Uncompensated drift

With the code held at its 50 C value (1.2 V), the output moves over -25..125 C by 6.31 % peak to
peak at tt, 11.85 % at ss and 2.54 % at ff (model bench, [CI]): the HRRO falls 5.9 % from -25 to
125 C at tt (339.3 to 319.3 MHz at 1.2 V, its ring table). The calibration takes this out to the figures above.

### Period jitter (an estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
an **estimate** from .noise (model/jitter.py, in the model bench): each of the HRRO's six
transitions a period moves by the stage's integrated output noise at its trip point over its
slope (after McNeill, "Jitter in ring oscillators", IEEE JSSC 1997, and Hajimiri, Limotyrakis and
Lee, IEEE JSSC 1999), accumulated as the square root of the M HRRO periods of one output period;
and the rail's noise (bias and regulator, .noise of the rail, rppd resistors included: they make
19.6 % of it at tt), which moves fHRRO by beta_H = dln f/dln V and is correlated over the M
periods, taken through the period's sinc window.

| corner | jitter (estimate) | stage part | rail part | largest rail contributors |
|---|---|---|---|---|
| tt 27 C | 1.34 ns rms | 0.16 ns | 1.33 ns | bias mirror PMOS 43 %, regulator reference PMOS 16 %, bias rppd 15 % |
| ss_cold | 1.33 ns | 0.12 ns | 1.32 ns | |
| ss_hot | 1.29 ns | 0.18 ns | 1.28 ns | |
| ff_cold | 1.26 ns | 0.15 ns | 1.25 ns | |
| ff_hot | 1.06 ns | 0.19 ns | 1.04 ns | |

The reference paper measured 3.66 ns rms for its 200 kHz output (section IV). What the estimate
leaves out: the level shifter, buffers and divider; the rings' own current pulses on the rail;
VDDA's noise; cyclostationary weighting beyond the slope at the trip point (model/jitter.py).

### The drawn bias and regulator

Each block alone on its extracted netlist (signoff/core.toml, [CI]) against its schematic as the
whole circuit's benches simulate it (`signoff sim signoff/core.toml BENCH --corner C --schematic`
on commit 44c9e29, 2026-12-24). core_bias: the bias's branch current through a cascoded consumer
copy (operating point). core_ldo: the regulator with the drawn bias's corner current from ideal
sources and the rings as current sinks (ldo_loop's run, calibration and HRRO-alone currents);
the rail at the run-mode load and the worst phase margin of the three loads (loop broken at the
sense input, .ac).

| figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| bias current, extracted (uA; row bias_current 0.6..1.6) | 0.929 | 0.684 | 0.858 | 1.447 |
| bias current, schematic (uA) | 0.929 | 0.684 | 0.861 | 1.447 |
| rail, extracted (V; row ldo_rail 0.625..0.785) | 0.7090 | 0.7766 | 0.6459 | 0.6683 |
| rail, schematic (V) | 0.7089 | 0.7767 | 0.6452 | 0.6684 |
| phase margin, extracted (deg; row ldo_pm_core ≥ 45) | 64.2 | 76.3 | 61.6 | 52.2 |
| phase margin, schematic (deg) | 72.8 | 84.3 | 70.7 | 61.1 |
| unity-gain frequency, extracted (MHz) | 4.52 | 3.75 | 5.56 | 5.35 |
| unity-gain frequency, schematic (MHz) | 4.73 | 3.89 | 5.84 | 5.64 |

The drawing costs the loop 8 to 9 degrees at every corner: the wiring's capacitance on the pass
device's gate, the divider node and the rppd chains' interior nodes (doc/failures.md F24, where
the drawing's first cut read 39.2 deg at ff_hot). Settling, the whole regulator loop with the
real rings (ldo_loop at ff_hot, the corner of the least margin): extracted bias and regulator
(branch s5_draw, `signoff sim signoff/sactick.toml ldo_loop --corner ff_hot`, build/ll_ffh,
2026-12-24) against the schematics ([CI]):

| ldo_loop, ff_hot | extracted | schematic |
|---|---|---|
| start-up to 0.25 mV of the settled rail | 0.353 us (127 HRRO cycles) | 0.342 us (123) |
| start-up time constant | 0.063 us | 0.063 us |
| the rings' enable, to 0.25 mV | 0.062 us | 0.062 us |
| the rings' stop, to 0.25 mV | 0.142 us | 0.141 us |
| the modes' settled rails apart (rail_mode_mv) | 0.154 mV | 0.161 mV |
| run-mode rail | 667.91 mV | 667.78 mV |
| phase margin, worst load | 51.8° | 60.7° |

### Area

| | area | source |
|---|---|---|
| RRO | 104.1 um² | LVS, [CI] (signoff/core.toml) |
| HRRO | 71.2 um² | |
| CRO | 230.2 um² | |
| level shifter with its clock driver (three in the analog top) | 77.3 um² each | |
| drawn core, in all | 637 um² | |
| bias (beta multiplier, ten rppd segments and a dummy at each end) | 5029 um² | LVS, [CI] (signoff/core.toml) |
| regulator (two cap_cmim plates, 40 x 40 and 27 x 27 um; rppd chains of 20, 20 and 3 segments) | 11,430 um² | |
| drawn analog blocks, in all (the three shifters counted) | 17,096 um² | |
| logic: standard cells (4379 cells, the clock gates and repair buffers included, fill not) | 57,981 um² | the stock OpenROAD flow, [CI] |
| logic: the flow's core | 117,247 um² | |
| constant load (rail_load, not drawn; 14 transistors) | | schematic |

## 7. Plots

Made by doc/plots.py (`make plots`) from the runs named on each:

- [accuracy.png](accuracy.png): the output error against temperature at each process, the
  model's curves at 1.14, 1.20 and 1.26 V for k = 10 and 6 (the band between the two counts at
  k = 6), and the whole bench's points: [CI3] (circles) and [temp-skew] (squares). Drawn from
  step 3's CI run's folders (model_curves.csv of each corner's model run, whole's logs) and
  build/temp_skew: a step-3 plot, not redrawn in step 4.
- [whole_run.png](whole_run.png): one whole run at tt, 27 C: the ring rail, en_cro, cal_done and
  clk_out (`SACTICK_KEEP_RAW=1 make run` on the working tree of commit 7df8550, 2026-12-24; its
  final run was the same deck as [CI3]'s tt point: code 320, f_out 1004.4 kHz): a step-3 plot,
  before the constant load and the step control of W1.
- The drawn core: [rro](layout_rro.png), [hrro](layout_hrro.png), [cro](layout_cro.png),
  [lvlshift](layout_lvlshift.png) (layout/png.py).
