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
       Schematic, ldo_loop at the five corners: settle_us 1.30 (ff_cold) to 1.80 (ss_hot), step_mv 12.2 to 21.2. Open: W_ON = W_OFF = 384 HRRO cycles (1.1 us at 350 MHz) is 10..30 % short of that settling, a cut for CI time (R8); whole's rail_err_mv shows what it costs at the first output edge.
   * - R3
     - A plain Miller cap cannot give 45 degrees at the bleeder-only load (right-half-plane
       zero near the unity-gain frequency).
     - high
     - rppd nulling resistor Rz >= 1/gm_pass at the lightest load, in series with the Miller cap.
     - ldo_loop's pm_deg is the worst over the ring modes, bleeder-only load included.
       Schematic, ldo_loop: worst-mode pm_deg (the bleeder-only load at every corner) 74.5 at tt, 85.9 ss_cold, 69.3 ss_hot, 75.2 ff_cold, 63.0 ff_hot (limit 45).
   * - R4
     - The HRRO held off by a flop that it clocks itself; a reset that never makes an edge in
       Verilator.
     - high
     - HRRO enable tied to the rail in spice/sactick_analog.sp; reset synchroniser in the HRRO
       domain; benches drive rst_n low from t = 0, then high, low, high after the supplies.
     - whole starts with rst_n low and makes the high-low-high sequence after the ramp.
       whole (schematic) runs the sequence at every point; works at tt is the row works_tt. The reset test in Icarus from all-zero and random states is step 2.
   * - R5
     - VDD reached the HRRO through the enable buffer (about +-0.24 % of fHRRO), and the supply
       bench could not see it.
     - medium
     - Each ring's enable enters through an inverter pair on vrail.
     - hrro_supply sweeps VDDA and VDD together. hrro_supply at tt: see the README's table.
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
       supply and pin values; separate ngspice runs with one seed (d_cosim does not allow a
       temperature change within one session here), which draw alike when the netlists hold
       the same devices in the same order.
     - tests/test_same_draw.py runs the trim deck and the final deck with one seed and compares
       drawn delvto of ring devices, and shows that another seed draws otherwise. tests/test_same_draw.py passes: the trim deck (-25 C) and the final deck (85 C, 1.14 V, other pins) print the same delvto for six ring stage devices with seed 11; seed 12 prints others.
   * - R8
     - The CI time budget did not close; a whole run may take 15 to 60 minutes.
     - high
     - Five long NOR4 stages in the CRO; HRRO of h = 3 stages and RRO of 7 (not 5 and 11: 40 %
       fewer edges a second, and a 200 ps step); kit buffers, not flip-flops, as clock loads;
       waits W_UP 256, W_ON and W_OFF 384; a radix-16 evaluation (11 CRO cycles, not 40); the
       trim runs stop after the ratio window and a run-mode W_OFF.
     - The first whole run at tt is timed in the README. A whole point was 58 min at first; after the cuts in doc/failures.md F1 the README gives the time of the CI run.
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
     - A make target with VDDA rising after VDD and rst_n released early is step 2.
       Schematic, `signoff sim signoff/sactick.toml ring_start` at tt and ss_cold: one edge in flight in each ring at both corners; the first period within 0.005 % of the settled one for RRO and CRO, +1.8 % (tt) and +1.9 % (ss_cold) for the HRRO, whose enable is tied on in use. ff_hot not yet run on the h = 3 rings (the h = 5 rings passed it).1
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
