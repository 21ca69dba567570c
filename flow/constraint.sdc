# Sactick calibration logic (sactick_logic): constraints for the kit's stock OpenROAD flow.
# Read by the flow at every step (the stock flow's own post-tree repair; no post-CTS hook is used:
# the port delays below are plain clock-relative delays).
# Units: ns, pF (the kit's Liberty).

# ---- Clocks: three ring oscillators, each through its level shifter ------------------------
# clk_hrro: sequencer, watchdog, period_divider. The fastest HRRO is at ff_cold: whole-circuit
#   trim runs of step 2 (signoff/sactick.toml whole, extracted core, ff_cold, VDDA 1.2 V) read
#   351.9 MHz at -25 C, 341.6 at 50 C, 346.6 at 125 C. 2.40 ns (417 MHz) is 18 % over 352 MHz,
#   for VDDA up to 1.26 V, mismatch, and the 0.8 % low reading of the 200 ps time-step cap.
#   The model bench's ring table (benches/model.py, step 3 CI run, extracted rings) gives the
#   fastest HRRO over -25..125 C and 1.14..1.26 V as 352.5 MHz (ff, -25 C, 1.26 V): the margin is
#   18.3 %; its fastest RRO is 154.75 MHz (margin 19.6 %) and its CRO spans 6.99 (ss) to
#   9.62 MHz (ff) (margin 15.6 % on the fastest).
# clk_rro: the RRO edge counter. Fastest RRO 154.8 MHz (ff_cold, -25 C); 5.40 ns (185 MHz) is
#   20 % over it.
# clk_cro: count window, N and poly_eval. The specification sizes the arithmetic at the slowest
#   CRO (ss, 125 C: 6.99 MHz, 143 ns); the architecture asks the stricter fastest CRO
#   (ff_cold, -25 C: 9.59 MHz, 104 ns). 90 ns (11.1 MHz) is 16 % over the fastest, so it
#   covers both.
# Every path is timed against the slow Liberty (1.08 V, 125 C) and the fast one (1.32 V, -40 C)
# at these periods, although the fastest rings occur only at the fast corner: the slow corner's
# check is the stricter one and is kept.
create_clock -name clk_hrro -period 2.40 [get_ports clk_hrro]
create_clock -name clk_rro  -period 5.40 [get_ports clk_rro]
create_clock -name clk_cro  -period 90.0 [get_ports clk_cro]

# clk_out (u_div.u_out's Q) clocks recal_ctrl's 27 registers, at M = 128..1023 HRRO periods,
# through an always-open clock gate (u_cg_rc, net clk_rc: clock pins only). Until the clock tree
# is built clk_out is a clock of its own here, at the shortest M (128 periods of 2.40 ns), so
# that placement treats clk_rc as a clock net (no repair buffers: a chain of them on clk_out's
# net left one synchroniser's two flip-flops 0.3 ns apart in clock arrival, and the routed logic
# failed hold by 0.10 ns, doc/failures.md FL12) and the tree builder builds it a tree
# (flow/config.mk, CTS_ARGS); flow/post_cts.tcl then replaces it by clk_outg, the generated clock
# of clk_hrro (the tree builder stops on a generated clock: doc/failures.md FL6).
create_clock -name clk_outc -period 307.2 [get_pins u_div.u_out.u_cell/Q]

# The divider's prescaler stages are clk_hrro through a chain of clock gates (no
# generated clock; the multicycle paths below). clk_out, which clocks recal_ctrl, is declared as a generated clock
# in flow/post_cts.tcl, after the clock tree is built (the flow's tree builder stops with signal
# 11 on a generated clock: doc/failures.md FL6); every later step times it.

# recal_req clocks the flip-flop that catches its rising edge (recal_ctrl); 100 ns is a
# placeholder period: the pin is asynchronous and only a two-flop synchroniser on clk_out reads
# that flip-flop.
create_clock -name clk_req -period 100.0 [get_ports recal_req]

# The rings and the request pin are free-running and unrelated: every crossing goes through a
# two-flop synchroniser (req, win, done, the resets, the request) or is read only while stable
# (the RRO count, three CRO cycles after the gate closed; the CRO results, written a CRO cycle
# before done rises and held until one HRRO edge after the edge that reads them). clk_hrro and
# the clocks divided from it are one group: their crossings are timed.
# flow/post_cts.tcl replaces this group set by one that holds clk_out's generated clock too.
set_clock_groups -name ring_groups -asynchronous -group {clk_hrro clk_outc} \
    -group {clk_rro} -group {clk_cro} -group {clk_req}

# Per-cycle period jitter of a ring and the tree's modelling error.
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]

