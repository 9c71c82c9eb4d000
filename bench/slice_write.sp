* ==============================================================================
* slice_write.sp : write and bitline restore of one column
* ==============================================================================

* Columns 0 and 1 carry four cells each, the pass-gate junctions of twelve
* more and their wire. Two 6 ns cycles write 1 and then 0 into the cell of
* column 0 on WL0, while the cell of column 1 on the same wordline reads onto
* its bitline, which is not selected. Each write is timed from WSEL0 at
* VDD/2 at the slice to its bitline below 100 mV, and each restore from PRE_N
* at VDD/2 to the low bitline back within 50 mV of VDD.

.include spice/jinsa_bitcell.spice
.include spice/jinsa_slice.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Each control comes through a kit buffer and carries its wire across four
* slices. YSELB0 stays low, the data flop changes D at each rising edge.

VPRE  pre_in  0 PWL(0 0 1n 0 1.05n {vdd} 4.1n {vdd} 4.15n 0 7n 0 7.05n {vdd} 10.1n {vdd} 10.15n 0)
VWR   wr_in   0 PWL(0 0 1.3n 0 1.35n {vdd} 4n {vdd} 4.05n 0 7.3n 0 7.35n {vdd} 10n {vdd} 10.05n 0)
VWL   wl_in   0 PWL(0 0 1.3n 0 1.35n {vdd} 4n {vdd} 4.05n 0 7.3n 0 7.35n {vdd} 10n {vdd} 10.05n 0)
VD    d_in    0 PWL(0 0 1n 0 1.05n {vdd} 7n {vdd} 7.05n 0)
VON   on_in   0 {vdd}
VOFF  off_in  0 0

XBPRE pre_n pre_in  vdd vss sg13g2_buf_4
XBWR  wsel0 wr_in   vdd vss sg13g2_buf_2
XBWL  wl0   wl_in   vdd vss sg13g2_buf_4
XBD   d     d_in    vdd vss sg13g2_buf_1
XBYS0 yselb0 off_in vdd vss sg13g2_buf_2
XBSE  se    off_in  vdd vss sg13g2_buf_4
XBYS1 yselb1 on_in  vdd vss sg13g2_buf_2
XBYS2 yselb2 on_in  vdd vss sg13g2_buf_2
XBYS3 yselb3 on_in  vdd vss sg13g2_buf_2
XBWS1 wsel1 off_in  vdd vss sg13g2_buf_2
XBWS2 wsel2 off_in  vdd vss sg13g2_buf_2
XBWS3 wsel3 off_in  vdd vss sg13g2_buf_2

XCPRE pre_n vss cparasitic c=10f   $ across four slices, 50 um
XCWR  wsel0 vss cparasitic c=24f   $ across four slices, 50 um, and three more slices' mux gates
XCSE  se    vss cparasitic c=10f   $ across four slices, 50 um
XCYS0 yselb0 vss cparasitic c=10f  $ across four slices, 50 um
XCYS1 yselb1 vss cparasitic c=10f  $ across four slices, 50 um
XCYS2 yselb2 vss cparasitic c=10f  $ across four slices, 50 um
XCYS3 yselb3 vss cparasitic c=10f  $ across four slices, 50 um
XCD   d     vss cparasitic c=4f    $ data flop to the slice, 20 um
XCWL  wl0   vss cparasitic c=20f   $ wordline wire and the other 15 cells' gates

* ------------------------------------------------------------------------------
* Column 0 and the other columns
* ------------------------------------------------------------------------------

XCELL0 bl0 blb0 wl0 vdd vss jinsa_bitcell
XCELL1 bl0 blb0 vss vdd vss jinsa_bitcell
XCELL2 bl0 blb0 vss vdd vss jinsa_bitcell
XCELL3 bl0 blb0 vss vdd vss jinsa_bitcell
XCJBL  bl0  vss cparasitic c=4f    $ pass-gate junctions of twelve more cells
XCJBLB blb0 vss cparasitic c=4f    $ pass-gate junctions of twelve more cells
XCWBL  bl0  vss cparasitic c=8f    $ bitline wire, 40 um
XCWBLB blb0 vss cparasitic c=8f    $ bitline wire, 40 um

XHALF0 bl1 blb1 wl0 vdd vss jinsa_bitcell
XHALF1 bl1 blb1 vss vdd vss jinsa_bitcell
XHALF2 bl1 blb1 vss vdd vss jinsa_bitcell
XHALF3 bl1 blb1 vss vdd vss jinsa_bitcell
XCJBL1  bl1  vss cparasitic c=4f   $ pass-gate junctions of twelve more cells
XCJBLB1 blb1 vss cparasitic c=4f   $ pass-gate junctions of twelve more cells
XCWBL1  bl1  vss cparasitic c=8f   $ bitline wire, 40 um
XCWBLB1 blb1 vss cparasitic c=8f   $ bitline wire, 40 um

