Sactick design review table
==========================

Each fault found in the plan (R1..R11, from the plan's review) and each case of the second
review (S1, S2), with its severity, the fix or the reason for none, and the test or run that
answers it. A result names the run that made it and whether it came from the schematic, the
model or an extracted layout. "Step 2" and "step 3" are the next issues of the build (corners,
mismatch, model, logic bench and flow; the drawn core).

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
   * - R2
     - The rail is not settled when the count window opens and when the first output period
       starts: the first period 1 to 5 % fast.
     - high
     - Waits W_ON and W_OFF, counted in HRRO cycles, from the measured settling of the
       calibration-to-run load step (rtl/sactick_logic.sv parameters).
     - ldo_loop prints settle_us and step_mv; whole prints rail_err_mv at the first output edge.
       Schematic, ldo_loop at the five corners: settle_us 1.30 (ff_cold) to 1.80 (ss_hot), step_mv 12.2 to 21.2. Open: W_ON = W_OFF = 384 HRRO cycles (1.1 us at 350 MHz) is 10..30 % short of that settling, a cut for CI time (R8); whole's rail_err_mv at the first output edge, CI run of 2026-12-23: 0.44 to 1.44 mV over the seven points run (target 0.25 mV), while the output error stays at 0.07 to 0.37 %.
   * - R3
     - A plain Miller cap cannot give 45 degrees at the bleeder-only load (right-half-plane
       zero near the unity-gain frequency).
     - high
     - rppd nulling resistor Rz >= 1/gm_pass at the lightest load, in series with the Miller cap.
     - ldo_loop's pm_deg is the worst over the ring modes, bleeder-only load included.
       Schematic, ldo_loop, CI run of 2026-12-23: worst-mode pm_deg (the bleeder-only load at every corner) 74.5 at tt, 85.9 ss_cold, 69.4 ss_hot, 75.2 ff_cold, 62.9 ff_hot (limit 45).
   * - R4
     - The HRRO held off by a flop that it clocks itself; a reset that never makes an edge in
       Verilator.
     - high
     - HRRO enable tied to the rail in spice/sactick_analog.sp; reset synchroniser in the HRRO
       domain; benches drive rst_n low from t = 0, then high, low, high after the supplies.
     - whole starts with rst_n low and makes the high-low-high sequence after the ramp.
       CI run of 2026-12-23 (schematic): the whole bench starts every point with rst_n low and makes the high-low-high sequence; works = 1 at tt, 0 C, 85 C and all five corners. The reset test in Icarus from all-zero and random states is step 2.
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
     - The rings' characterisation prints S at tt (Scratch runs of the h = 3 rings on an ideal 0.70 V rail (/tmp, not committed): S = 0.70 at tt, about 0.04 at ss, 1.43 at ff over -25..125 C (limit 2).); the model bench's s_ratio at
       each process corner is step 2.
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
   * - R9
     - Line regulation credited to the OTA loop, which follows Vref 1:1; a rail change also
       moves R.
     - high
     - Cascoded mirrors and reference source.
     - hrro_supply's dev_pct (See R5.); the model's dlnr_dv is step 2.
   * - R10
     - Model agreement a coin flip at slow corners (the model's N against the run's count).
     - medium
     - The model takes the run's own n_count, and its own N is checked against it within one
       raw count.
     - Not built yet (the model is step 2); model_agrees stands in signoff/pending.
   * - R11
     - The power-up wait shorter than the bias may take; reset released unsynchronised.
     - medium
     - Reset synchroniser in the HRRO domain; W_UP counted in HRRO cycles, which run only once
       the rail (and so the bias) is up; the rst_n rule in the datasheet.
     - `make supply-order` (recorded, not in CI): the whole circuit at ss_cold and ff_cold with
       the specification's 10 us ramp, VDDA 5 us after VDD, rst_n released before VDDA is up,
       judged by err_pct <= 2.0 %. Result: see below (step 2).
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
     - Not built yet: the rule stands in the model's entry of signoff/pending.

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
   * - clock loads in the whole bench
     - each level shifter drives a kit buffer (the root of its clock tree), not a kit
       flip-flop's clock pin: 96 devices fewer for the whole-circuit run (R8); ring_start and
       hrro_supply keep the flip-flops.
     - doc/failures.md F1
   * - regulator reference
     - Vref (diode-connected NMOS and rppd, flat over temperature only near 0.39 V in this kit)
       is multiplied by 1.8 through the divider between vfb and the OTA's input, which is also
       the 2 uA bleeder: vrail = 1.80 Vref. Ports unchanged. The rail tracks process: about
       0.64 V at ff_cold to 0.77 V at ss_cold (ldo_loop's vrail_run_mv).
     - doc/failures.md A1; ldo_loop at the five corners
   * - waits
     - W_UP = 256 (not 2^12), W_ON = W_OFF = 384 HRRO cycles, in rtl/sactick_pkg.sv. W_UP covers
       only the rail's last settling (the HRRO runs only once the rail is up); W_ON and W_OFF
       are short of the measured 1.3..1.8 us settling, for CI time (open, R2).
     - rtl/sactick_pkg.sv
   * - trim emulation of fHRRO
     - measured in run mode after a reset in mid-calibration (rst_n is a pin) stops the RRO and
       CRO and W_OFF HRRO cycles pass, instead of after the full k = 6 window, the arithmetic and
       W_OFF: the same load step and the same wait, a third of the simulated time.
     - benches/whole.py
   * - evaluation
     - radix-16 shift and add, 11 CRO cycles from N to done, not about 40; cal_k10 and the
       coefficients are sampled in the CRO domain on the edge that opens the window.
     - rtl/poly_eval.sv, doc/failures.md L3
   * - d_cosim wrapper
     - four input ports (5 + 3 x 32 bits) instead of one 101-bit vector: ngspice 45's shim takes
       no port over 32 bits. The XSPICE node order is unchanged.
     - doc/failures.md L1
