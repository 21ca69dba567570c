* rings_temp: the three rings and their level shifters against temperature, on 0.70 V
* A characterisation deck (not a sign-off bench). The corner's .lib lines, .param vdd/dvdd and
* the cells come first, as signoff writes them (signoff sim ... --corner X writes such a header;
* a plain run prepends the same lines). The deck then steps -25, 50 and 125 C itself.
* Prints, from the netlists the run gives it (signoff sim: the drawn rings extracted), for each tag (tm25, t50, t125):
*   hrro_f_mhz_T rro_f_mhz_T cro_f_mhz_T   settled frequencies of the rings' taps
*   ratio_r_T                            fRRO/fCRO
*   i_hrro_run_ua_T i_hrro_stop_na_T ... each ring's current from its own 0.70 V rail source,
*                                        running (mean over settled periods) and stopped
*   i_ls_hrro_ua_T ...                   each level shifter's current (VDDA plus its vrail
*                                        inverter) at its ring's frequency
*   ls_hrro_duty_pct_T ...               level shifter output duty at the logic's clock pins
* and over the range: s_ratio = ln(fHRRO(125)/fHRRO(-25)) / |ln(R(125)/R(-25))| (R6: <= 2),
* dlnf_hrro, dlnr. `rusage time` after each transient prints its CPU seconds.
* Each ring and each level shifter sits on its own 0.70 V source (ideal: this deck measures the
* blocks on 0.70 V; ring_start puts them on a real rail). Each enable is a 100 ps logic step
* through a kit buffer on VDD; each level shifter's clock driver drives what the product puts on
* its clock (benches/clk_loads.inc: the logic's clock pins as the kit's cells and the wire).
* One ring runs at a time: HRRO at 10 ps steps, RRO at 20 ps, CRO at 0.2 ns.

.param ton_h=2n ton_r=1 ton_c=1

Vdd vd 0 {dvdd}
Vrh vrh 0 0.70
Vrr vrr 0 0.70
Vrc vrc 0 0.70
Vlh vlh 0 0.70
Vlr vlr 0 0.70
Vlc vlc 0 0.70
Vah vah 0 {vdd}
Var var 0 {vdd}
Vac vac 0 {vdd}
Veh ah 0 pwl(0 0 {ton_h} 0 {ton_h+100p} {dvdd})
Ver ar 0 pwl(0 0 {ton_r} 0 {ton_r+100p} {dvdd})
Vec ac 0 pwl(0 0 {ton_c} 0 {ton_c+100p} {dvdd})
Xbh enh ah vd 0 sg13g2_buf_1
Xbr enr ar vd 0 sg13g2_buf_1
Xbc enc ac vd 0 sg13g2_buf_1

Xh vrh 0 enh oh hrro
Xr vrr 0 enr or rro
Xc vrc 0 enc oc cro
Xwh oh 0 cparasitic c=2f
Xwr or 0 cparasitic c=2f
Xwc oc 0 cparasitic c=2f
Xlh vlh vah vd 0 oh ch lvlshift
Xlr vlr var vd 0 or cr lvlshift
Xlc vlc vac vd 0 oc cc lvlshift
.include benches/clk_loads.inc
Xph ch vd 0 clk_pins_hrro
Xpr cr vd 0 clk_pins_rro
Xpc cc vd 0 clk_pins_cro

.options method=gear reltol=1e-4
.save v(oh) v(or) v(oc) v(ch) v(cr) v(cc) v(vah)
.save i(Vrh) i(Vrr) i(Vrc) i(Vlh) i(Vlr) i(Vlc) i(Vah) i(Var) i(Vac)

