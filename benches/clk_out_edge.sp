* clk_out_edge: clk_out's rise and fall times (10..90 %) and delay, characterisation for the datasheet
* (recorded, `make clk-out`; not in CI). The output stage as the whole bench has it: a kit buffer
* (sg13g2_buf_1) on VDD drives clk_out; here its input comes from a kit flip-flop's output stand-in,
* a second kit buffer driven from a 1 kohm source with a 50 ps edge. Loads: 10 fF (the whole bench's
* wire) and 50 fF (a longer route or a pad buffer's input), each on its own copy.
* Prints tr10_ps, tf10_ps (at 10 fF), tr50_ps, tf50_ps (at 50 fF), tpd10_ps (input 50 % to output 50 %).
Vdd vd 0 {dvdd}
Vin s 0 PWL(0 0 1n 0 1.05n {dvdd} 3n {dvdd} 3.05n 0)
Rin s a 1k
Xd b a vd 0 sg13g2_buf_1
Xo1 o1 b vd 0 sg13g2_buf_1
Xc1 o1 0 cparasitic c=10f
Xo2 o2 b vd 0 sg13g2_buf_1
Xc2 o2 0 cparasitic c=50f
.control
set num_threads=1
tran 1p 5n 0 1p
let lo = 0.1*v(vd)[0]
let hi = 0.9*v(vd)[0]
let mid = 0.5*v(vd)[0]
meas tran r1a when v(o1)=$&lo rise=1
meas tran r1b when v(o1)=$&hi rise=1
meas tran f1a when v(o1)=$&hi fall=1
meas tran f1b when v(o1)=$&lo fall=1
meas tran r2a when v(o2)=$&lo rise=1
meas tran r2b when v(o2)=$&hi rise=1
meas tran f2a when v(o2)=$&hi fall=1
meas tran f2b when v(o2)=$&lo fall=1
meas tran tb when v(b)=$&mid rise=1
meas tran to when v(o1)=$&mid rise=1
let tr10 = (r1b-r1a)*1e12
let tf10 = (f1b-f1a)*1e12
let tr50 = (r2b-r2a)*1e12
let tf50 = (f2b-f2a)*1e12
let tpd = (to-tb)*1e12
echo "tr10_ps = $&tr10"
echo "tf10_ps = $&tf10"
echo "tr50_ps = $&tr50"
echo "tf50_ps = $&tf50"
echo "tpd10_ps = $&tpd"
.endc
.end
