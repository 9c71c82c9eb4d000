* ==============================================================================
* jinsa_sa.spice : latch sense amplifier with bitline-gated latch resistance
* ==============================================================================
* After the adaptive latch resistance of "A Fully Integrated SRAM-based CMOS
* Arbitrary Waveform Generator for Analog Signal Processing", section 3.5,
* recast with an NMOS input pair under the latch for a 1.08 V supply.
*
* IN is the muxed BL and INB the muxed BLB. OUTB falls in a read of 1
* (BLB low) and OUT falls in a read of 0 (BL low). Both outputs sit at VDD
* while SE is low.

.subckt jinsa_sa IN INB SE OUT OUTB VDD VSS

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* Most of the offset is the latch NMOS pair's, divided by the gain with
* which this pair first integrates the differential on DA and DB (design
* note 50). Its 1.6 um2 a device gives 4.4 mV of threshold sigma across the
* pair and about 14 fF of gate on each bitline.

XTAIL   TAIL SE   VSS  VSS sg13_lv_nmos w=3.0u l=0.13u ng=2   $ limits the pair current, so it integrates longer
XINA    DA   IN   TAIL VSS sg13_lv_nmos w=8.0u l=0.20u ng=2   $ 4.4 mV offset sigma, W/L 40 for gm
XINB    DB   INB  TAIL VSS sg13_lv_nmos w=8.0u l=0.20u ng=2   $ mirror of XINA

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* The NMOS pair is cross-coupled directly, because a pass device between an
* output and an NMOS gate stops conducting near mid-rail at 1.08 V and the
* latch then stalls. The PMOS gates PG and PGB reach the opposite output only
* through the latch resistance below.

XNOUTB  OUTB OUT  DA   VSS sg13_lv_nmos w=3.0u l=0.26u ng=2   $ 1 um2 for match, its offset seen through the pair's gain
XPOUTB  OUTB PGB  VDD  VDD sg13_lv_pmos w=2.0u l=0.13u ng=1   $ lifts the winning output to VDD
XNOUT   OUT  OUTB DB   VSS sg13_lv_nmos w=3.0u l=0.26u ng=2   $ mirror of XNOUTB
XPOUT   OUT  PG   VDD  VDD sg13_lv_pmos w=2.0u l=0.13u ng=1   $ mirror of XPOUTB

* ------------------------------------------------------------------------------
* Adaptive latch resistance
* ------------------------------------------------------------------------------
* Each output reaches the opposite PMOS gate through an NMOS gated by a
* bitline, and that NMOS only ever passes a falling level. A wrong read of 1
* needs OUT low to pull PGB down, so that path is gated by INB, which is the
* side that falls in a read of 1. The same holds mirrored for a read of 0.

XRPG    PG   IN   OUTB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ half the PMOS it drives, only completes the swing
XRPGB   PGB  INB  OUT  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   $ mirror of XRPG

* ------------------------------------------------------------------------------
* Bypass of the latch resistance
* ------------------------------------------------------------------------------
* The bypass conducts while SE is low and again once DONEB falls, about
* 300 ps after SE at tt, so a PMOS gate can follow its output back up to
* VDD. The NMOS alone stops a threshold below the bitline.

XBRPG   PG   SE    OUTB VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ reset phase, off early in the SE edge
XBCPG   PG   DONEB OUTB VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ completion, 1.2 fF of gate in 30 ps
XBRPGB  PGB  SE    OUT  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ mirror of XBRPG
XBCPGB  PGB  DONEB OUT  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ mirror of XBCPG

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* The PMOS gates reset through the bypass. The drains of the input pair
* reset to VDD too, so the pair first integrates its differential on them
* before the NMOS pair turns on, which divides the NMOS pair's offset.

XSOUT   OUT  SE   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1  $ restores 25 fF within 2 ns at ss_cold, a small SE load
XSOUTB  OUTB SE   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1  $ mirror of XSOUT
XSDA    DA   SE   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1  $ mirror of XSOUT
XSDB    DB   SE   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1  $ mirror of XSOUT

* ------------------------------------------------------------------------------
* Completion delay
* ------------------------------------------------------------------------------
* DONEB is SE inverted by one gate whose long NMOS sets the delay, so the
* bypass ends the latch resistance at a fixed time, decided or not. A
* completion that waits for the decision keeps the latch resistance through
* the slow decisions near the trip point, and raises the offset sigma.

XDN     DONEB SE    VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 $ long, so DONEB falls about 300 ps after SE at tt
XDP     DONEB SE    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

.ends jinsa_sa
