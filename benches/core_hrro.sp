* core_hrro: the drawn HRRO alone, its frequency band and fundamental mode (signoff/core.toml)
* The ring sits on a rail from a source at {vrail} (the regulator's value at the corner's
* process, signoff/core.toml) through 50 ohm, with 20 pF of cap_cmim at the ring. Its enable is
* a 100 ps step to VDD through a kit buffer on VDD; its tap drives its level shifter (the drawn
* lvlshift) through the analog top's 2 fF wire estimate, and the shifter's clock driver the
* capacitance of the logic's clock pins and wire on its clock (benches/clk_loads.inc, clk_cap_hrro).
* Prints:
*   hrro_f_mhz   settled frequency, mean over rises 6..16 of the tap after the enable
*   hrro_edges   stages whose input and output sit on the same side of vrail/2, the maximum over
*                the settled periods (1 in the fundamental mode; 3 with three edges in flight)
* Time step 10 ps: a 3-stage ring reads about 0.5 % low at 200 ps (doc/failures.md F2).

Vdda vdda 0 {vdd}
Vdd vd 0 {dvdd}
Vrs vrs 0 {vrail}
Rrs vrs vrail 50
Xcd vrail 0 cap_cmim w=115u l=115u
Ve a 0 pwl(0 0 2n 0 2.1n {dvdd})
Xb en a vd 0 sg13g2_buf_1

Xh vrail 0 en oh hrro
Xw oh 0 cparasitic c=2f
Xl vrail vdda vd 0 oh ch lvlshift
.include benches/clk_loads.inc
Xload ch 0 clk_cap_hrro

.save v(vrail) v(oh) v(xh.n0) v(xh.n1) v(xh.n2)
.control
set num_threads=1
tran 10p 90n 0 10p
let th = v(vrail)/2
let th0 = th[0]
meas tran t6 when v(oh)=$&th0 rise=6
meas tran t16 when v(oh)=$&th0 rise=16
let hrro_f_mhz = 10e-6/(t16-t6)
let d0 = v(xh.n0) gt th
let d1 = v(xh.n1) gt th
let d2 = v(xh.n2) gt th
let e = 3 - abs(d0-d2) - abs(d1-d0) - abs(d2-d1)
meas tran hrro_edges max e from=$&t6 to=$&t16
echo "hrro_f_mhz = $&hrro_f_mhz"
echo "hrro_edges = $&hrro_edges"
.endc
.end