# 5 % on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads ---------------------------------------------------------------------
# The three ring clocks are driven by the level shifters' clock driver, the kit's sg13g2_buf_2
# on VDD (spice/lvlshift.sp, drawn in its cell by layout/core.py), through the run from the
# analog top to this block's port, about 100 um of wire: 10 fF on each clock port (the same
# estimate as the benches' loads, benches/clk_loads.inc). Every other input is driven by a kit
# buffer (the pins' last stage); each output loads the next stage: a ring's enable buffer, the
# output buffer, or the pins' registers, 10 fF with wire.
set ring_clocks [get_ports {clk_hrro clk_rro clk_cro}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $ring_clocks
set_load 0.010 $ring_clocks
set_load 0.010 [all_outputs]

# ---- Inputs --------------------------------------------------------------------------------
# rst_n: asynchronous, active low. It only clears the three reset synchronisers (sync2 in each
# domain), whose release is synchronous to their own clock, so its arrival has no clock: no
# path from it is timed.
set_false_path -from [get_ports rst_n]

# pd: asynchronous, active high (power-down). Like rst_n it only clears registers (the reset
# synchronisers, the rail-up count) and shuts the sequencer's clock gate, whose latch takes it
# while the HRRO clock is low; its release is taken through the rail-up count and the HRRO
# domain's reset synchroniser (rtl/rail_wait.sv, rtl/sequencer.sv): no path from it is timed.
# The rail-up count's later stages are clocked by the stage before (a ripple counter) and its
# result is read only by a clock gate's enable and a synchroniser's D: no clock reaches them.
set_false_path -from [get_ports pd]

# recal_sel[1:0]: asynchronous, read only through two-flop synchronisers on clk_out.
set_false_path -from [get_ports {recal_sel[*]}]

# cal_k10, c2, c1, c0: quasi-static pins (static during calibration, the datasheet's rule). The CRO
# domain samples them on the edge that opens the count window: timed as if launched by a CRO
# edge, arriving within 20 % of the CRO period (18 ns).
set static_pins [list [get_ports cal_k10] [get_ports {c2[*]}] [get_ports {c1[*]}] [get_ports {c0[*]}]]
set_input_delay -clock clk_cro 18.0 $static_pins
# c0[31:7] also feeds the watchdog's code register m0 in the HRRO domain, taken every HRRO
# cycle until the window opens: timed again against clk_hrro, within 20 % of its period.
set c0_wdog [get_ports {c0[31] c0[30] c0[29] c0[28] c0[27] c0[26] c0[25] c0[24] c0[23] c0[22] c0[21] c0[20] c0[19] c0[18] c0[17] c0[16] c0[15] c0[14] c0[13] c0[12] c0[11] c0[10] c0[9] c0[8] c0[7]}]
set_input_delay -clock clk_hrro 0.48 -add_delay $c0_wdog
# No hold check from the static pins: they do not change from reset's release until the
# calibration ends, so no sampling edge sees them move; a hold check would only put delay
# buffers on 122 pins.
set_false_path -hold -from $static_pins

# ---- Outputs -------------------------------------------------------------------------------
# All outputs are HRRO-domain registers (en_rro, en_cro, clk_out, cal_done, cal_fault,
# n_count, code) or, for recal_busy, the OR of one (busy) and a clk_out register (go). The enables go to the rings' enable buffers and clk_out to the output
# buffer: each must settle within 20 % of an HRRO period before the next HRRO edge.
set_output_delay -clock clk_hrro -max 0.48 [all_outputs]
set_output_delay -clock clk_hrro -min 0.0  [all_outputs]

# ---- The divider's gated clocks (rtl/period_divider.sv) -------------------------------------
# Its coarse scheduler takes only every 16th HRRO edge (g16) and its fine register every 4th
# (g4), through the chain of clock gates; STA, which sees clk_hrro at every gate, would time
# their paths over one HRRO period. Each exception below holds what the RTL guarantees.
set coarse [get_cells {u_div.pend_s* u_div.cnt* u_div.f_pend* u_div.fall* u_div.arm_s* \
                       u_div.post* u_div.hand_s* u_div.m_lo* u_div.m_hi*}]
# from the scheduler to itself and to its m_cur gate: 16 HRRO periods (g16 to g16)
set_multicycle_path 16 -setup -from $coarse -to [list $coarse [get_cells {u_div.u_cg_m*}]]
set_multicycle_path 15 -hold -end -from $coarse -to [list $coarse [get_cells {u_div.u_cg_m*}]]
# to arm_f: the first g4 edge after a g16 edge is four HRRO edges later
set_multicycle_path 4 -setup -from $coarse -to [get_cells {u_div.arm_f*}]
set_multicycle_path 3 -hold -end -from $coarse -to [get_cells {u_div.arm_f*}]
# f_pend[1:0] and hand_s reach clk_out's flip-flop and the sequencer: they change on the
# scheduler's ticks T (hand_s, on arming) and T + 32 (the next edge's schedule), and are read
# only on the armed window's edges T + 5 .. T + 20: four HRRO periods.
set_multicycle_path 4 -setup -from [get_cells {u_div.f_pend* u_div.hand_s*}] \
    -to [get_cells {u_div.u_out.u_cell u_seq.*}]
set_multicycle_path 3 -hold -end -from [get_cells {u_div.f_pend* u_div.hand_s*}] \
    -to [get_cells {u_div.u_out.u_cell u_seq.*}]
# code_new (sequencer) is written on the edge that takes a result and read by the scheduler only
# while pend_s is high: pend rises W_OFF (>= 23) HRRO edges later and pend_s a tick (16 edges)
# after that: 16 HRRO periods.
set_multicycle_path 16 -setup -from [get_cells {u_seq.code_new*}] -to $coarse
set_multicycle_path 15 -hold -end -from [get_cells {u_seq.code_new*}] -to $coarse
# pend rises only on an HRRO edge before which {q1, q0} was not 0, an edge that g4 and g16 do
# not pass (rtl/sequencer.sv, S_HAND): pend_s never samples it on the edge where it moves.
set_false_path -hold -from [get_cells {u_seq.pend*}] -to [get_cells {u_div.pend_s*}]