XCBL2  bl2  vss cparasitic c=13f
XCBLB2 blb2 vss cparasitic c=13f
XCBL3  bl3  vss cparasitic c=13f
XCBLB3 blb3 vss cparasitic c=13f

XSLICE bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n yselb0 yselb1 yselb2 yselb3
+ wsel0 wsel1 wsel2 wsel3 d se dout vdd vss jinsa_slice
XCDOUT dout vss cparasitic c=20f   $ kit flop and 15 fF of wire

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* The written cell and the cell beside it hold 0, their neighbours 1, and
* DOUT holds 1.

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
+ v(xhalf0.q)=0 v(xhalf0.qb)={vdd} v(xhalf1.q)={vdd} v(xhalf1.qb)=0
+ v(xhalf2.q)={vdd} v(xhalf2.qb)=0 v(xhalf3.q)={vdd} v(xhalf3.qb)=0
+ v(xslice.latch)={vdd} v(xslice.latch_b)=0 v(dout)={vdd}
+ v(xslice.out)={vdd} v(xslice.outb)={vdd}

.control
set num_threads=1
save v(vdd) v(wsel0) v(pre_n) v(bl0) v(blb0) v(bl1) v(xhalf0.q) v(dout) v(xcell0.q) v(xslice.in) v(xslice.inb)
tran 5p 13.1n 0 20p

* ------------------------------------------------------------------------------
* Writes and restores
* ------------------------------------------------------------------------------

let vsup = v(vdd)[0]
let half = vsup/2
let vtop = vsup - 0.05
meas tran t_write1  when v(wsel0)=$&half rise=1
meas tran t_low1    when v(blb0)=0.1 fall=1
meas tran q_after1  find v(xcell0.q) at=4n
meas tran t_pre1    when v(pre_n)=$&half fall=1
meas tran t_back1   when v(blb0)=$&vtop rise=1 from=4.1n
meas tran t_write0  when v(wsel0)=$&half rise=2
meas tran t_low0    when v(bl0)=0.1 fall=1
meas tran q_after0  find v(xcell0.q) at=10n
meas tran t_pre0    when v(pre_n)=$&half fall=2
meas tran t_back0   when v(bl0)=$&vtop rise=1 from=10.1n
meas tran bl1_low   find v(bl1) at=4.1n
meas tran t_back_half when v(bl1)=$&vtop rise=1 from=4.1n
meas tran half_q    find v(xhalf0.q) at=13n
meas tran in_end    find v(xslice.in) at=13n
meas tran inb_end   find v(xslice.inb) at=13n
meas tran dout_min  min v(dout) from=0.5n to=13n

let write1_ns   = (t_low1 - t_write1)*1e9
let write0_ns   = (t_low0 - t_write0)*1e9
let restore1_ns = (t_back1 - t_pre1)*1e9
let restore0_ns = (t_back0 - t_pre0)*1e9
let write_ns    = write1_ns
if write0_ns > write_ns
  let write_ns = write0_ns
end
let restore_half_ns = (t_back_half - t_pre1)*1e9
let restore_ns = restore1_ns
if restore0_ns > restore_ns
  let restore_ns = restore0_ns
end
if restore_half_ns > restore_ns
  let restore_ns = restore_half_ns
end
let failures = 0
if q_after1 < 0.9*vsup
  let failures = failures + 1
end
if q_after0 > 0.1*vsup
  let failures = failures + 1
end
if half_q > 0.1*vsup
  let failures = failures + 1
end
let dout_changes = 0
if dout_min < half
  let dout_changes = 1
end
let input_droop_mv = 1000*(vsup - in_end)
if 1000*(vsup - inb_end) > input_droop_mv
  let input_droop_mv = 1000*(vsup - inb_end)
end
echo "write_d1_ns = $&write1_ns"
echo "write_d0_ns = $&write0_ns"
echo "restore_d1_ns = $&restore1_ns"
echo "restore_d0_ns = $&restore0_ns"
echo "half_selected_low_v = $&bl1_low"
echo "restore_half_selected_ns = $&restore_half_ns"
echo "write_ns = $&write_ns"
echo "restore_ns = $&restore_ns"
echo "write_failures = $&failures"
echo "dout_changes = $&dout_changes"
echo "sa_input_droop_mv = $&input_droop_mv"
.endc

.end
