* core_lvlshift: the drawn level shifter alone: its output pulse widths at the logic's clock pins
* against those pins' minimum clock pulse widths (signoff/core.toml, design review P4)
* Input: 1.5 times the HRRO's frequency at the corner ({fhrro_mhz}, from core_hrro on the
* extracted HRRO), driven as a ring tap drives it: a 0..vrail pulse with 100 ps edges through
* 100 ohm into an inverter of the rings' stage size (0.3/0.53, 0.6/0.53), which makes the ring's
* slow edge, then the rings' output buffer (0.15/0.13, 0.3/0.13), all on the rail {vrail} from a
* source through 50 ohm with 20 pF of cap_cmim, then the analog top's 2 fF wire estimate.
* Load: what the product puts on the HRRO's clock (benches/clk_loads.inc, clk_pins_hrro): the
* logic's four clock pins as the kit's cells (two sg13g2_dfrbpq_1, two sg13g2_lgcp_1), the routed
* net and the run from the analog top, driven by the shifter's clock driver; driver and cells on
* VDD, the shifter on VDDA.
* Liberty: min_pulse_width of pin CLK of sg13g2_dfrbpq_1 and of sg13g2_lgcp_1 in
*   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib   (lib = 0)
*   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib (lib = 1)
*   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib (lib = 2)
* tables mpw_CONSTRAINT_4x4, first two points of index_1 (CLK transition 0.0186 and 0.51636 ns):
*   rise_constraint (high pulse), sg13g2_dfrbpq_1: typ 0.0926208, slow 0.14389, fast 0.0637817;
*                                 sg13g2_lgcp_1:   typ 0.230408,  slow 0.361786, fast 0.150299;
*                                 both 0.852051 at 0.51636 ns
*   fall_constraint (low pulse),  sg13g2_dfrbpq_1: typ 0.131073,  slow 0.214386, fast 0.0862122;
*                                 sg13g2_lgcp_1:   typ 0.102234,  slow 0.159912, fast 0.0669861;
*                                 both 0.852051 at 0.51636 ns
* Each pulse is held to the larger of the two cells' minimums (high: the clock gate's; low: the
* flip-flop's), read at the larger of the measured 20-80 % rise and fall times at the clock pins
* (the library's slew thresholds), linearly between those points, and at 0.0186 ns below the
* first.
* Prints:
*   ls_high_ps, ls_low_ps   shortest high and low pulse at the clock pins over periods 8..15 (50 %),
*                           each period from the first rise after k/fin (0 where one holds no pulse)
*   ls_slew_ps              the larger 20-80 % transition time there
*   ls_mpw_high_ps, ls_mpw_low_ps   the Liberty minimums at that transition
*   ls_margin_ps            min(high - its minimum, low - its minimum)
*   ls_duty_pct             high time over the period, the first after 8/fin

.csparam fin = {1.5e6*fhrro_mhz}
.csparam r0 = {lib == 1 ? 0.361786 : (lib == 2 ? 0.150299 : 0.230408)}
.csparam f0 = {lib == 1 ? 0.214386 : (lib == 2 ? 0.0862122 : 0.131073)}
.csparam rf1 = 0.852051

Vdda vdda 0 {vdd}
Vdd vd 0 {dvdd}
Vrs vrs 0 {vrail}
Rrs vrs vrail 50
Xcd vrail 0 cap_cmim w=115u l=115u
Vp p 0 pulse(0 {vrail} 1n 100p 100p {0.5/(1.5e6*fhrro_mhz)-100p} {1/(1.5e6*fhrro_mhz)})
Rp p g 100
* ring-stage inverter, then the rings' output buffer
XMsn s g 0 0 sg13_lv_nmos w=0.3u l=0.53u ng=1
XMsp s g vrail vrail sg13_lv_pmos w=0.6u l=0.53u ng=1
XMbn tap s 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMbp tap s vrail vrail sg13_lv_pmos w=0.3u l=0.13u ng=1
Xw tap 0 cparasitic c=2f

Xl vrail vdda vd 0 tap ch lvlshift
.include benches/clk_loads.inc
Xp ch vd 0 clk_pins_hrro

.save v(vd) v(vrail) v(tap) v(ch) v(xl.x) v(xl.y) i(vdda)
.control
set num_threads=1
let tstop = 18/fin
tran 5p $&tstop 0 5p
let thd = v(vd)[0]/2
let hmin = 1
let lmin = 1
* periods 8..15 by time: each from the first rise after k/fin, so that a start-up runt (the
* shifter starts from rest and may pass no pulse in its first period) shifts no window; a period
* that holds no pulse (tn - tr over 1.5/fin) counts as a pulse of zero width
foreach k 8 9 10 11 12 13 14 15
  let tk = $k/fin
  meas tran tr when v(ch)=$&thd rise=1 td=$&tk
  meas tran tf when v(ch)=$&thd fall=1 td=$&tr
  meas tran tn when v(ch)=$&thd rise=1 td=$&tf
  let hw = tf - tr
  let lw = tn - tf
  if tn - tr > 1.5/fin
    let hw = 0
    let lw = 0
  end
  if hw < hmin
    let hmin = hw
  end
  if lw < lmin
    let lmin = lw
  end
end
let v20 = 0.2*v(vd)[0]
let v80 = 0.8*v(vd)[0]
let t10 = 10/fin
meas tran a1 when v(ch)=$&v20 rise=1 td=$&t10
meas tran a2 when v(ch)=$&v80 rise=1 td=$&a1
meas tran b1 when v(ch)=$&v80 fall=1 td=$&t10
meas tran b2 when v(ch)=$&v20 fall=1 td=$&b1
let sr = (a2 - a1)*1e9
let sf = (b2 - b1)*1e9
let s = sr
if sf > sr
  let s = sf
end
if s < 0.0186
  let s = 0.0186
end
let mpwh = r0 + (rf1 - r0)*(s - 0.0186)/(0.51636 - 0.0186)
let mpwl = f0 + (rf1 - f0)*(s - 0.0186)/(0.51636 - 0.0186)
let ls_high_ps = hmin*1e12
let ls_low_ps = lmin*1e12
let ls_slew_ps = s*1e3
let ls_mpw_high_ps = mpwh*1e3
let ls_mpw_low_ps = mpwl*1e3
let mh = ls_high_ps - ls_mpw_high_ps
let ml = ls_low_ps - ls_mpw_low_ps
let ls_margin_ps = mh
if ml < mh
  let ls_margin_ps = ml
end
let t8 = 8/fin
meas tran d1 when v(ch)=$&thd rise=1 td=$&t8
meas tran d2 when v(ch)=$&thd fall=1 td=$&d1
meas tran d3 when v(ch)=$&thd rise=1 td=$&d2
let ls_duty_pct = 100*(d2-d1)/(d3-d1)
echo "ls_high_ps = $&ls_high_ps"
echo "ls_low_ps = $&ls_low_ps"
echo "ls_slew_ps = $&ls_slew_ps"
echo "ls_mpw_high_ps = $&ls_mpw_high_ps"
echo "ls_mpw_low_ps = $&ls_mpw_low_ps"
echo "ls_margin_ps = $&ls_margin_ps"
echo "ls_duty_pct = $&ls_duty_pct"
* the shifter's VDDA current (its only VDDA load here) over periods 8..16, for the README's
* schematic against extracted comparison
let ta8 = 8/fin
let ta16 = 16/fin
meas tran ivdda avg i(vdda) from=$&ta8 to=$&ta16
let ls_idd_ua = -ivdda*1e6
echo "ls_idd_ua = $&ls_idd_ua"
.endc
.end
