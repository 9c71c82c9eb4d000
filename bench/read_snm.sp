* ==============================================================================
* read_snm.sp : butterfly curves of jinsa_bitcell under read bias
* ==============================================================================

.include spice/jinsa_bitcell.spice

* ------------------------------------------------------------------------------
* Read bias
* ------------------------------------------------------------------------------
* One storage node of each copy is forced from the sweep, so the other node
* traces one half of the butterfly with the wordline and both bitlines high.
* The sweep runs over a fraction of VDD, so one deck serves every supply.

VDD    vdd   0 {vdd}
VSS    vss   0 0
VSWEEP frac  0 0

XLEFT  vdd vdd vdd vdd vss jinsa_bitcell
XRIGHT vdd vdd vdd vdd vss jinsa_bitcell

EQ     xleft.q   vss frac 0 {vdd}
EQB    xright.qb vss frac 0 {vdd}

.control
set num_threads=1
dc VSWEEP 0 1 2.5m
wrdata butterfly.txt v(xleft.q) v(xleft.qb) v(xright.q) v(xright.qb)
.endc
.end
