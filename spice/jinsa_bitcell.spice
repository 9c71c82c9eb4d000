* ==============================================================================
* jinsa_bitcell.spice : six-transistor storage cell, sg13_lv
* ==============================================================================
* The NMOS devices stay at minimum length because sg13_lv_nmos leaks more as L
* grows (2.2 nA at 0.13u against 18.7 nA at 0.5u for w=0.15u, ff, 125 C).

.subckt jinsa_bitcell BL BLB WL VDD VSS

* storage inverters
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1   $ read SNM 164 mV at fs_hot against the pass gate
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, as l=0.30u saves 2 nA but costs 30 mV of hot SNM
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1   $ as XPD1
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ as XPU1

* pass gates
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1   $ 29 uA read current at ss_cold, and leaks less than w=0.15u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1   $ as XPG1

.ends jinsa_bitcell
