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
       frequency against the settled one. RESULT_R1
   * - R2
     - The rail is not settled when the count window opens and when the first output period
       starts: the first period 1 to 5 % fast.
     - high
     - Waits W_ON and W_OFF, counted in HRRO cycles, from the measured settling of the
       calibration-to-run load step (rtl/sactick_logic.sv parameters).
     - ldo_loop prints settle_us and step_mv; whole prints rail_err_mv at the first output edge.
       RESULT_R2
   * - R3
     - A plain Miller cap cannot give 45 degrees at the bleeder-only load (right-half-plane
       zero near the unity-gain frequency).
     - high
     - rppd nulling resistor Rz >= 1/gm_pass at the lightest load, in series with the Miller cap.
     - ldo_loop's pm_deg is the worst over the ring modes, bleeder-only load included.
       RESULT_R3
   * - R4
     - The HRRO held off by a flop that it clocks itself; a reset that never makes an edge in
       Verilator.
     - high
     - HRRO enable tied to the rail in spice/sactick_analog.sp; reset synchroniser in the HRRO
       domain; benches drive rst_n low from t = 0, then high, low, high after the supplies.
     - whole starts with rst_n low and makes the high-low-high sequence after the ramp.
       RESULT_R4 The reset test in Icarus from all-zero and random states is step 2.
   * - R5
     - VDD reached the HRRO through the enable buffer (about +-0.24 % of fHRRO), and the supply
       bench could not see it.
     - medium
     - Each ring's enable enters through an inverter pair on vrail.
     - hrro_supply sweeps VDDA and VDD together. RESULT_R5
   * - R6
     - S <= 2 did not follow from "R changes by 8 %": the count term could reach 0.7 %.
     - high
     - The CRO is sized for dln R >= 0.5 dln fHRRO over -25..125 C; rail within +-15 mV over
       temperature.
     - The rings' characterisation prints S at tt (RESULT_R6); the model bench's s_ratio at
       each process corner is step 2.
   * - R7
     - Trim and final run could see different mismatch draws.
     - high
     - One deck text for the three trim runs and the final run, differing only in temperature,
       supply and pin values; separate ngspice runs with one seed (d_cosim does not allow a
       temperature change within one session here), which draw alike when the netlists hold
       the same devices in the same order.
     - tests/test_same_draw.py runs the trim deck and the final deck with one seed and compares
       drawn delvto of ring devices, and shows that another seed draws otherwise. RESULT_R7
   * - R8
     - The CI time budget did not close; a whole run may take 15 to 60 minutes.
     - high
     - Fewer, longer CRO stages; short waits from measured settling; a radix-16 evaluation
       (about 10 CRO cycles, not 40); the trim stops once the ratio is measured.
     - The first whole run at tt is timed in the README. RESULT_R8
   * - R9
     - Line regulation credited to the OTA loop, which follows Vref 1:1; a rail change also
       moves R.
     - high
     - Cascoded mirrors and reference source.
     - hrro_supply's dev_pct (RESULT_R9); the model's dlnr_dv is step 2.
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
       RESULT_R11
   * - S1
     - A bias that never starts passes t95_us: its leakage is the "final" value, reached at
       once.
     - high
     - bias_startup prints a failing t95_us unless the settled current is within the
       budgeted 0.6..1.6 uA.
     - RESULT_S1
   * - S2
     - The model-agreement row cannot see an error in the model's own ratio, since it takes
       the run's n_count.
     - high
     - The model (step 2) predicts N from its own ring table, and uses the run's n_count only
       where the two differ by at most one raw count (16 at k = 6); otherwise its own N.
     - Not built yet: the rule stands in the model's entry of signoff/pending.