.control
set num_threads=1
set tlist = ( -25 50 125 )
set tags = ( m25 50 125 )
let i = 1
foreach t $tlist
  set tg = $tags[$&i]
  * ---- HRRO alone: settled over rises 5..15
  alterparam ton_h=2n
  alterparam ton_r=1
  alterparam ton_c=1
  reset
  option temp=$t
  tran 10p 82n 0 10p
  rusage time
  let thd = v(vah)[0]/2
  meas tran a1 when v(oh)=0.35 rise=5
  meas tran a2 when v(oh)=0.35 rise=15
  let f = 10e-6/(a2-a1)
  meas tran ir avg i(Vrh) from=$&a1 to=$&a2
  meas tran irr avg i(Vrr) from=$&a1 to=$&a2
  meas tran irc avg i(Vrc) from=$&a1 to=$&a2
  meas tran il1 avg i(Vlh) from=$&a1 to=$&a2
  meas tran il2 avg i(Vah) from=$&a1 to=$&a2
  meas tran d1 when v(ch)=$&thd rise=6
  meas tran d2 when v(ch)=$&thd fall=1 td=$&d1
  meas tran d3 when v(ch)=$&thd rise=1 td=$&d2
  let duty = 100*(d2-d1)/(d3-d1)
  let irun = -ir*1e6
  let ils = -(il1+il2)*1e6
  let istr = -irr*1e9
  let istc = -irc*1e9
  echo "hrro_f_mhz_t$tg = $&f"
  echo "i_hrro_run_ua_t$tg = $&irun"
  echo "i_ls_hrro_ua_t$tg = $&ils"
  echo "ls_hrro_duty_pct_t$tg = $&duty"
  echo "i_rro_stop_na_t$tg = $&istr"
  echo "i_cro_stop_na_t$tg = $&istc"
  set fh_$tg = $&f
  * ---- RRO alone: settled over rises 4..10
  alterparam ton_h=1
  alterparam ton_r=2n
  reset
  option temp=$t
  tran 20p 110n 0 20p
  rusage time
  let thd = v(vah)[0]/2
  meas tran a1 when v(or)=0.35 rise=4
  meas tran a2 when v(or)=0.35 rise=10
  let f = 6e-6/(a2-a1)
  meas tran ir avg i(Vrr) from=$&a1 to=$&a2
  meas tran irh avg i(Vrh) from=$&a1 to=$&a2
  meas tran il1 avg i(Vlr) from=$&a1 to=$&a2
  meas tran il2 avg i(Var) from=$&a1 to=$&a2
  meas tran d1 when v(cr)=$&thd rise=5
  meas tran d2 when v(cr)=$&thd fall=1 td=$&d1
  meas tran d3 when v(cr)=$&thd rise=1 td=$&d2
  let duty = 100*(d2-d1)/(d3-d1)
  let irun = -ir*1e6
  let ils = -(il1+il2)*1e6
  let isth = -irh*1e9
  echo "rro_f_mhz_t$tg = $&f"
  echo "i_rro_run_ua_t$tg = $&irun"
  echo "i_ls_rro_ua_t$tg = $&ils"
  echo "ls_rro_duty_pct_t$tg = $&duty"
  echo "i_hrro_stop_na_t$tg = $&isth"
  set fr_cur = $&f
  * ---- CRO alone: settled over rises 3..6
  alterparam ton_r=1
  alterparam ton_c=20n
  reset
  option temp=$t
  tran 0.2n 1.05u 0 0.2n
  rusage time
  let thd = v(vah)[0]/2
  meas tran a1 when v(oc)=0.35 rise=3
  meas tran a2 when v(oc)=0.35 rise=6
  let f = 3e-6/(a2-a1)
  meas tran ir avg i(Vrc) from=$&a1 to=$&a2
  meas tran il1 avg i(Vlc) from=$&a1 to=$&a2
  meas tran il2 avg i(Vac) from=$&a1 to=$&a2
  meas tran d1 when v(cc)=$&thd rise=3
  meas tran d2 when v(cc)=$&thd fall=1 td=$&d1
  meas tran d3 when v(cc)=$&thd rise=1 td=$&d2
  let duty = 100*(d2-d1)/(d3-d1)
  let irun = -ir*1e6
  let ils = -(il1+il2)*1e6
  let rr = $fr_cur/f
  echo "cro_f_mhz_t$tg = $&f"
  echo "i_cro_run_ua_t$tg = $&irun"
  echo "i_ls_cro_ua_t$tg = $&ils"
  echo "ls_cro_duty_pct_t$tg = $&duty"
  echo "ratio_r_t$tg = $&rr"
  set rr_$tg = $&rr
  let i = i + 1
end
let dlnf_hrro = ln($fh_125/$fh_m25)
let dlnr = ln($rr_125/$rr_m25)
let s_ratio = dlnf_hrro/abs(dlnr)
echo "dlnf_hrro = $&dlnf_hrro"
echo "dlnr = $&dlnr"
echo "s_ratio = $&s_ratio"
.endc
.end
