* ==============================================================================
* ctrl_sequence.sp : jinsa_ctrl and jinsa_delay through read, write, idle, read
* ==============================================================================

.include spice/jinsa_delay.spice
.include spice/jinsa_ctrl.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD vdd       0 {vdd}
VB  vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 38.4 MHz, 50% duty, first rising edge at 2 ns. The four edges take a
* read of word 22, a write of 1010 to word 41, an idle cycle and a read of
* word 15. Each input moves 0.5 ns after the edge before the one that
* takes it.

VCLK    clk_source   0 PULSE(0 {vdd} 2n 100p 100p 12.92n 26.04n)
VEN     en_source    0 PWL(0.00n {vdd} 28.54n {vdd} 28.59n 0 54.58n 0 54.63n {vdd})
VWE     we_source    0 PWL(0.00n 0 2.50n 0 2.55n {vdd} 28.54n {vdd} 28.59n 0)
VADDR0  addr0_source 0 PWL(0.00n 0 2.50n 0 2.55n {vdd})
VADDR1  addr1_source 0 PWL(0.00n {vdd} 2.50n {vdd} 2.55n 0 28.54n 0 28.59n {vdd})
VADDR2  addr2_source 0 PWL(0.00n {vdd} 2.50n {vdd} 2.55n 0 28.54n 0 28.59n {vdd})
VADDR3  addr3_source 0 PWL(0.00n 0 2.50n 0 2.55n {vdd})
VADDR4  addr4_source 0 PWL(0.00n {vdd} 2.50n {vdd} 2.55n 0 28.54n 0 28.59n {vdd} 54.58n {vdd} 54.63n 0)
VADDR5  addr5_source 0 PWL(0.00n 0 2.50n 0 2.55n {vdd} 54.58n {vdd} 54.63n 0)
VDIN0   din0_source  0 PWL(0.00n 0 28.54n 0 28.59n {vdd} 54.58n {vdd} 54.63n 0)
VDIN1   din1_source  0 PWL(0.00n 0 2.50n 0 2.55n {vdd} 28.54n {vdd} 28.59n 0)
VDIN2   din2_source  0 PWL(0.00n 0 28.54n 0 28.59n {vdd} 54.58n {vdd} 54.63n 0)
VDIN3   din3_source  0 PWL(0.00n 0 2.50n 0 2.55n {vdd} 28.54n {vdd} 28.59n 0)
VTRIM0  trim0_source 0 0
VTRIM1  trim1_source 0 {vdd}
VTRIM2  trim2_source 0 0

XBCLK   clk   clk_source   vdd_bench 0 sg13g2_buf_4
XBEN    en    en_source    vdd_bench 0 sg13g2_buf_1
XBWE    we    we_source    vdd_bench 0 sg13g2_buf_1
XBADDR0 addr0 addr0_source vdd_bench 0 sg13g2_buf_1
XBADDR1 addr1 addr1_source vdd_bench 0 sg13g2_buf_1
XBADDR2 addr2 addr2_source vdd_bench 0 sg13g2_buf_1
XBADDR3 addr3 addr3_source vdd_bench 0 sg13g2_buf_1
XBADDR4 addr4 addr4_source vdd_bench 0 sg13g2_buf_1
XBADDR5 addr5 addr5_source vdd_bench 0 sg13g2_buf_1
XBDIN0  din0  din0_source  vdd_bench 0 sg13g2_buf_1
XBDIN1  din1  din1_source  vdd_bench 0 sg13g2_buf_1
XBDIN2  din2  din2_source  vdd_bench 0 sg13g2_buf_1
XBDIN3  din3  din3_source  vdd_bench 0 sg13g2_buf_1
XBTRIM0 trim0 trim0_source vdd_bench 0 sg13g2_buf_1
XBTRIM1 trim1 trim1_source vdd_bench 0 sg13g2_buf_1
XBTRIM2 trim2 trim2_source vdd_bench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Control block and delay line at code 2
* ------------------------------------------------------------------------------

XCTRL clk en we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dly
+ ra0 ra1 ra2 ra3 ran0 ran1 ran2 ran3 yselb0 yselb1 yselb2 yselb3 wsel0 wsel1 wsel2 wsel3
+ d0 d1 d2 d3 launch wlen pre_n se se_b vdd 0 jinsa_ctrl
XDELAY launch se_b trim0 trim1 trim2 dly vdd 0 jinsa_delay

