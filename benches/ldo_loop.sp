* ldo_loop: the rail's three steps on the real rings, edges in flight, loop gain in five loads (Sactick)
* The analog top's blocks, wired as in spice/sactick_analog.sp except that the regulator's sense
* input vfb is reached from the rail through the loop break Lb/Cb: in the transient Lb is 1 pH
* and Cb 1 aF (the loop is closed); for .ac they become 1 MH and 1 F (the loop is open at every
* frequency of interest, Vac is injected at vfb, loop gain T = -v(vrail)/v(vfb)). The ideal L
* and C, the .ac load (Iload, Gring) and the HRRO enable's two resistors stand only in this
* bench, outside the IP.
* Each ring and its level shifter's input stage take the rail through a 0 V source that reads
* their current; so does the constant load (spice/rail_load.sp), which takes the RRO's enable as
* the analog top does and runs while RRO and CRO are stopped. RRO and CRO enables come from kit
* buffers on VDD; the HRRO's enable follows the
* rail as in the analog top (Reh 1 ohm; for .ac it is moved to VSS so the loop is measured with
* every ring stopped). Each level shifter's clock driver (on VDD) is loaded by its clock's pins and
* wire as capacitance (benches/clk_loads.inc, clk_cap_*): the driver and the pins are on VDD and
* do not load the rail.
* 1) One transient with the loop closed, at the shared step cap (benches/timestep.inc),
*    trapezoidal, reltol 1e-3. VDDA and VDD ramp from zero to their corner values in 0.6 us
*    through 10 ohm; the HRRO runs once the rail is up (run mode). Three steps:
*      up   from the end of the ramp (0.6 us): the rail settles to its run-mode value
*      on   at T_ON RRO and CRO are enabled (calibration mode)
*      off  at T_OFF RRO and CRO stop (run mode)
*    The rail is read as its mean over a sliding window of TW = 120 ns centred on the time
*    reported (it removes the HRRO's ripple and all but 0.13 mV pp of the CRO's in calibration
*    mode; a 40 ns window left 0.45 mV, tt). For each step:
*      settle_X_us   time after the step at which the windowed rail is last more than 0.25 mV
*                    from its final value (999 when still outside in the last 0.1 us before the
*                    final value is taken, or when the final value is not >= 6 tau after the step)
*      step_X_mv     largest deviation from the final value after the step of the rail's mean
*                    over TS = 20 ns (centred)
*      area_X_mvus   (on, off) the rail's deviation from the final value integrated from the
*                    step to the final window, in mV*us: what the HRRO's count sees of a dip.
*                    Over a 1 us output period that holds the step it moves the period's mean
*                    rail by area_X_mvus mV (0.35 % of fHRRO a mV)
*      tau_X_us      time constant estimate: the time between the last crossings of a and a/4
*                    (a = step/3 of the windowed rail, within 1..2 mV) over ln 4; a step whose
*                    windowed rail stays within 1 mV prints the step cap (no tail to read)
*      tfin_X_us     time after the step at which the final value's window (TFIN = 0.2 us, to the
*                    end of the step's span) starts; ntau_X = tfin/tau (>= 6 asked)
*    i_cal_ua, i_run_ua  mean ring current (rings, shifters' input stages and the constant
*                    load) over the final windows of the on and off steps; vrail_run_mv,
*                    vrail_cal_mv likewise.
*    rail_mode_mv    |vrail_run_mv - vrail_cal_mv|: the settled rails of the two modes, which
*                    a recalibration while clk_out runs moves the HRRO between (0.35 % of
*                    fHRRO a mV)
*    i_load_ua       the constant load's current in run mode (final window of the off step),
*                    i_rc_ua RRO and CRO with their shifters' input stages in calibration mode
*                    (final window of the on step), load_diff_ua = i_load_ua - i_rc_ua;
*                    i_hrro_ua the HRRO with its shifter's input stage in run mode
* 2) Edges in flight (design review R1, V6): at each time point, the number of stages whose
*    input and output sit on the same side of vrail/2 (1 in the fundamental mode; odd always),
*    its maximum over the settled part of each ring's run: hrro_edges from the end of the up
*    step's settling to the end of the run, rro_edges and cro_edges over the last 0.5 us before
*    T_OFF, load_edges (the constant load, started by the rising rail) over the last 0.5 us
*    before T_ON. settle_X_cyc: the HRRO's rising edges from each step to its settle time,
*    which the product's waits (HRRO cycles) must exceed at every corner.
* 3) .ac of the opened loop with the rings and the constant load present and stopped (the
*    block's enable moved to VDD through Rle/Rlh, bench only), in five
*    load modes (a current sink each): the run-mode and the calibration-mode mean current, the
*    HRRO alone (the lightest load that a hand-over could leave for a moment, if the constant
*    load stopped before RRO and CRO started or the other way round), the run-mode current with
*    the running rings' incremental conductance G = dI/dV as a G element (at AC only), and the
*    bleeder alone. G is read on the up step, the only large rail step left once the load is
*    constant: between the TG = 40 ns window from the last time the windowed rail is 10 mV off
*    its final run-mode value and the up step's final window (HRRO and constant load running).
*    The bleeder alone (every ring and the constant load stopped) exists only below regulation,
*    before the HRRO and the constant load run from the rising rail: pm_bleed_deg is printed
*    and is not in pm_deg. Prints pm_deg (worst of pm_run_deg, pm_cal_deg, pm_hrro_deg and
*    pm_g_deg), ugf_hz (its unity-gain frequency), each mode's margin and g_ring_us.
*    A failed measure prints pm_deg = -999.
Vsa supa 0 dc {vdd} pwl(0 0 0.6u {vdd})
Rsa supa vdda 10
Vsd supd 0 dc {dvdd} pwl(0 0 0.6u {dvdd})
Rsd supd vdd 10
* the chip's decoupling at each supply pin, outside the IP (as the whole bench's
* SUPPLY_DECOUPLING, benches/whole_decks.py: doc/failures.md F34)
Cdc_vdda vdda 0 10p
Cdc_vdd vdd 0 10p
Xbias vdda 0 pbias pcas bias
Xldo vdda 0 pbias pcas vrail vfb ldo
* loop break (bench only): closed for the transient, opened by alter before .ac
Lb vrail vfb 1p
Cb vfb vac 1e-18
Vac vac 0 dc 0 ac 1
* ring load stand-ins for .ac only (0 in the transient): a current sink and a conductance that
* acts at AC only (its control is v(vrail) less its own value through a 1 s low-pass, so the
* .ac operating point is the calibration mode's, which converges at every corner)
Iload vrail 0 dc 0
Gring vrail 0 vrail glp 0
Eglp glp0 0 vrail 0 1
Rglp glp0 glp 1
Cglp glp 0 1
* rings and level shifters, each ring with its shifter's input stage on one 0 V ammeter
Vih vrail rh 0
Vir vrail rr 0
Vic vrail rc 0
Vil vrail rl 0
Xhrro rh 0 en_h hrro_o hrro
Xrro  rr 0 en_r rro_o  rro
Xcro  rc 0 en_c cro_o  cro
Xls_h rh vdda vdd 0 hrro_o clk_h lvlshift
Xls_r rr vdda vdd 0 rro_o  clk_r lvlshift
Xls_c rc vdda vdd 0 cro_o  clk_c lvlshift
.include benches/clk_loads.inc
Xcl_h clk_h 0 clk_cap_hrro
Xcl_r clk_r 0 clk_cap_rro
Xcl_c clk_c 0 clk_cap_cro
* the constant load on the RRO's enable (as in the analog top): runs while en_r is low. In the
* transient Rle joins it to en_r; for .ac, Rle opens and Rlh holds its enable at VDD, so the
* block is stopped like the rings (a running ring has no operating point: it would sit at its
* metastable point and draw a crowbar current)
Rle en_r en_l 1
Rlh en_l vdd 1e12
Xld rl 0 en_l rail_load
* HRRO enable: on the rail in the transient (as the analog top ties it), on VSS for .ac
Reh rh en_h 1
Rel en_h 0 1e12
* RRO and CRO enables: PWL through 1 k into kit buffers on VDD, 100 ps edges; low at t = 0
* T_ON = 3.2 us, T_OFF = 4.2 us (the .control part holds the same times)
Vpr pr 0 pwl(0 0 3.2u 0 3.2001u {dvdd} 4.2u {dvdd} 4.2001u 0)
Vpc pc 0 pwl(0 0 3.2u 0 3.2001u {dvdd} 4.2u {dvdd} 4.2001u 0)
Rpr pr ar 1k
Rpc pc ac 1k
Xbr en_r ar vdd 0 sg13g2_buf_1
Xbc en_c ac vdd 0 sg13g2_buf_1
* estimated wire loads between blocks, as in the analog top
Xw_rro  rro_o  0 cparasitic c=2f
Xw_cro  cro_o  0 cparasitic c=2f
Xw_hrro hrro_o 0 cparasitic c=2f
Xw_pb   pbias  0 cparasitic c=10f
Xw_pc   pcas   0 cparasitic c=10f
Xw_rail vrail  0 cparasitic c=10f
.include benches/timestep.inc
.options method=trap reltol=1e-3
.save v(vrail) v(vfb) i(vih) i(vir) i(vic) i(vil)
.save v(xhrro.n0) v(xhrro.n1) v(xhrro.n2)
.save v(xrro.n0) v(xrro.n1) v(xrro.n2) v(xrro.n3) v(xrro.n4) v(xrro.n5) v(xrro.n6)
.save v(xcro.n0) v(xcro.n1) v(xcro.n2) v(xcro.n3) v(xcro.n4)
.save v(xld.n0) v(xld.n1) v(xld.n2) v(xld.n3) v(xld.n4)
.control
* step times (the PWL sources above hold the same T_ON and T_OFF) and the end of the run
let t_up = 0.6u
let t_on = 3.2u
let t_off = 4.2u
let t_end = 5.2u
tran $&tstep_max $&t_end
* resample on a uniform grid of the step cap: a window's mean is then a difference of integrals
linearize v(vrail) i(vih) i(vir) i(vic) i(vil) v(xhrro.n0) v(xhrro.n1) v(xhrro.n2) v(xrro.n0) v(xrro.n1) v(xrro.n2) v(xrro.n3) v(xrro.n4) v(xrro.n5) v(xrro.n6) v(xcro.n0) v(xcro.n1) v(xcro.n2) v(xcro.n3) v(xcro.n4) v(xld.n0) v(xld.n1) v(xld.n2) v(xld.n3) v(xld.n4)
set tplot = $curplot
let dt = $&tstep_max
let vr = v(vrail)
let itot = i(vih) + i(vir) + i(vic) + i(vil)
let irc = i(vir) + i(vic)
let ihv = i(vih)
let ilv = i(vil)
let ke = length(vr) - 1
let nw = floor(120n/dt + 0.5)
let nh = floor(nw/2)
let ns = floor(20n/dt + 0.5)
let nsh = floor(ns/2)
let nfin = floor(0.2u/dt + 0.5)
let ng = floor(40n/dt + 0.5)
* windowed rail, centred: wm[c - nh] is the mean of vr over the TW window centred on index c,
* ws[c - nsh] the same over the TS window (for the step's peak)
let iv = integ(vr)
let wm = (iv[nw,ke] - iv[0,ke-nw])/(nw*dt)
let ws = (iv[ns,ke] - iv[0,ke-ns])/(ns*dt)
let idx = vector(ke + 1)
* the three steps: start, end of span; results into vectors indexed 0 (up), 1 (on), 2 (off)
compose tst values $&t_up $&t_on $&t_off
compose tsp values $&t_on $&t_off $&t_end
let settle = vector(3)
let stepm = vector(3)
let tau = vector(3)
let tfin = vector(3)
let ntau = vector(3)
let vfin = vector(3)
let ifin = vector(3)
let ihfin = vector(3)
let ilfin = vector(3)
let areav = vector(3)
let irfin = vector(3)
let kgu = 0
let s = 0
while s lt 3
  let ks = floor(tst[s]/dt + 0.5)
  let kz = floor(tsp[s]/dt + 0.5)
  if kz gt ke
    let kz = ke
  end
  let kf = kz - nfin
  let vf = mean(vr[kf,kz])
  let vfin[s] = vf
  let ifin[s] = mean(itot[kf,kz])
  let ihfin[s] = mean(ihv[kf,kz])
  let ilfin[s] = mean(ilv[kf,kz])
  let irfin[s] = mean(irc[kf,kz])
  let tfin[s] = (kf - ks)*dt
* window centres after the step, up to the start of the final window
  let ka = ks + 1
  let dev = abs(wm[ka-nh,kf-nh] - vf)
  let jj = idx[ka,kf]
  let stepm[s] = vecmax(abs(ws[ka-nsh,kf-nsh] - vf))
  let areav[s] = (mean(vr[ka,kf]) - vf)*(kf - ka + 1)*dt
  let kl = vecmax((dev gt 0.25m)*jj)
  if kl lt ka
    let kl = ka
  end
  let settle[s] = (kl - ks)*dt
* the up step: the last window centre where the rail is 10 mV off its final value (for G)
  if s eq 0
    let kgu = vecmax((dev gt 10m)*jj)
  end
* time constant: last crossings of a and a/4 by the TW-windowed deviation
  let a = vecmax(dev)/3
  if a gt 2m
    let a = 2m
  end
* a/4 no lower than the settling band: below it the windowed rail's ripple (up to 0.13 mV pp
* in calibration mode) would set the last crossing, not the step (failures A17)
  if a lt 1m
    let a = 1m
  end
  let k1 = vecmax((dev gt a)*jj)
  let k2 = vecmax((dev gt a/4)*jj)
* a step that never leaves a (1 mV) has no tail above the band to read
  if k1 lt ka
    let k2 = k1
  end
  let tau[s] = (k2 - k1)*dt/ln(4)
  if tau[s] le 0
    let tau[s] = dt
  end
  let ntau[s] = tfin[s]/tau[s]
* not settled: still outside within 0.1 us of the final window, or final value < 6 tau late
  if kl gt kf - floor(0.1u/dt)
    let settle[s] = 999e-6
  end
  if ntau[s] lt 6
    let settle[s] = 999e-6
  end
  let s = s + 1
end
let settle_up_us = settle[0]*1e6
let settle_on_us = settle[1]*1e6
let settle_off_us = settle[2]*1e6
let step_up_mv = stepm[0]*1e3
let step_on_mv = stepm[1]*1e3
let step_off_mv = stepm[2]*1e3
let area_on_mvus = areav[1]*1e9
let area_off_mvus = areav[2]*1e9
let tau_up_us = tau[0]*1e6
let tau_on_us = tau[1]*1e6
let tau_off_us = tau[2]*1e6
let tfin_up_us = tfin[0]*1e6
let tfin_on_us = tfin[1]*1e6
let tfin_off_us = tfin[2]*1e6
let ntau_up = ntau[0]
let ntau_on = ntau[1]
let ntau_off = ntau[2]
let i_cal = ifin[1]
let i_run = ifin[2]
let i_cal_ua = i_cal*1e6
let i_run_ua = i_run*1e6
let vrail_cal_mv = vfin[1]*1e3
let vrail_run_mv = vfin[2]*1e3
echo "settle_up_us = $&settle_up_us"
echo "settle_on_us = $&settle_on_us"
echo "settle_off_us = $&settle_off_us"
echo "step_up_mv = $&step_up_mv"
echo "step_on_mv = $&step_on_mv"
echo "step_off_mv = $&step_off_mv"
echo "area_on_mvus = $&area_on_mvus"
echo "area_off_mvus = $&area_off_mvus"
echo "tau_up_us = $&tau_up_us"
echo "tau_on_us = $&tau_on_us"
echo "tau_off_us = $&tau_off_us"
echo "tfin_up_us = $&tfin_up_us"
echo "tfin_on_us = $&tfin_on_us"
echo "tfin_off_us = $&tfin_off_us"
echo "ntau_up = $&ntau_up"
echo "ntau_on = $&ntau_on"
echo "ntau_off = $&ntau_off"
echo "i_cal_ua = $&i_cal_ua"
echo "i_run_ua = $&i_run_ua"
echo "vrail_cal_mv = $&vrail_cal_mv"
echo "vrail_run_mv = $&vrail_run_mv"
let rail_mode_mv = abs(vrail_run_mv - vrail_cal_mv)
echo "rail_mode_mv = $&rail_mode_mv"
let i_hrro = ihfin[2]
let i_hrro_ua = i_hrro*1e6
let i_load_ua = ilfin[2]*1e6
let i_rc_ua = irfin[1]*1e6
let load_diff_ua = i_load_ua - i_rc_ua
echo "i_hrro_ua = $&i_hrro_ua"
echo "i_load_ua = $&i_load_ua"
echo "i_rc_ua = $&i_rc_ua"
echo "load_diff_ua = $&load_diff_ua"
* the running rings' incremental conductance from the up step (HRRO and constant load): the TG
* window from the last time the windowed rail is 10 mV off against the up step's final window
* (wm[c - nh] is centred on index c, so kgu - nh is where that window starts)
let kg = kgu - nh
if kg lt 0
  let kg = 0
end
let vg = mean(vr[kg,kg+ng])
let ig = mean(itot[kg,kg+ng])
let g_ring = (ig - ifin[0])/(vg - vfin[0])
let g_ring_us = g_ring*1e6
let vg_off_mv = (vg - vfin[0])*1e3
echo "g_ring_us = $&g_ring_us"
echo "g_window_mv = $&vg_off_mv"
* edges in flight: stage i's input is node i-1 (node n-1 for stage 0)
let vh = vr/2
let ah0 = v(xhrro.n0) gt vh
let ah1 = v(xhrro.n1) gt vh
let ah2 = v(xhrro.n2) gt vh
let eh = (ah2 eq ah0) + (ah0 eq ah1) + (ah1 eq ah2)
let ar0 = v(xrro.n0) gt vh
let ar1 = v(xrro.n1) gt vh
let ar2 = v(xrro.n2) gt vh
let ar3 = v(xrro.n3) gt vh
let ar4 = v(xrro.n4) gt vh
let ar5 = v(xrro.n5) gt vh
let ar6 = v(xrro.n6) gt vh
let er = (ar6 eq ar0) + (ar0 eq ar1) + (ar1 eq ar2) + (ar2 eq ar3) + (ar3 eq ar4) + (ar4 eq ar5) + (ar5 eq ar6)
let ac0 = v(xcro.n0) gt vh
let ac1 = v(xcro.n1) gt vh
let ac2 = v(xcro.n2) gt vh
let ac3 = v(xcro.n3) gt vh
let ac4 = v(xcro.n4) gt vh
let ec = (ac4 eq ac0) + (ac0 eq ac1) + (ac1 eq ac2) + (ac2 eq ac3) + (ac3 eq ac4)
let al0 = v(xld.n0) gt vh
let al1 = v(xld.n1) gt vh
let al2 = v(xld.n2) gt vh
let al3 = v(xld.n3) gt vh
let al4 = v(xld.n4) gt vh
let el = (al4 eq al0) + (al0 eq al1) + (al1 eq al2) + (al2 eq al3) + (al3 eq al4)
let kh = floor((t_up + settle[0])/dt + 0.5)
if kh gt ke - 10
  let kh = floor((t_on - 0.5u)/dt + 0.5)
end
let k0 = floor((t_off - 0.5u)/dt + 0.5)
let k1 = floor(t_off/dt + 0.5)
let hrro_edges = vecmax(eh[kh,ke])
let rro_edges = vecmax(er[k0,k1])
let cro_edges = vecmax(ec[k0,k1])
* the constant load, started by the rising rail as in the product: over the last 0.5 us of run
* mode before T_ON
let kl0 = floor((t_on - 0.5u)/dt + 0.5)
let kl1 = floor(t_on/dt + 0.5)
let load_edges = vecmax(el[kl0,kl1])
* HRRO edges within each step's settling (rising crossings of vrail/2 at its stage node n0, from
* the step to the settle time): the product's waits W_UP, W_ON and W_OFF count HRRO cycles, so
* each must exceed the most of these over the corners (rtl/sactick_pkg.sv)
let rh = (ah0[1,ke] - ah0[0,ke-1]) gt 0
let cyc = vector(3)
let s = 0
while s lt 3
  let ks = floor(tst[s]/dt + 0.5)
  let kl = ks + floor(settle[s]/dt + 0.5)
  if kl gt ke - 1
    let kl = ke - 1
  end
  let cyc[s] = mean(rh[ks,kl])*(kl - ks + 1)
  let s = s + 1
