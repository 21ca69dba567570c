// sactick_pkg: the product values of the calibration logic's waits, in HRRO cycles.
// One source for sactick_logic, sequencer and the d_cosim wrapper's defaults; benches/whole.py
// reads them from here too.
//   W_UP   from reset release to the rings' enable: the HRRO runs only once the rail (and so
//          the bias) is up, so this covers the rail's last settling, not the bias start-up
//   W_ON   from the rings' enable to the count window: the rail's recovery from the load step
//   W_OFF  from the rings' stop to the first output period: the rail's recovery again
// W_ON and W_OFF come from ldo_loop's settle_us at the slowest corner (design review R2);
// see doc/design_review.rst for the run behind each value.
package sactick_pkg;
    localparam int W_UP      = 256;
    localparam int W_ON      = 256;
    localparam int W_OFF     = 256;
    localparam int WDOG_LOG2 = 18;   // watchdog: 2^18 HRRO cycles after the window opens
endpackage