* output loads
XCWLEN  wlen  0 cparasitic c=43f   $ 16 NAND3 inputs (37 fF) and 30 um (6 fF)
XCLNCH  launch 0 cparasitic c=2f   $ 10 um to the delay line
XCPRE   pre_n 0 cparasitic c=25f   $ 50 um and four slices' precharge gates
XCSE    se    0 cparasitic c=35f   $ 50 um and four slices' SE gates
XCDLY   dly   0 cparasitic c=2f    $ 10 um
XCYSEL0 yselb0 0 cparasitic c=24f  $ 50 um and eight read mux gates
XCYSEL1 yselb1 0 cparasitic c=24f  $ 50 um and eight read mux gates
XCYSEL2 yselb2 0 cparasitic c=24f  $ 50 um and eight read mux gates
XCYSEL3 yselb3 0 cparasitic c=24f  $ 50 um and eight read mux gates
XCWSEL0 wsel0  0 cparasitic c=24f  $ 50 um and eight write mux gates
XCWSEL1 wsel1  0 cparasitic c=24f  $ 50 um and eight write mux gates
XCWSEL2 wsel2  0 cparasitic c=24f  $ 50 um and eight write mux gates
XCWSEL3 wsel3  0 cparasitic c=24f  $ 50 um and eight write mux gates
XCRA0   ra0   0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCRA1   ra1   0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCRA2   ra2   0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCRA3   ra3   0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCRAN0  ran0  0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCRAN1  ran1  0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCRAN2  ran2  0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCRAN3  ran3  0 cparasitic c=8f    $ 20 um and two predecoder inputs
XCD0    d0    0 cparasitic c=6f    $ 20 um and one write driver
XCD1    d1    0 cparasitic c=6f    $ 20 um and one write driver
XCD2    d2    0 cparasitic c=6f    $ 20 um and one write driver
XCD3    d3    0 cparasitic c=6f    $ 20 um and one write driver

* ------------------------------------------------------------------------------
* Hold check
* ------------------------------------------------------------------------------
* A second control block takes ADDR from kit flops on the same CLK, so
* each address bit moves one clock-to-output delay after the edge. The
* pattern alternates 42 and 21, so every bit moves at every edge.

VLAUNCH0 launch0_source 0 PWL(0.00n 0 2.50n 0 2.55n {vdd} 28.54n {vdd} 28.59n 0 54.58n 0 54.63n {vdd})
VLAUNCH1 launch1_source 0 PWL(0.00n {vdd} 2.50n {vdd} 2.55n 0 28.54n 0 28.59n {vdd} 54.58n {vdd} 54.63n 0)
VLAUNCH2 launch2_source 0 PWL(0.00n 0 2.50n 0 2.55n {vdd} 28.54n {vdd} 28.59n 0 54.58n 0 54.63n {vdd})
VLAUNCH3 launch3_source 0 PWL(0.00n {vdd} 2.50n {vdd} 2.55n 0 28.54n 0 28.59n {vdd} 54.58n {vdd} 54.63n 0)
VLAUNCH4 launch4_source 0 PWL(0.00n 0 2.50n 0 2.55n {vdd} 28.54n {vdd} 28.59n 0 54.58n 0 54.63n {vdd})
VLAUNCH5 launch5_source 0 PWL(0.00n {vdd} 2.50n {vdd} 2.55n 0 28.54n 0 28.59n {vdd} 54.58n {vdd} 54.63n 0)
XBLAUNCH0 launch0_d launch0_source vdd_bench 0 sg13g2_buf_1
XBLAUNCH1 launch1_d launch1_source vdd_bench 0 sg13g2_buf_1
XBLAUNCH2 launch2_d launch2_source vdd_bench 0 sg13g2_buf_1
XBLAUNCH3 launch3_d launch3_source vdd_bench 0 sg13g2_buf_1
XBLAUNCH4 launch4_d launch4_source vdd_bench 0 sg13g2_buf_1
XBLAUNCH5 launch5_d launch5_source vdd_bench 0 sg13g2_buf_1
XFLAUNCH0 held_addr0 held_addr0_b clk launch0_d vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFLAUNCH1 held_addr1 held_addr1_b clk launch1_d vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFLAUNCH2 held_addr2 held_addr2_b clk launch2_d vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFLAUNCH3 held_addr3 held_addr3_b clk launch3_d vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFLAUNCH4 held_addr4 held_addr4_b clk launch4_d vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFLAUNCH5 held_addr5 held_addr5_b clk launch5_d vdd_bench vdd_bench 0 sg13g2_dfrbp_1

