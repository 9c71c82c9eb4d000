* ==============================================================================
* jinsa_slice.spice : four-column slice of precharge, mux, amplifier, latch
* ==============================================================================

.include spice/jinsa_precharge.spice
.include spice/jinsa_colmux.spice
.include spice/jinsa_sa.spice
.include spice/jinsa_dout.spice

.subckt jinsa_slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_N YSELB0 YSELB1 YSELB2 YSELB3
+ WSEL0 WSEL1 WSEL2 WSEL3 D SE DOUT VDD VSS

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

XPRE0 BL0 BLB0 PRE_N VDD jinsa_precharge
XPRE1 BL1 BLB1 PRE_N VDD jinsa_precharge
XPRE2 BL2 BLB2 PRE_N VDD jinsa_precharge
XPRE3 BL3 BLB3 PRE_N VDD jinsa_precharge

* ------------------------------------------------------------------------------
* Mux, amplifier and output latch
* ------------------------------------------------------------------------------

XMUX  BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_N YSELB0 YSELB1 YSELB2 YSELB3
+ WSEL0 WSEL1 WSEL2 WSEL3 D IN INB VDD VSS jinsa_colmux
XSA   IN INB SE OUT OUTB VDD VSS jinsa_sa
XDOUT OUT OUTB DOUT LATCH LATCH_B VDD VSS jinsa_dout

.ends jinsa_slice
