* hrro_supply: HRRO frequency against VDDA and VDD stepped together, analog top in run mode (Sactick)
* The analog top (spice/sactick_analog.sp: bias, ldo with vfb on the rail, three rings, three
* level shifters with their clock drivers, HRRO enable tied on) in run mode: en_rro and en_cro held
* low by kit buffers on VDD; each clock loaded as the product loads it (benches/clk_loads.inc: the
* logic's clock pins as the kit's cells, the routed net and the run from the analog top). VDDA and
* VDD come from one PWL each
* through 10 ohm and move together: 0 -> 0.95*{vdd} in 0.3 us, hold to 2.3 us (the rail's
* start-up, ldo_loop's settle_up_us: 0.94 us at tt, is the bias's); to 1.05*{vdd} over 0.3 us,
* hold to 3.6 us; to {vdd} over 0.3 us, hold to 4.9 us (at tt: 1.14, 1.26, 1.20 V): each supply
* change has 1 us for the rail, which settles a load step in 0.3 us at tt (ldo_loop).
* (Step 1's regulator, settling in 1.3..1.8 us, needed 2 us plateaus: doc/failures.md A11; the
* settling check below still fails the bench if a plateau drifts.)
* Maximum time step: the shared cap of benches/timestep.inc (200 ps, trapezoidal; design review V3),
* the same as the whole bench's, and its fine truncation-error control (chgtol_window) from 0.1 us
* before each window to its end, as the whole bench reads fHRRO (design review W1; at the cap alone
* the 3-stage ring reads about 0.5 % low). The fine control did not cure the old settling check's
* failure (doc/failures.md F31): that spread was the constant load's ring, not the time step.
* fHRRO is measured at clk_hrro over the last 0.35 us of each plateau, as 100 periods from the
* first rising crossing of half the window's peak (the plateau's VDDA). Each plateau is checked
* for settling on the rail itself: its mean over the first and the second half of the window must
* agree within 0.1 mV (0.035 % of fHRRO at 0.35 % a mV), or dev_pct prints 999 (a failing figure);
* a failed measure prints no figure at all. (Until step 5 the check compared the first and the
* second 50 HRRO periods within 0.05 %; the constant load's ring, running beside the HRRO in run
* mode, modulates the HRRO's period by more than that over 50 periods while the rail's mean stands
* within 5 uV: doc/failures.md F31.)
* Prints: f_hrro_mhz (at {vdd}), f_lo_mhz, f_hi_mhz, dev_pct = max |f - f(vdd)| / f(vdd) in %;
* idd_ua, the VDDA current in run mode at {vdd} with the clocks loaded by the logic's clock pins
* as the kit's cells (the own row idd_analog_pins, issue 20), and idd_drv_ua, the analog top's VDD
* current (its clock drivers), both over the last window's 100 HRRO periods.
.include spice/sactick_analog.sp
.include benches/timestep.inc
Vsa supa 0 pwl(0 0 0.3u {0.95*vdd} 2.3u {0.95*vdd} 2.6u {1.05*vdd} 3.6u {1.05*vdd} 3.9u {vdd})
Rsa supa vdda 10
Vsd supd 0 pwl(0 0 0.3u {0.95*dvdd} 2.3u {0.95*dvdd} 2.6u {1.05*dvdd} 3.6u {1.05*dvdd} 3.9u {dvdd})
Rsd supd vdd 10
* the chip's decoupling at each supply pin, outside the IP (as the whole bench's
* SUPPLY_DECOUPLING, benches/whole_decks.py: doc/failures.md F34)
Cdc_vdda vdda 0 10p
Cdc_vdd vdd 0 10p
* the analog top's VDD (its three clock drivers) through an ammeter of its own
Vdrv vdd vdd_a 0
Xtop vdda vdd_a 0 en_rro en_cro clk_rro clk_cro clk_hrro sactick_analog
* run mode: both enables low through kit buffers (inputs tied low through 1 k)
Rpr 0 ar 1k
Rpc 0 ac 1k
Xbr en_rro ar vdd 0 sg13g2_buf_1
Xbc en_cro ac vdd 0 sg13g2_buf_1
* each clock loaded as the product loads it
.include benches/clk_loads.inc
Xpins_h clk_hrro vdd 0 clk_pins_hrro
Xpins_r clk_rro  vdd 0 clk_pins_rro
Xpins_c clk_cro  vdd 0 clk_pins_cro
.options reltol=1e-4
.save v(clk_hrro) v(xtop.vrail) i(vsa) i(vdrv)
.control
* the fine control over each window (0.1 us before it to its end), ngspice's default elsewhere
stop when time > 1.84u
tran $&tstep_max 4.9u 0 $&tstep_max
option chgtol=$&chgtol_window
delete all
stop when time > 2.29u
resume
option chgtol=1e-14
delete all
stop when time > 3.14u
resume
option chgtol=$&chgtol_window
delete all
stop when time > 3.59u
resume
option chgtol=1e-14
delete all
stop when time > 4.44u
resume
option chgtol=$&chgtol_window
delete all
resume
* windows (start times) of the three plateaus: 0.95, 1.05 and 1.00 times {vdd}
* (.meas results are not vectors here, so every measure is a .control meas)
let tw = vector(3)
let tw[0] = 1.94u
let tw[1] = 3.24u
let tw[2] = 4.54u
let fq = vector(3)
let sq = vector(3)
let m = 0
while m lt 3
  let t0 = tw[m]
  let t1 = tw[m] + 0.35u
  meas tran vpk max v(clk_hrro) from=$&t0 to=$&t1
  let thr = vpk/2
  meas tran ta when v(clk_hrro)=$&thr rise=1 td=$&t0
  meas tran tb when v(clk_hrro)=$&thr rise=51 td=$&t0
  meas tran tc when v(clk_hrro)=$&thr rise=101 td=$&t0
  let fq[m] = 100/(tc - ta)
  let th = tw[m] + 0.175u
  meas tran ra avg v(xtop.vrail) from=$&t0 to=$&th
  meas tran rb avg v(xtop.vrail) from=$&th to=$&t1
  let sq[m] = abs(ra - rb)
  let m = m + 1