XHOLD clk en we held_addr0 held_addr1 held_addr2 held_addr3 held_addr4 held_addr5
+ din0 din1 din2 din3 0
+ held_ra0 held_ra1 held_ra2 held_ra3 held_ran0 held_ran1 held_ran2 held_ran3
+ held_yselb0 held_yselb1 held_yselb2 held_yselb3 held_wsel0 held_wsel1 held_wsel2 held_wsel3
+ held_d0 held_d1 held_d2 held_d3 held_launch held_wlen held_pre_n held_se held_se_b vdd 0 jinsa_ctrl
XCHELD0 held_ra0 0 cparasitic c=8f
XCHELD1 held_ra1 0 cparasitic c=8f
XCHELD2 held_ra2 0 cparasitic c=8f
XCHELD3 held_ra3 0 cparasitic c=8f

* The default sparse solver spends four fifths of the ss_cold run factoring
* the matrix. KLU gives the same figures in a quarter of the time.
.option klu

.control
set num_threads=1
save v(clk) v(wlen) v(pre_n) v(se) v(dly) v(vdd) v(xdelay.replica_wl)
+ v(wsel0) v(wsel1) v(wsel2) v(wsel3) v(yselb0) v(yselb1) v(yselb2) v(yselb3) v(ra0) v(ra1) v(ra2) v(ra3) v(ran0) v(ran1) v(ran2) v(ran3)
+ v(d0) v(d1) v(d2) v(d3) v(held_addr0)
+ v(xhold.column0) v(xhold.column1) v(held_ra0) v(held_ra1) v(held_ra2) v(held_ra3)
tran 20p 106.16n 0 40p

let half  = v(vdd)[0] / 2
let low   = v(vdd)[0] * 0.1
let high  = v(vdd)[0] * 0.9
let n     = length(time)
let later = time[1,n-1]

* rising edges, counted over the whole cycle so a rise in the low half counts too
let above = v(wlen) gt half
let wlen_edges = above[1,n-1] gt above[0,n-2]
let above = v(se) gt half
let se_edges = above[1,n-1] gt above[0,n-2]
* a pulse on the write select of any column counts
let above = (v(wsel0) + v(wsel1) + v(wsel2) + v(wsel3)) gt half
let write_edges = above[1,n-1] gt above[0,n-2]
let above = v(pre_n) gt half
let pre_edges = above[1,n-1] gt above[0,n-2]

let window = (later ge 2.00n) and (later lt 28.04n)
let count = mean(wlen_edges * window) * length(window)
echo "read0_wlen_rises = $&count"
let count = mean(se_edges * window) * length(window)
echo "read0_se_rises = $&count"
let count = mean(write_edges * window) * length(window)
echo "read0_write_rises = $&count"
let count = mean(pre_edges * window) * length(window)
echo "read0_pre_rises = $&count"

let window = (later ge 28.04n) and (later lt 54.08n)
let count = mean(wlen_edges * window) * length(window)
echo "write1_wlen_rises = $&count"
let count = mean(se_edges * window) * length(window)
echo "write1_se_rises = $&count"
let count = mean(write_edges * window) * length(window)
echo "write1_write_rises = $&count"
let count = mean(pre_edges * window) * length(window)
echo "write1_pre_rises = $&count"

let window = (later ge 54.08n) and (later lt 80.12n)
let count = mean(wlen_edges * window) * length(window)
echo "idle2_wlen_rises = $&count"
let count = mean(se_edges * window) * length(window)
echo "idle2_se_rises = $&count"
let count = mean(write_edges * window) * length(window)
echo "idle2_write_rises = $&count"
let count = mean(pre_edges * window) * length(window)
echo "idle2_pre_rises = $&count"

let window = (later ge 80.12n) and (later lt 106.16n)
let count = mean(wlen_edges * window) * length(window)
echo "read3_wlen_rises = $&count"
let count = mean(se_edges * window) * length(window)
echo "read3_se_rises = $&count"
let count = mean(write_edges * window) * length(window)
echo "read3_write_rises = $&count"
let count = mean(pre_edges * window) * length(window)
echo "read3_pre_rises = $&count"

* access timing