end
let settle_up_cyc = cyc[0]
let settle_on_cyc = cyc[1]
let settle_off_cyc = cyc[2]
echo "settle_up_cyc = $&settle_up_cyc"
echo "settle_on_cyc = $&settle_on_cyc"
echo "settle_off_cyc = $&settle_off_cyc"
echo "hrro_edges = $&hrro_edges"
echo "rro_edges = $&rro_edges"
echo "cro_edges = $&cro_edges"
echo "load_edges = $&load_edges"
* loop gain: open the break, stop every ring (the enables' PWL values at t = 0, the HRRO's on
* VSS), supplies at their DC values; load the rail with each mode in turn
set irun = "$&i_run"
set ical = "$&i_cal"
set gring = "$&g_ring"
set ihrro = "$&i_hrro"
alter lb = 1e6
alter cb = 1
alter reh = 1e12
alter rel = 1
alter rle = 1e12
alter rlh = 1
let pms = vector(5)
let ugfs = vector(5)
let m = 0
while m lt 5
  if m eq 0
    alter iload dc = 0
    alter gring gain = 0
  end
  if m eq 4
    alter iload dc = $ihrro
    alter gring gain = 0
  end
  if m eq 1
    alter iload dc = $irun
    alter gring gain = 0
  end
  if m eq 2
    alter iload dc = $ical
    alter gring gain = 0
  end
  if m eq 3
    alter iload dc = $irun
    alter gring gain = $gring
  end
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
  set pmv = "$&pm"
  set ugfv = "$&ugf"
  setplot $tplot
  let pms[m] = $pmv
  let ugfs[m] = $ugfv
  let m = m + 1
end
* the worst of the loads that the regulator sees once the rail is up (modes 1..4)
let pm_deg = vecmin(pms[1,4])
let ugf_hz = ugfs[1]
let m = 1
while m lt 5
  if pms[m] eq pm_deg
    let ugf_hz = ugfs[m]
  end
  let m = m + 1
end
let pm_bleed_deg = pms[0]
let pm_run_deg = pms[1]
let pm_cal_deg = pms[2]
let pm_g_deg = pms[3]
let pm_hrro_deg = pms[4]
echo "pm_bleed_deg = $&pm_bleed_deg"
echo "pm_run_deg = $&pm_run_deg"
echo "pm_cal_deg = $&pm_cal_deg"
echo "pm_g_deg = $&pm_g_deg"
echo "pm_hrro_deg = $&pm_hrro_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