end
* the currents at {vdd} (the last window's 100 HRRO periods, ta..tc): VDDA (the analog part,
* run mode) and the clock drivers' VDD
meas tran iva avg i(vsa) from=$&ta to=$&tc
meas tran ivd avg i(vdrv) from=$&ta to=$&tc
let idd_ua = -iva*1e6
let idd_drv_ua = ivd*1e6
let f0 = fq[2]
let d1 = abs(fq[0] - f0)/f0*100
let d2 = abs(fq[1] - f0)/f0*100
let dev_pct = d1
if d2 gt d1
  let dev_pct = d2
end
if sq[0] gt 1e-4
  let dev_pct = 999
end
if sq[1] gt 1e-4
  let dev_pct = 999
end
if sq[2] gt 1e-4
  let dev_pct = 999
end
let f_hrro_mhz = f0/1e6
let f_lo_mhz = fq[0]/1e6
let f_hi_mhz = fq[1]/1e6
let settle_uv_lo = sq[0]*1e6
let settle_uv_hi = sq[1]*1e6
let settle_uv_nom = sq[2]*1e6
echo "settle_uv_lo = $&settle_uv_lo"
echo "settle_uv_hi = $&settle_uv_hi"
echo "settle_uv_nom = $&settle_uv_nom"
echo "f_hrro_mhz = $&f_hrro_mhz"
echo "f_lo_mhz = $&f_lo_mhz"
echo "f_hi_mhz = $&f_hi_mhz"
echo "dev_pct = $&dev_pct"
echo "idd_ua = $&idd_ua"
echo "idd_drv_ua = $&idd_drv_ua"
.endc
.end