meas tran read0_clk_wlen trig v(clk) val=$&half td=1.90n rise=1 targ v(wlen) val=$&half td=1.90n rise=1
meas tran read0_clk_pre trig v(clk) val=$&half td=1.90n rise=1 targ v(pre_n) val=$&half td=1.90n rise=1
meas tran read0_wlen_fall when v(wlen)=$&half td=1.90n fall=1
meas tran read0_pre_fall when v(pre_n)=$&high td=$&read0_wlen_fall fall=1
meas tran read0_pre_half when v(pre_n)=$&half td=$&read0_wlen_fall fall=1
meas tran read0_line_low when v(xdelay.replica_wl)=$&low td=1.90n fall=1
let value = read0_clk_wlen * 1e12
echo "read0_clk_to_wlen_ps = $&value"
let value = (read0_clk_wlen - read0_clk_pre) * 1e12
echo "read0_pre_lead_ps = $&value"
let read0_gap = (read0_pre_half - read0_wlen_fall) * 1e12
let read0_line_gap = (read0_pre_fall - read0_line_low) * 1e12
meas tran read0_se_wlen trig v(se) val=$&half td=1.90n rise=1 targ v(wlen) val=$&half td=1.90n fall=1
meas tran read0_line_se trig v(xdelay.replica_wl) val=$&half td=1.90n rise=1 targ v(se) val=$&half td=1.90n rise=1
let value = read0_se_wlen * 1e12
echo "read0_se_to_wlen_fall_ps = $&value"
let value = read0_line_se * 1e12
echo "read0_wordline_to_se_ps = $&value"

meas tran write1_clk_wlen trig v(clk) val=$&half td=27.94n rise=1 targ v(wlen) val=$&half td=27.94n rise=1
meas tran write1_clk_pre trig v(clk) val=$&half td=27.94n rise=1 targ v(pre_n) val=$&half td=27.94n rise=1
meas tran write1_wlen_fall when v(wlen)=$&half td=27.94n fall=1
meas tran write1_pre_fall when v(pre_n)=$&high td=$&write1_wlen_fall fall=1
meas tran write1_pre_half when v(pre_n)=$&half td=$&write1_wlen_fall fall=1
meas tran write1_line_low when v(xdelay.replica_wl)=$&low td=27.94n fall=1
let value = write1_clk_wlen * 1e12
echo "write1_clk_to_wlen_ps = $&value"
let value = (write1_clk_wlen - write1_clk_pre) * 1e12
echo "write1_pre_lead_ps = $&value"
let write1_gap = (write1_pre_half - write1_wlen_fall) * 1e12
let write1_line_gap = (write1_pre_fall - write1_line_low) * 1e12

meas tran read3_clk_wlen trig v(clk) val=$&half td=80.02n rise=1 targ v(wlen) val=$&half td=80.02n rise=1
meas tran read3_clk_pre trig v(clk) val=$&half td=80.02n rise=1 targ v(pre_n) val=$&half td=80.02n rise=1
meas tran read3_wlen_fall when v(wlen)=$&half td=80.02n fall=1
meas tran read3_pre_fall when v(pre_n)=$&high td=$&read3_wlen_fall fall=1
meas tran read3_pre_half when v(pre_n)=$&half td=$&read3_wlen_fall fall=1
meas tran read3_line_low when v(xdelay.replica_wl)=$&low td=80.02n fall=1
let value = read3_clk_wlen * 1e12
echo "read3_clk_to_wlen_ps = $&value"
let value = (read3_clk_wlen - read3_clk_pre) * 1e12
echo "read3_pre_lead_ps = $&value"
let read3_gap = (read3_pre_half - read3_wlen_fall) * 1e12
let read3_line_gap = (read3_pre_fall - read3_line_low) * 1e12
meas tran read3_se_wlen trig v(se) val=$&half td=80.02n rise=1 targ v(wlen) val=$&half td=80.02n fall=1
meas tran read3_line_se trig v(xdelay.replica_wl) val=$&half td=80.02n rise=1 targ v(se) val=$&half td=80.02n rise=1
let value = read3_se_wlen * 1e12
echo "read3_se_to_wlen_fall_ps = $&value"
let value = read3_line_se * 1e12
echo "read3_wordline_to_se_ps = $&value"

* precharge against wordline, smallest over the accesses
compose gaps values $&read0_gap $&write1_gap $&read3_gap
compose line_gaps values $&read0_line_gap $&write1_line_gap $&read3_line_gap
let value = vecmin(gaps)
echo "wlen_to_pre_gap_ps = $&value"
let value = vecmin(line_gaps)
echo "wordline_to_pre_gap_ps = $&value"

