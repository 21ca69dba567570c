* hrro_supply: HRRO frequency against VDDA and VDD stepped together, analog top in run mode (Sactick)
* The analog top (spice/sactick_analog.sp: bias, ldo with vfb on the rail, three rings, three
* level shifters, HRRO enable tied on) in run mode: en_rro and en_cro held low by kit buffers on
* VDD; each clock loaded by a kit flip-flop's clock pin. VDDA and VDD come from one PWL each
* through 10 ohm and move together: 0 -> 0.95*{vdd} in 0.3 us, hold to 1.4 us; to 1.05*{vdd}
* over 0.2 us, hold to 2.5 us; to {vdd} over 0.2 us, hold to 3.5 us (at tt: 1.14, 1.26, 1.20 V).
* Maximum step 20 ps (about 400 s of CPU a simulated us here, so the run is 3.5 us).
* fHRRO is measured at clk_hrro (rising crossings of half the plateau's VDDA) over the last
* 0.2 us of each plateau, as 50 periods from the first rising edge in the window. Each plateau
* is checked for settling: the first and the second 25 periods of the window must agree within
* 0.05 % (0.1 mV of rail), or dev_pct prints 999 (a failing figure).
* Prints: f_hrro_mhz (at {vdd}), f_lo_mhz, f_hi_mhz, dev_pct = max |f - f(vdd)| / f(vdd) in %.
.include spice/sactick_analog.sp
Vsa supa 0 pwl(0 0 0.3u {0.95*vdd} 1.4u {0.95*vdd} 1.6u {1.05*vdd} 2.5u {1.05*vdd} 2.7u {vdd})
Rsa supa vdda 10
Vsd supd 0 pwl(0 0 0.3u {0.95*dvdd} 1.4u {0.95*dvdd} 1.6u {1.05*dvdd} 2.5u {1.05*dvdd} 2.7u {dvdd})
Rsd supd vdd 10
Xtop vdda 0 en_rro en_cro clk_rro clk_cro clk_hrro sactick_analog
* run mode: both enables low through kit buffers (inputs tied low through 1 k)
Rpr 0 ar 1k
Rpc 0 ac 1k
Xbr en_rro ar vdd 0 sg13g2_buf_1
Xbc en_cro ac vdd 0 sg13g2_buf_1
* each clock loaded by a kit flip-flop's clock pin (D low, reset released)
Xff_h q_h clk_hrro 0 vdd vdd 0 sg13g2_dfrbpq_1
Xff_r q_r clk_rro 0 vdd vdd 0 sg13g2_dfrbpq_1
Xff_c q_c clk_cro 0 vdd vdd 0 sg13g2_dfrbpq_1
.options method=gear reltol=1e-4
.save v(clk_hrro)
.tran 20p 3.5u 0 20p
* {vdd} plateau, window 3.3..3.5 us
.meas tran a0 when v(clk_hrro)={vdd/2} rise=1 td=3.3u
.meas tran b0 when v(clk_hrro)={vdd/2} rise=26 td=3.3u
.meas tran c0 when v(clk_hrro)={vdd/2} rise=51 td=3.3u
* 0.95 plateau, window 1.2..1.4 us
.meas tran a1 when v(clk_hrro)={0.475*vdd} rise=1 td=1.2u
.meas tran b1 when v(clk_hrro)={0.475*vdd} rise=26 td=1.2u
.meas tran c1 when v(clk_hrro)={0.475*vdd} rise=51 td=1.2u
* 1.05 plateau, window 2.3..2.5 us
.meas tran a2 when v(clk_hrro)={0.525*vdd} rise=1 td=2.3u
.meas tran b2 when v(clk_hrro)={0.525*vdd} rise=26 td=2.3u
.meas tran c2 when v(clk_hrro)={0.525*vdd} rise=51 td=2.3u
.control
run
let f0 = 50/(c0 - a0)
let f1 = 50/(c1 - a1)
let f2 = 50/(c2 - a2)
* settling: first against second 50 periods of each window
let s0 = abs((b0 - a0) - (c0 - b0))/(c0 - a0)*2
let s1 = abs((b1 - a1) - (c1 - b1))/(c1 - a1)*2
let s2 = abs((b2 - a2) - (c2 - b2))/(c2 - a2)*2
let d1 = abs(f1 - f0)/f0*100
let d2 = abs(f2 - f0)/f0*100
let dev_pct = d1
if d2 gt d1
  let dev_pct = d2
end
if s0 gt 0.0005
  let dev_pct = 999
end
if s1 gt 0.0005
  let dev_pct = 999
end
if s2 gt 0.0005
  let dev_pct = 999
end
let f_hrro_mhz = f0/1e6
let f_lo_mhz = f1/1e6
let f_hi_mhz = f2/1e6
echo "f_hrro_mhz = $&f_hrro_mhz"
echo "f_lo_mhz = $&f_lo_mhz"
echo "f_hi_mhz = $&f_hi_mhz"
echo "dev_pct = $&dev_pct"
.endc
.end
