* ldo_loop: regulator loop gain at each ring mode's load, and the calibration-to-run load step (Sactick)
* The analog top's blocks, wired as in spice/sactick_analog.sp except that the regulator's sense
* input vfb is reached from the rail through the loop break Lb/Cb: in the transient Lb is 1 pH
* and Cb 1 aF (the loop is closed); for .ac they become 1 MH and 1 F (the loop is open at every
* frequency of interest, Vac is injected at vfb, loop gain T = -v(vrail)/v(vfb)). The ideal L
* and C stand only in this bench's loop break, outside the IP.
* Each ring and its level shifter's input stage take the rail through a 0 V source that reads
* their current. Enables come from kit buffers on VDD. Each level shifter is loaded by a kit
* flip-flop's clock-pin capacitance (2 fF) rather than the flip-flop itself: the flip-flop is on
* VDD and does not load the rail, and its 26 devices a copy would cost half again the run time.
* 1) transient with the loop closed: at 20 ns the three rings start (calibration mode); at
*    T1 = 1.5 us RRO and CRO stop (run mode); the run ends at 4 us. The rail's mean is taken
*    over 50 ns windows (about 15 HRRO periods, which removes its ripple). Prints
*    settle_us  time after T1 when the windowed rail is last more than 0.25 mV from its final
*               value (mean of the last 0.5 us)
*    step_mv    peak deviation of the windowed rail from that final value after T1
*    and each mode's mean ring current (i_cal_ua over T1-0.5 us..T1, i_run_ua over the last 0.5 us).
* 2) .ac at three loads with the rings disabled but present: the bleeder alone, the run-mode and
*    the calibration-mode mean ring current from step 1 (as a current sink on the rail).
*    Prints pm_deg (worst of the three) and ugf_hz (the unity-gain frequency of the worst case),
*    and pm_bleed_deg, pm_run_deg, pm_cal_deg. A failed measure prints pm_deg = -999.
Vsa supa 0 {vdd}
Rsa supa vdda 10
Vsd supd 0 {dvdd}
Rsd supd vdd 10
Xbias vdda 0 pbias pcas bias
Xldo vdda 0 pbias pcas vrail vfb ldo
* loop break (bench only): closed for the transient, opened by alter before .ac
Lb vrail vfb 1p
Cb vfb vac 1e-18
Vac vac 0 dc 0 ac 1
* ring load stand-in for .ac only (0 in the transient)
Iload vrail 0 dc 0
* rings and level shifters, each ring with its shifter's input stage on one 0 V ammeter
Vih vrail rh 0
Vir vrail rr 0
Vic vrail rc 0
Xhrro rh 0 en_h hrro_o hrro
Xrro  rr 0 en_r rro_o  rro
Xcro  rc 0 en_c cro_o  cro
Xls_h rh vdda 0 hrro_o clk_h lvlshift
Xls_r rr vdda 0 rro_o  clk_r lvlshift
Xls_c rc vdda 0 cro_o  clk_c lvlshift
Xcl_h clk_h 0 cparasitic c=2f
Xcl_r clk_r 0 cparasitic c=2f
Xcl_c clk_c 0 cparasitic c=2f
* enables: PWL through 1 k into kit buffers on VDD, 100 ps edges; all low at t = 0 (the .ac
* operating point has every ring stopped)
Vph ph 0 pwl(0 0 20n 0 20.1n {dvdd})
Vpr pr 0 pwl(0 0 20n 0 20.1n {dvdd} 1.5u {dvdd} 1.5001u 0)
Vpc pc 0 pwl(0 0 20n 0 20.1n {dvdd} 1.5u {dvdd} 1.5001u 0)
Rph ph ah 1k
Rpr pr ar 1k
Rpc pc ac 1k
Xbh en_h ah vdd 0 sg13g2_buf_1
Xbr en_r ar vdd 0 sg13g2_buf_1
Xbc en_c ac vdd 0 sg13g2_buf_1
* estimated wire loads between blocks, as in the analog top
Xw_rro  rro_o  0 cparasitic c=2f
Xw_cro  cro_o  0 cparasitic c=2f
Xw_hrro hrro_o 0 cparasitic c=2f
Xw_pb   pbias  0 cparasitic c=10f
Xw_pc   pcas   0 cparasitic c=10f
Xw_rail vrail  0 cparasitic c=10f
.options method=gear reltol=1e-4
.save v(vrail) i(vih) i(vir) i(vic) v(vfb)
.control
tran 0.2n 4u
* resample on a uniform 0.2 ns grid: a window's mean is then the mean of a slice
linearize v(vrail) i(vih) i(vir) i(vic)
let vr = v(vrail)
let itot = i(vih) + i(vir) + i(vic)
let dt = 0.2n
* index of a time t on the grid: t/dt
let k1 = floor(1.5u/dt)
let k0 = k1 - floor(0.5u/dt)
let ke = length(vr) - 1
let kf = ke - floor(0.5u/dt)
* each mode's mean ring current (rings plus their shifters' input stages)
let i_cal = mean(itot[k0,k1])
let i_run = mean(itot[kf,ke])
let vfin = mean(vr[kf,ke])
let i_cal_ua = i_cal*1e6
let i_run_ua = i_run*1e6
echo "i_cal_ua = $&i_cal_ua"
echo "i_run_ua = $&i_run_ua"
* rail in 50 ns windows (250 points) after T1, against its final value
let nw = 250
let kw = k1
let tlast = 1.5u
let dmax = 0
while kw + nw le ke
  let vw = mean(vr[kw,kw+nw-1])
  let d = abs(vw - vfin)
  if d gt dmax
    let dmax = d
  end
  if d gt 0.25m
    let tlast = (kw + nw)*dt
  end
  let kw = kw + nw