* registered outputs, 3 ns after each edge
let errors = 0
meas tran level find v(yselb0) at=5.00n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra0) at=5.00n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran0) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d0) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb1) at=5.00n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra1) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ran1) at=5.00n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(d1) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb2) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ra2) at=5.00n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran2) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d2) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb3) at=5.00n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra3) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ran3) at=5.00n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(d3) at=5.00n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb0) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra0) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ran0) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(d0) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb1) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ra1) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran1) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d1) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(yselb2) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra2) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ran2) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(d2) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb3) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra3) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran3) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d3) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(yselb0) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra0) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran0) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d0) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(yselb1) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra1) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran1) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d1) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb2) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra2) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran2) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d2) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(yselb3) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ra3) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran3) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d3) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb0) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra0) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran0) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d0) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb1) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra1) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ran1) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(d1) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb2) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(ra2) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ran2) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(d2) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(yselb3) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ra3) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(ran3) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(d3) at=83.12n
let errors = errors + ((level gt half) ne 0)
echo "register_errors = $&errors"

* all enables low 1 ns before each next edge
let errors = 0
meas tran level find v(wlen) at=27.04n
let errors = errors + (level gt half)
meas tran level find v(se) at=27.04n
let errors = errors + (level gt half)
meas tran level find v(wsel0) at=27.04n
let errors = errors + (level gt half)
meas tran level find v(wsel1) at=27.04n
let errors = errors + (level gt half)
meas tran level find v(wsel2) at=27.04n
let errors = errors + (level gt half)
meas tran level find v(wsel3) at=27.04n
let errors = errors + (level gt half)
meas tran level find v(pre_n) at=27.04n
let errors = errors + (level gt half)
meas tran level find v(wlen) at=53.08n
let errors = errors + (level gt half)
meas tran level find v(se) at=53.08n
let errors = errors + (level gt half)
meas tran level find v(wsel0) at=53.08n
let errors = errors + (level gt half)
meas tran level find v(wsel1) at=53.08n
let errors = errors + (level gt half)
meas tran level find v(wsel2) at=53.08n
let errors = errors + (level gt half)
meas tran level find v(wsel3) at=53.08n
let errors = errors + (level gt half)
meas tran level find v(pre_n) at=53.08n
let errors = errors + (level gt half)
meas tran level find v(wlen) at=79.12n
let errors = errors + (level gt half)
meas tran level find v(se) at=79.12n
let errors = errors + (level gt half)
meas tran level find v(wsel0) at=79.12n
let errors = errors + (level gt half)
meas tran level find v(wsel1) at=79.12n
let errors = errors + (level gt half)
meas tran level find v(wsel2) at=79.12n
let errors = errors + (level gt half)
meas tran level find v(wsel3) at=79.12n
let errors = errors + (level gt half)
meas tran level find v(pre_n) at=79.12n
let errors = errors + (level gt half)
meas tran level find v(wlen) at=105.16n
let errors = errors + (level gt half)
meas tran level find v(se) at=105.16n
let errors = errors + (level gt half)
meas tran level find v(wsel0) at=105.16n
let errors = errors + (level gt half)
meas tran level find v(wsel1) at=105.16n
let errors = errors + (level gt half)
meas tran level find v(wsel2) at=105.16n
let errors = errors + (level gt half)
meas tran level find v(wsel3) at=105.16n
let errors = errors + (level gt half)
meas tran level find v(pre_n) at=105.16n
let errors = errors + (level gt half)
echo "low_phase_errors = $&errors"

* hold check, address launched at the edge before
meas tran launch_delay trig v(clk) val=$&half td=27.94n rise=1 targ v(held_addr0) val=$&half td=27.94n cross=1
let value = launch_delay * 1e12
echo "launch_clk_to_addr_ps = $&value"
let errors = 0
meas tran level find v(xhold.column0) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(xhold.column1) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(held_ra0) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(held_ra1) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(held_ra2) at=31.04n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(held_ra3) at=31.04n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(xhold.column0) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(xhold.column1) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(held_ra0) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(held_ra1) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(held_ra2) at=57.08n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(held_ra3) at=57.08n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(xhold.column0) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(xhold.column1) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(held_ra0) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(held_ra1) at=83.12n
let errors = errors + ((level gt half) ne 1)
meas tran level find v(held_ra2) at=83.12n
let errors = errors + ((level gt half) ne 0)
meas tran level find v(held_ra3) at=83.12n
let errors = errors + ((level gt half) ne 1)
echo "hold_errors = $&errors"
.endc
.end
