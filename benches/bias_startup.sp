* bias_startup: bias start-up after a 10 us VDDA ramp from zero (Sactick)
* VDDA ramps 0 -> {vdd} in 10 us through 10 ohm. The bias is loaded by the regulator's
* mirrors (ldo, sense tied to its rail as in the analog top), the rail by an rppd resistor
* drawing the run-mode ring current (about 12 uA at 0.70 V) and its wire load. The bias branch
* current is read through a third cascoded PMOS copy (as every consumer copies it) into a
* diode-connected NMOS, the LDO reference's load.
* Prints: ibias_ua  settled branch current (mean over the last 2 us of a 30 us run)
*         t95_us    time after the ramp's end when the branch current was last outside +-5% of
*                   ibias_ua; 999 (a failing figure) unless ibias_ua is within 0.6..1.6 uA and
*                   the current has stopped moving (last 2 us against the 2 us before, 1%):
*                   a bias stuck in its zero state never passes on its leakage [issue 4].
*         izero_ua  the same for a second bias held in its zero-current state through the
*                   initial operating point and released at t = 0 on a steady supply; t95_us
*                   is 999 unless it too ends within 0.6..1.6 uA and has stopped moving. (With
*                   its start-up branch removed this copy stays near zero at ss_cold.)
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdda 10
Xbias vdda 0 pbias pcas bias
Xldo vdda 0 pbias pcas vrail vrail ldo
* rail load: 58 k (rppd, 0.5 um x 29 segments) ~ 12 uA at 0.70 V, and the rail's wire load
XRload vrail 0 0 rppd w=0.5u l=3.8u b=28
Xcw vrail 0 cparasitic c=10f
* measuring copy: cascoded PMOS as in the ldo's reference, into an NMOS diode
XMm1 am pbias vdda vdda sg13_lv_pmos w=4u l=4u ng=1
XMm2 im pcas am vdda sg13_lv_pmos w=4u l=1u ng=1
Vm im dm 0
XMmd dm dm 0 0 sg13_lv_nmos w=4u l=1u ng=1
* zero-state check: a second bias on a steady supply, its operating point started from the
* zero-current state (.ic: gates at the rails, held through the initial operating point and
* released at t = 0); the start-up branch must pull it out within the run.
Vsup0 sup0 0 {vdd}
Rsup0 sup0 vdda0 10
Xbias0 vdda0 0 pbias0 pcas0 bias
XMz1 az pbias0 vdda0 vdda0 sg13_lv_pmos w=4u l=4u ng=1
XMz2 iz pcas0 az vdda0 sg13_lv_pmos w=4u l=1u ng=1
Vz iz dz 0
XMzd dz dz 0 0 sg13_lv_nmos w=4u l=1u ng=1
.ic v(pbias0)={vdd} v(pcas0)={vdd} v(xbias0.n1)=0 v(xbias0.ncas)=0 v(dz)=0
Xcw1 pbias 0 cparasitic c=10f
Xcw2 pcas 0 cparasitic c=10f
.options method=gear reltol=1e-4
.save i(vm) i(vz) v(vdda)
.tran 10n 30u
.control
run
let ib = i(vm)
let tt = time
let n = length(tt)
* settled value: mean over 28..30 us; drift check against the mean over 26..28 us
let k = 0
let s1 = 0
let n1 = 0
let s2 = 0
let n2 = 0
let z1 = 0
let z2 = 0
let iz = i(vz)
while k lt n
  if tt[k] ge 28u
    let s1 = s1 + ib[k]
    let z1 = z1 + iz[k]
    let n1 = n1 + 1
  else
    if tt[k] ge 26u
      let s2 = s2 + ib[k]
      let z2 = z2 + iz[k]
      let n2 = n2 + 1
    end
  end
  let k = k + 1
end
let ifin = s1/n1
let drift = abs(ifin - s2/n2)/abs(ifin + 1e-15)
let zfin = z1/n1
let zdrift = abs(zfin - z2/n2)/abs(zfin + 1e-15)
* last time outside the band (ngspice's let reads ">" as a redirection: use gt)
let dev = abs(ib - ifin)
let outside = dev gt 0.05*abs(ifin)
let tlast = 0
let k = 0
while k lt n
  if outside[k] gt 0
    let tlast = tt[k]
  end
  let k = k + 1
end
let t95 = (tlast - 10u)*1e6
if t95 lt 0
  let t95 = 0
end
let ibias = ifin*1e6
let izero = zfin*1e6
echo "izero_ua = $&izero"
* the zero-state copy (its own mismatch draw) must have left zero for the budgeted range and
* stopped moving
if izero lt 0.6
  let t95 = 999
end
if izero gt 1.6
  let t95 = 999
end
if zdrift gt 0.01
  let t95 = 999
end
if ibias lt 0.6
  let t95 = 999
end
if ibias gt 1.6
  let t95 = 999
end
if drift gt 0.01
  let t95 = 999
end
echo "ibias_ua = $&ibias"
echo "t95_us = $&t95"
.endc
.end
