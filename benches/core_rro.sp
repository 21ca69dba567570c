* core_rro: the drawn RRO alone, its frequency band and fundamental mode (signoff/core.toml)
* The ring sits on a rail from a source at {vrail} (the regulator's value at the corner's
* process, signoff/core.toml) through 50 ohm, with 20 pF of cap_cmim at the ring. Its enable is
* a 100 ps step to VDD through a kit buffer on VDD; its tap drives its level shifter (the drawn
* lvlshift) through the analog top's 2 fF wire estimate, and the shifter's clock driver the
* capacitance of the logic's clock pins and wire on its clock (benches/clk_loads.inc, clk_cap_rro).
* Prints:
*   rro_f_mhz   settled frequency, mean over rises 6..16 of the tap after the enable
*   rro_edges   stages whose input and output sit on the same side of vrail/2, the maximum over
*                the settled periods (1 in the fundamental mode; 3, 5 or 7 otherwise)
* Time step 10 ps: the same as the HRRO deck, so the two read alike.

Vdda vdda 0 {vdd}
Vdd vd 0 {dvdd}
Vrs vrs 0 {vrail}
Rrs vrs vrail 50
Xcd vrail 0 cap_cmim w=115u l=115u
Ve a 0 pwl(0 0 2n 0 2.1n {dvdd})
Xb en a vd 0 sg13g2_buf_1

Xh vrail 0 en oh rro
Xw oh 0 cparasitic c=2f
Xl vrail vdda vd 0 oh ch lvlshift
.include benches/clk_loads.inc
Xload ch 0 clk_cap_rro

.save v(vrail) v(oh) v(xh.n0) v(xh.n1) v(xh.n2) v(xh.n3) v(xh.n4) v(xh.n5) v(xh.n6)
.control
set num_threads=1
tran 10p 200n 0 10p
let th = v(vrail)/2
let th0 = th[0]
meas tran t6 when v(oh)=$&th0 rise=6
meas tran t16 when v(oh)=$&th0 rise=16
let rro_f_mhz = 10e-6/(t16-t6)
let d0 = v(xh.n0) gt th
let d1 = v(xh.n1) gt th
let d2 = v(xh.n2) gt th
let d3 = v(xh.n3) gt th
let d4 = v(xh.n4) gt th
let d5 = v(xh.n5) gt th
let d6 = v(xh.n6) gt th
let e = 7 - abs(d0-d6) - abs(d1-d0) - abs(d2-d1) - abs(d3-d2) - abs(d4-d3) - abs(d5-d4) - abs(d6-d5)
meas tran rro_edges max e from=$&t6 to=$&t16
echo "rro_f_mhz = $&rro_f_mhz"
echo "rro_edges = $&rro_edges"
.endc
.end
