* ==============================================================================
* delay_codes.sp : jinsa_delay at its eight trim codes
* ==============================================================================

.include spice/jinsa_delay.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd       0 {vdd}
VB    vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One 4 ns slot per code, code k in slot k. The code settles 1.5 ns before
* LAUNCH rises, LAUNCH stays high for 1 ns, and the line then rests 3 ns.

VLAUNCH launch_source 0 PULSE(0 {vdd} 1.5n 50p 50p 1n    4n)
VTRIM0 trim0_source 0 PULSE(0 {vdd} 4n  50p 50p 3.95n 8n)
VTRIM1 trim1_source 0 PULSE(0 {vdd} 8n  50p 50p 7.95n 16n)
VTRIM2 trim2_source 0 PULSE(0 {vdd} 16n 50p 50p 15.95n 32n)

XBLAUNCH launch launch_source vdd_bench 0 sg13g2_buf_2   $ the control block's inv_2
XBTRIM0 trim0 trim0_source vdd_bench 0 sg13g2_buf_1
XBTRIM1 trim1 trim1_source vdd_bench 0 sg13g2_buf_1
XBTRIM2 trim2 trim2_source vdd_bench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Delay line and its loads
* ------------------------------------------------------------------------------

* STOP_B stays high, as it does in the macro until SE has fired.
XDELAY launch vdd trim0 trim1 trim2 dly vdd 0 jinsa_delay

XCLAUNCH launch 0 cparasitic c=2f   $ 10 um from the control block
XCDLY  dly  0 cparasitic c=2f    $ 10 um to the control block
XLDLY  dly_load dly vdd 0 sg13g2_inv_2   $ the control block's 3 um of gate on DLY

.control
set num_threads=1
save v(launch) v(dly) v(xdelay.replica_wl) v(vdd)
tran 10p 32n 0 20p

let half = v(vdd)[0] / 2
let low  = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* LAUNCH to DLY, one slot a code
meas tran launch0 trig v(launch) val=$&half td=0n rise=1 targ v(dly) val=$&half td=0n rise=1
meas tran launch1 trig v(launch) val=$&half td=4n rise=1 targ v(dly) val=$&half td=4n rise=1
meas tran launch2 trig v(launch) val=$&half td=8n rise=1 targ v(dly) val=$&half td=8n rise=1
meas tran launch3 trig v(launch) val=$&half td=12n rise=1 targ v(dly) val=$&half td=12n rise=1
meas tran launch4 trig v(launch) val=$&half td=16n rise=1 targ v(dly) val=$&half td=16n rise=1
meas tran launch5 trig v(launch) val=$&half td=20n rise=1 targ v(dly) val=$&half td=20n rise=1
meas tran launch6 trig v(launch) val=$&half td=24n rise=1 targ v(dly) val=$&half td=24n rise=1
meas tran launch7 trig v(launch) val=$&half td=28n rise=1 targ v(dly) val=$&half td=28n rise=1

* replica wordline to DLY
meas tran line0 trig v(xdelay.replica_wl) val=$&half td=0n rise=1 targ v(dly) val=$&half td=0n rise=1
meas tran line1 trig v(xdelay.replica_wl) val=$&half td=4n rise=1 targ v(dly) val=$&half td=4n rise=1
meas tran line2 trig v(xdelay.replica_wl) val=$&half td=8n rise=1 targ v(dly) val=$&half td=8n rise=1
meas tran line3 trig v(xdelay.replica_wl) val=$&half td=12n rise=1 targ v(dly) val=$&half td=12n rise=1
meas tran line4 trig v(xdelay.replica_wl) val=$&half td=16n rise=1 targ v(dly) val=$&half td=16n rise=1
meas tran line5 trig v(xdelay.replica_wl) val=$&half td=20n rise=1 targ v(dly) val=$&half td=20n rise=1
meas tran line6 trig v(xdelay.replica_wl) val=$&half td=24n rise=1 targ v(dly) val=$&half td=24n rise=1
meas tran line7 trig v(xdelay.replica_wl) val=$&half td=28n rise=1 targ v(dly) val=$&half td=28n rise=1

* replica wordline edge and DLY pulse count
meas tran wordline_rise trig v(xdelay.replica_wl) val=$&low rise=1 targ v(xdelay.replica_wl) val=$&high rise=1
let n = length(time)
let above = v(dly) gt half
let pulses = mean(above[1,n-1] gt above[0,n-2]) * (n - 1)

* step uniformity
compose steps values $&line1 $&line2 $&line3 $&line4 $&line5 $&line6 $&line7
compose first values $&line0 $&line1 $&line2 $&line3 $&line4 $&line5 $&line6
let steps = steps - first
let spread = (vecmax(steps) / vecmin(steps) - 1) * 100
let monotonic = vecmin(steps) gt 0

* figures
let launch_ps = launch0 * 1e12
echo "launch_code0_ps = $&launch_ps"
let launch_ps = launch1 * 1e12
echo "launch_code1_ps = $&launch_ps"
let launch_ps = launch2 * 1e12
echo "launch_code2_ps = $&launch_ps"
let launch_ps = launch3 * 1e12
echo "launch_code3_ps = $&launch_ps"
let launch_ps = launch4 * 1e12
echo "launch_code4_ps = $&launch_ps"
let launch_ps = launch5 * 1e12
echo "launch_code5_ps = $&launch_ps"
let launch_ps = launch6 * 1e12
echo "launch_code6_ps = $&launch_ps"
let launch_ps = launch7 * 1e12
echo "launch_code7_ps = $&launch_ps"
let line_ps = line0 * 1e12
echo "delay_code0_ps = $&line_ps"
let line_ps = line1 * 1e12
echo "delay_code1_ps = $&line_ps"
let line_ps = line2 * 1e12
echo "delay_code2_ps = $&line_ps"
let line_ps = line3 * 1e12
echo "delay_code3_ps = $&line_ps"
let line_ps = line4 * 1e12
echo "delay_code4_ps = $&line_ps"
let line_ps = line5 * 1e12
echo "delay_code5_ps = $&line_ps"
let line_ps = line6 * 1e12
echo "delay_code6_ps = $&line_ps"
let line_ps = line7 * 1e12
echo "delay_code7_ps = $&line_ps"
let wordline_ps = wordline_rise * 1e12
echo "wordline_rise_ps = $&wordline_ps"
echo "dly_pulses = $&pulses"
echo "step_spread_pct = $&spread"
echo "monotonic = $&monotonic"
.endc
.end