end
let settle_us = (tlast - 1.5u)*1e6
* a rail still outside the band within the last 0.1 us has not settled: a failing figure
if tlast gt 4u - 0.1u
  let settle_us = 999
end
let step_mv = dmax*1e3
let vrail_run_mv = vfin*1e3
echo "vrail_run_mv = $&vrail_run_mv"
echo "settle_us = $&settle_us"
echo "step_mv = $&step_mv"
* loop gain: open the break, stop the rings (PWL values at t = 0), load the rail with each
* mode's mean current: the bleeder alone, run mode, calibration mode
set irun = "$&i_run"
set ical = "$&i_cal"
alter lb = 1e6
alter cb = 1
alter iload dc = 0
ac dec 40 1k 1g
let lg = -v(vrail)/v(vfb)
let mag = db(lg)
let ph = 180/pi*cph(lg)
let fr = real(frequency)
let nf = length(fr)
let pm = -999
let ugf = 0
let k = 0
while k lt nf - 1
  if mag[k] ge 0
    if mag[k+1] lt 0
      let x = mag[k]/(mag[k] - mag[k+1])
      let pm = 180 + ph[k] + x*(ph[k+1] - ph[k])
      let ugf = fr[k]*exp(x*ln(fr[k+1]/fr[k]))
    end
  end
  let k = k + 1
end
set pm0 = "$&pm"
set ugf0 = "$&ugf"
alter iload dc = $irun
ac dec 40 1k 1g
let lg = -v(vrail)/v(vfb)
let mag = db(lg)
let ph = 180/pi*cph(lg)
let fr = real(frequency)
let nf = length(fr)
let pm = -999
let ugf = 0
let k = 0
while k lt nf - 1
  if mag[k] ge 0
    if mag[k+1] lt 0
      let x = mag[k]/(mag[k] - mag[k+1])
      let pm = 180 + ph[k] + x*(ph[k+1] - ph[k])
      let ugf = fr[k]*exp(x*ln(fr[k+1]/fr[k]))
    end
  end
  let k = k + 1
end
set pm1 = "$&pm"
set ugf1 = "$&ugf"
alter iload dc = $ical
ac dec 40 1k 1g
let lg = -v(vrail)/v(vfb)
let mag = db(lg)
let ph = 180/pi*cph(lg)
let fr = real(frequency)
let nf = length(fr)
let pm = -999
let ugf = 0
let k = 0
while k lt nf - 1
  if mag[k] ge 0
    if mag[k+1] lt 0
      let x = mag[k]/(mag[k] - mag[k+1])
      let pm = 180 + ph[k] + x*(ph[k+1] - ph[k])
      let ugf = fr[k]*exp(x*ln(fr[k+1]/fr[k]))
    end
  end
  let k = k + 1
end
set pm2 = "$&pm"
set ugf2 = "$&ugf"
let p0 = $pm0
let p1 = $pm1
let p2 = $pm2
let pm_deg = p0
let ugf_hz = $ugf0
if p1 lt pm_deg
  let pm_deg = p1
  let ugf_hz = $ugf1
end
if p2 lt pm_deg
  let pm_deg = p2
  let ugf_hz = $ugf2
end
echo "pm_bleed_deg = $pm0"
echo "pm_run_deg = $pm1"
echo "pm_cal_deg = $pm2"
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
