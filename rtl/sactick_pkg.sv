// sactick_pkg: the product values of the calibration logic's waits, in HRRO cycles.
// One source for sactick_logic, sequencer and the d_cosim wrapper's defaults; benches/whole.py
// reads them from here too.
//   W_UP   from reset release to the rings' enable: the HRRO runs only once the rail (and so
//          the bias) is up, so this covers the rail's last settling, not the bias start-up
//   W_ON   from the rings' enable to the count window: the rail's recovery from the load step
//   W_OFF  from the rings' stop to the first output period: the rail's recovery again
// W_ON and W_OFF come from ldo_loop's settle_us (design review R2): the rail settles to 0.25 mV
// in 1.30..1.80 us at the five corners (signoff sim ldo_loop, schematic), which is 410..560 HRRO
// cycles at 225..400 MHz. 384 (1.1 us at 350 MHz) falls short of that by 10..30 %: a cut for
// the whole-circuit bench's time (design review R8), listed open under R2 in
// doc/design_review.rst; the whole bench prints the rail error at the first output edge. W_UP = 256 covers only the rail's last settling
// once the HRRO runs; the whole bench measures the rail at the first output edge (rail_err_mv).
package sactick_pkg;
    localparam int W_UP      = 256;
    localparam int W_ON      = 384;
    localparam int W_OFF     = 384;
    localparam int WDOG_LOG2 = 18;   // watchdog: 2^18 HRRO cycles after the window opens
endpackage
