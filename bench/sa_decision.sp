* ==============================================================================
* sa_decision.sp : sense amplifier decisions at 10, 80 and 250 mV
* ==============================================================================

* Nine reads, 3 ns apart. Each read sets one input at VDD and the other at
* VDD minus 10, 80 or 250 mV, with the opposite data of the read before. A
* read passes when both outputs are within 10% of the rails 250 ps after SE
* crosses VDD/2 at the amplifier.

.include spice/jinsa_sa.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* Read data     0    1   0   1   0   1    0   1    0
* Differential  250  10  10  80  80  250  10  250  250 mV
* The 2 kohm source stands for the read mux and the bitline behind it.

VBL  bl  0 PWL(0 {vdd-0.25} 3.3n {vdd-0.25} 3.4n {vdd} 6.3n {vdd} 6.4n {vdd-0.01}
+ 9.3n {vdd-0.01} 9.4n {vdd} 12.3n {vdd} 12.4n {vdd-0.08} 15.3n {vdd-0.08} 15.4n {vdd}
+ 18.3n {vdd} 18.4n {vdd-0.01} 21.3n {vdd-0.01} 21.4n {vdd} 24.3n {vdd} 24.4n {vdd-0.25})
VBLB blb 0 PWL(0 {vdd} 3.3n {vdd} 3.4n {vdd-0.01} 6.3n {vdd-0.01} 6.4n {vdd}
+ 9.3n {vdd} 9.4n {vdd-0.08} 12.3n {vdd-0.08} 12.4n {vdd} 15.3n {vdd} 15.4n {vdd-0.25}
+ 18.3n {vdd-0.25} 18.4n {vdd} 21.3n {vdd} 21.4n {vdd-0.25} 24.3n {vdd-0.25} 24.4n {vdd})

RBL  bl  in  2k
RBLB blb inb 2k

* ------------------------------------------------------------------------------
* Sense enable
* ------------------------------------------------------------------------------
* SE is high from 1 ns to 2 ns of each 3 ns read, through a kit buffer as
* in the control block.

VSEIN sein 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 3n)
XSEBUF se sein vdd vss sg13g2_buf_4
XCSEW se vss cparasitic c=10f    $ SE wire across four slices, 50 um
XCSEL se vss cparasitic c=30f    $ SE gates of the other three slices

* ------------------------------------------------------------------------------
* Amplifier and its load
* ------------------------------------------------------------------------------
* Each output drives the input inverter of the output latch.

XSA in inb se out outb vdd vss jinsa_sa

XLOADN  setn  outb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XLOADP  setn  outb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XLOADBN resetn out vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XLOADBP resetn out vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

.ic v(out)={vdd} v(outb)={vdd} v(xsa.pg)={vdd} v(xsa.pgb)={vdd}
+ v(xsa.da)={vdd} v(xsa.db)={vdd}

.control
set num_threads=1
save v(se) v(out) v(outb) v(vdd)
tran 5p 27n 0 20p

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* The time to full levels is the last instant, within the 0.9 ns after SE,
* at which either output is still more than 10% of VDD from its rail.

compose data  values 0 1 0 1 0 1 0 1 0
compose dv_mv values 250 10 10 80 80 250 10 250 250
let vsup    = v(vdd)[0]
let half    = vsup/2
let wrong   = 0
let worst   = 0
let slowest = 0
let failed  = 0
let t_last  = 0
let k = 0
while k < 9
  let n = k + 1
  meas tran t_se when v(se)=$&half rise=$&n
  if t_se <= t_last
    let failed = failed + 1
  end
  let t_last  = t_se
  let t_check = t_se + 250p
  let t_end   = t_se + 900p
  meas tran v_out  find v(out)  at=$&t_check
  meas tran v_outb find v(outb) at=$&t_check
  let d      = data[k]
  let dv     = dv_mv[k]
  let v_high = d*v_out + (1 - d)*v_outb
  let v_low  = d*v_outb + (1 - d)*v_out
  if v_high < v_low
    let wrong = wrong + 1
  end
  let error = 100*(vsup - v_high)/vsup
  if 100*v_low/vsup > error
    let error = 100*v_low/vsup
  end
  if error > worst
    let worst = error
  end
  let high_wave = d*v(out) + (1 - d)*v(outb)
  let low_wave  = d*v(outb) + (1 - d)*v(out)
  let short  = (high_wave lt 0.9*vsup) + (low_wave gt 0.1*vsup)
  let window = (time ge t_se) * (time le t_end)
  let t_full = vecmax((short gt 0) * window * time) - t_se
  if t_full < 0
    let t_full = 0
  end
  let t_full_ps = t_full*1e12
  if t_full_ps > slowest
    let slowest = t_full_ps
  end
  echo "read $&n data $&d at $&dv mV: v_out $&v_out V, v_outb $&v_outb V at 250 ps"
  echo "rail_error_pct_read$&n = $&error"
  echo "full_levels_ps_read$&n = $&t_full_ps"
  let k = k + 1
end
echo "measure_failures = $&failed"
echo "wrong_decisions = $&wrong"
echo "worst_rail_error_pct = $&worst"
echo "slowest_full_levels_ps = $&slowest"
.endc

.end
