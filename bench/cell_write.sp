* ==============================================================================
* cell_write.sp : write time, read current and leakage of jinsa_bitcell
* ==============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/jinsa_bitcell.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* ------------------------------------------------------------------------------
* Write
* ------------------------------------------------------------------------------
* The cell holds Q high and is written low from BL. The NMOS devices between
* driver and bitline stand in for the write mux, so BLB is only held near
* VDD - Vt and the cell's own read current pulls it down until the cell flips.

VWORD  word_input 0 PULSE(0 {vdd} 0.5n 50p 50p 2n 10n)
VWRITE data_input 0 PULSE({vdd} 0 0.5n 50p 50p 2n 10n)

XWLBUF   wl        word_input vdd vss sg13g2_buf_4                  $ stands in for the row driver
XCWL     wl        vss        cparasitic c=25f                      $ 16 cells of wire and pass gates

XBLBUF   drive_bl  data_input vdd vss sg13g2_buf_2
XBLBBUF  drive_blb vdd        vdd vss sg13g2_buf_2
XMUXBL   bl  vdd drive_bl  vss sg13_lv_nmos w=0.60u l=0.13u ng=1    $ stands in for the write mux
XMUXBLB  blb vdd drive_blb vss sg13_lv_nmos w=0.60u l=0.13u ng=1    $ as XMUXBL
XCBL     bl  vss cparasitic c=35f                                   $ wire, junctions, mux and amplifier gates
XCBLB    blb vss cparasitic c=35f                                   $ as XCBL

XWRITE  bl blb wl vdd vss jinsa_bitcell

* ------------------------------------------------------------------------------
* Read current
* ------------------------------------------------------------------------------
* Q holds 0 with the wordline and both bitlines at VDD. VREAD measures the
* current that the cell sinks from BL.

VREAD  read_bl vdd 0
XREAD  read_bl vdd vdd vdd vss jinsa_bitcell

* ------------------------------------------------------------------------------
* Leakage
* ------------------------------------------------------------------------------
* Standby with the wordline low and both bitlines precharged. Every path of
* the cell, bitline leakage included, returns through VLEAK.

VLEAK  leak_vss 0 0
XLEAK  vdd vdd vss vdd leak_vss jinsa_bitcell

.ic v(xwrite.q)={vdd} v(xwrite.qb)=0 v(bl)={vdd} v(blb)={vdd}
.ic v(xread.q)=0      v(xread.qb)={vdd}
.ic v(xleak.q)=0      v(xleak.qb)={vdd}

.control
set num_threads=1
tran 5p 4n 0 20p

let half  = v(vdd)[0] / 2
let split = v(xwrite.q) - v(xwrite.qb)
meas tran write_time      trig v(wl) val=$&half rise=1 targ split val=0 fall=1
meas tran read_current    avg  i(vread) from=0.2n to=0.4n
meas tran leakage_current avg  i(vleak) from=3.5n to=4n

let last            = length(v(xwrite.q)) - 1
let write_ns        = write_time * 1e9
let written_q_mv    = v(xwrite.q)[last] * 1e3
let read_current_ua = -read_current * 1e6
let leakage_na      = leakage_current * 1e9
echo "write_ns        = $&write_ns"
echo "written_q_mv    = $&written_q_mv"
echo "read_current_ua = $&read_current_ua"
echo "leakage_na      = $&leakage_na"
.endc
.end
