* ring_start: each ring started from its enable (design review R1), at the corner signoff gives
* Prints, from the schematic (rings, level shifters, kit cells, estimated wire loads):
*   hrro_edges rro_edges cro_edges   edges in flight, the mean over one settled period of the
*                                    number of stages whose input and output sit on the same side
*                                    of vrail/2 (1 in the fundamental mode, 3 or 5 otherwise)
*   *_f1_mhz                         frequency of the first period after the enable
*   *_f_mhz                          settled frequency (mean over later periods)
*   *_f1_dev_pct                     first period's frequency against the settled one
*   ratio_r                          fRRO/fCRO, settled
*   ls_*_duty_pct                    each level shifter's output duty (high time / period),
*                                    settled, at the kit flip-flop's clock pin
*   *_ff_f_mhz                       each toggle flip-flop's output frequency times 2 (the
*                                    flip-flop accepts every clock edge when it equals *_f_mhz)
* Set-up: the rail comes from a 0.70 V source through 50 ohm, with 20 pF of cap_cmim at the
* rings (spice/ldo.sp does not exist yet; the bench moves onto the real LDO once it does). Each
* enable is a 100 ps logic step through a kit buffer on VDD. Each ring drives its level shifter
* through the analog top's 2 fF wire estimate, and each level shifter a kit flip-flop's clock pin
* (the flip-flop toggles: D = NOT Q through a kit inverter).
* Two transients share the deck: the HRRO and RRO (10 ps steps, CRO stopped), then the CRO
* (0.2 ns steps, HRRO and RRO stopped), so the fast rings' step does not price the long CRO run.

.param ton_fast=2n ton_cro=1
.param vrail_src=0.70

Vdda vdda 0 {vdd}
Vdd vd 0 {dvdd}
* ring rail: source, 50 ohm, 20 pF of MIM at the rings
Vrs vrs 0 {vrail_src}
Rrs vrs vrail 50
Xcd vrail 0 cap_cmim w=115u l=115u
* enables: 100 ps steps to VDD, through kit buffers on VDD
Veh ah 0 pwl(0 0 {ton_fast} 0 {ton_fast+100p} {dvdd})
Ver ar 0 pwl(0 0 {ton_fast} 0 {ton_fast+100p} {dvdd})
Vec ac 0 pwl(0 0 {ton_cro} 0 {ton_cro+100p} {dvdd})
Xbh enh ah vd 0 sg13g2_buf_1
Xbr enr ar vd 0 sg13g2_buf_1
Xbc enc ac vd 0 sg13g2_buf_1

