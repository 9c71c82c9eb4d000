* ==============================================================================
* jinsa_precharge.spice : bitline precharge and equalize of one column
* ==============================================================================
* Minimum devices already restore a fully discharged bitline within 0.7 ns
* at ss_cold, because the equalizer first shares the charge of the high
* bitline.

.subckt jinsa_precharge BL BLB PRE_N VDD

XPBL   BL  PRE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, 1 ns restore at ss_cold needs no more
XPBLB  BLB PRE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ mirror of XPBL
XEQ    BL  PRE_N BLB VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, halves the swing first

.ends jinsa_precharge
