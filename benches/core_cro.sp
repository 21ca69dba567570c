* core_cro: the drawn CRO alone, its frequency band and fundamental mode (signoff/core.toml)
* The ring sits on a rail from a source at {vrail} (the regulator's value at the corner's
* process, signoff/core.toml) through 50 ohm, with 20 pF of cap_cmim at the ring. Its enable is
* a 100 ps step to VDD through a kit buffer on VDD; its tap drives its level shifter (the drawn
* lvlshift) through the analog top's 2 fF wire estimate, and the shifter's clock driver the
* capacitance of the logic's clock pins and wire on its clock (benches/clk_loads.inc, clk_cap_cro).
* Prints:
*   cro_f_mhz    settled frequency, mean over rises 3..7 of the tap after the enable
*   cro_edges    stages whose input and output sit on the same side of vrail/2, the maximum over
*                the settled periods (1 in the fundamental mode; 3 or 5 otherwise)
* Time step 0.2 ns, about 1/500 of a period.

Vdda vdda 0 {vdd}
Vdd vd 0 {dvdd}
Vrs vrs 0 {vrail}
Rrs vrs vrail 50
Xcd vrail 0 cap_cmim w=115u l=115u
Ve a 0 pwl(0 0 20n 0 20.1n {dvdd})
Xb en a vd 0 sg13g2_buf_1

Xc vrail 0 en oc cro
Xw oc 0 cparasitic c=2f
Xl vrail vdda vd 0 oc cc lvlshift
.include benches/clk_loads.inc
Xload cc 0 clk_cap_cro

.save v(vrail) v(oc) v(xc.n0) v(xc.n1) v(xc.n2) v(xc.n3) v(xc.n4)
.control
set num_threads=1
tran 0.2n 1.3u 0 0.2n
let th = v(vrail)/2
let th0 = th[0]
meas tran t3 when v(oc)=$&th0 rise=3
meas tran t7 when v(oc)=$&th0 rise=7
let cro_f_mhz = 4e-6/(t7-t3)
let d0 = v(xc.n0) gt th
let d1 = v(xc.n1) gt th
let d2 = v(xc.n2) gt th
let d3 = v(xc.n3) gt th
let d4 = v(xc.n4) gt th
let e = 5 - abs(d0-d4) - abs(d1-d0) - abs(d2-d1) - abs(d3-d2) - abs(d4-d3)
meas tran cro_edges max e from=$&t3 to=$&t7
echo "cro_f_mhz = $&cro_f_mhz"
echo "cro_edges = $&cro_edges"
.endc
.end