Xh vrail 0 enh oh hrro
Xr vrail 0 enr or rro
Xc vrail 0 enc oc cro
* wire from each ring to its level shifter (the analog top's estimate)
Xwh oh 0 cparasitic c=2f
Xwr or 0 cparasitic c=2f
Xwc oc 0 cparasitic c=2f
Xlh vrail vdda 0 oh ch lvlshift
Xlr vrail vdda 0 or cr lvlshift
Xlc vrail vdda 0 oc cc lvlshift
* level shifter loads: kit flip-flops' clock pins, each flop toggling
Xfh qh ch dh vd vd 0 sg13g2_dfrbpq_1
Xih dh qh vd 0 sg13g2_inv_1
Xfr qr cr dr vd vd 0 sg13g2_dfrbpq_1
Xir dr qr vd 0 sg13g2_inv_1
Xfc qc cc dc vd vd 0 sg13g2_dfrbpq_1
Xic dc qc vd 0 sg13g2_inv_1

.options reltol=1e-4
.save v(vdda) v(vd) v(vrail) v(oh) v(or) v(oc) v(ch) v(cr) v(cc) v(qh) v(qr) v(qc)
.save v(xh.n0) v(xh.n1) v(xh.n2)
.save v(xr.n0) v(xr.n1) v(xr.n2) v(xr.n3) v(xr.n4) v(xr.n5) v(xr.n6)
.save v(xc.n0) v(xc.n1) v(xc.n2) v(xc.n3) v(xc.n4)

.control
set num_threads=1
* ---- run 1: HRRO and RRO from their enables, CRO stopped
tran 10p 112n 0 10p
let th = v(vrail)/2
let thd = v(vdda)[0]/2
let thq = v(vd)[0]/2
* HRRO: first period (rises 1..2 of the tap), settled over rises 10..20
meas tran h1 when v(oh)=0.35 rise=1
meas tran h2 when v(oh)=0.35 rise=2
meas tran h10 when v(oh)=0.35 rise=10
meas tran h20 when v(oh)=0.35 rise=20
let hrro_f1_mhz = 1e-6/(h2-h1)
let hrro_f_mhz = 10e-6/(h20-h10)
let hrro_f1_dev_pct = 100*(hrro_f1_mhz/hrro_f_mhz-1)
* stages in transition: stage i is, while its input and output are on one side of vrail/2
let dh0 = v(xh.n0) gt th
let dh1 = v(xh.n1) gt th
let dh2 = v(xh.n2) gt th
let eh = 3 - abs(dh0-dh2) - abs(dh1-dh0) - abs(dh2-dh1)
meas tran h11 when v(oh)=0.35 rise=11
meas tran hrro_edges avg eh from=$&h10 to=$&h11
* HRRO level shifter: duty and the toggle flop
meas tran hc1 when v(ch)=$&thd rise=10
meas tran hc2 when v(ch)=$&thd fall=1 td=$&hc1
meas tran hc3 when v(ch)=$&thd rise=1 td=$&hc2
let ls_hrro_duty_pct = 100*(hc2-hc1)/(hc3-hc1)
meas tran hq1 when v(qh)=$&thq rise=3
meas tran hq2 when v(qh)=$&thq rise=7
let hrro_ff_f_mhz = 2*4e-6/(hq2-hq1)
* RRO: first period, settled over rises 6..10
meas tran r1 when v(or)=0.35 rise=1
meas tran r2 when v(or)=0.35 rise=2
meas tran r6 when v(or)=0.35 rise=6
meas tran r7 when v(or)=0.35 rise=7
meas tran r10 when v(or)=0.35 rise=10
let rro_f1_mhz = 1e-6/(r2-r1)
let rro_f_mhz = 4e-6/(r10-r6)
let rro_f1_dev_pct = 100*(rro_f1_mhz/rro_f_mhz-1)
let dr0 = v(xr.n0) gt th
let dr1 = v(xr.n1) gt th
let dr2 = v(xr.n2) gt th
let dr3 = v(xr.n3) gt th
let dr4 = v(xr.n4) gt th
let dr5 = v(xr.n5) gt th
let dr6 = v(xr.n6) gt th
let er = 7 - abs(dr0-dr6) - abs(dr1-dr0) - abs(dr2-dr1) - abs(dr3-dr2) - abs(dr4-dr3) - abs(dr5-dr4) - abs(dr6-dr5)
meas tran rro_edges avg er from=$&r6 to=$&r7
meas tran rc1 when v(cr)=$&thd rise=6
meas tran rc2 when v(cr)=$&thd fall=1 td=$&rc1
meas tran rc3 when v(cr)=$&thd rise=1 td=$&rc2
let ls_rro_duty_pct = 100*(rc2-rc1)/(rc3-rc1)
meas tran rq1 when v(qr)=$&thq rise=2
meas tran rq2 when v(qr)=$&thq rise=4
let rro_ff_f_mhz = 2*2e-6/(rq2-rq1)
* figures of run 1 (its vectors leave scope at the reset)
echo "hrro_edges = $&hrro_edges"
echo "rro_edges = $&rro_edges"
echo "hrro_f_mhz = $&hrro_f_mhz"
echo "hrro_f1_mhz = $&hrro_f1_mhz"
echo "hrro_f1_dev_pct = $&hrro_f1_dev_pct"
echo "rro_f_mhz = $&rro_f_mhz"
echo "rro_f1_mhz = $&rro_f1_mhz"
echo "rro_f1_dev_pct = $&rro_f1_dev_pct"
echo "ls_hrro_duty_pct = $&ls_hrro_duty_pct"
echo "ls_rro_duty_pct = $&ls_rro_duty_pct"
echo "hrro_ff_f_mhz = $&hrro_ff_f_mhz"
echo "rro_ff_f_mhz = $&rro_ff_f_mhz"
set rro_f_keep = $&rro_f_mhz
* ---- run 2: CRO from its enable, HRRO and RRO stopped
alterparam ton_fast=1
alterparam ton_cro=20n
reset
tran 0.2n 1.1u 0 0.2n
let th = v(vrail)/2
let thd = v(vdda)[0]/2
let thq = v(vd)[0]/2
meas tran c1 when v(oc)=0.35 rise=1
meas tran c2 when v(oc)=0.35 rise=2
meas tran c4 when v(oc)=0.35 rise=4
meas tran c5 when v(oc)=0.35 rise=5
meas tran c7 when v(oc)=0.35 rise=7
let cro_f1_mhz = 1e-6/(c2-c1)
let cro_f_mhz = 3e-6/(c7-c4)
let cro_f1_dev_pct = 100*(cro_f1_mhz/cro_f_mhz-1)
let dc0 = v(xc.n0) gt th
let dc1 = v(xc.n1) gt th
let dc2 = v(xc.n2) gt th
let dc3 = v(xc.n3) gt th
let dc4 = v(xc.n4) gt th
let ec = 5 - abs(dc0-dc4) - abs(dc1-dc0) - abs(dc2-dc1) - abs(dc3-dc2) - abs(dc4-dc3)
meas tran cro_edges avg ec from=$&c4 to=$&c5
meas tran cc1 when v(cc)=$&thd rise=4
meas tran cc2 when v(cc)=$&thd fall=1 td=$&cc1
meas tran cc3 when v(cc)=$&thd rise=1 td=$&cc2
let ls_cro_duty_pct = 100*(cc2-cc1)/(cc3-cc1)
meas tran cq1 when v(qc)=$&thq rise=1
meas tran cq2 when v(qc)=$&thq rise=3
let cro_ff_f_mhz = 2*2e-6/(cq2-cq1)
let ratio_r = $rro_f_keep/cro_f_mhz
* figures of run 2
echo "cro_edges = $&cro_edges"
echo "cro_f_mhz = $&cro_f_mhz"
echo "cro_f1_mhz = $&cro_f1_mhz"
echo "cro_f1_dev_pct = $&cro_f1_dev_pct"
echo "ratio_r = $&ratio_r"
echo "ls_cro_duty_pct = $&ls_cro_duty_pct"
echo "cro_ff_f_mhz = $&cro_ff_f_mhz"
.endc
.end
