* ==============================================================================
* jinsa_flop.spice : static flop on shared clock phases
* ==============================================================================
* The control block drives CLKP and CLKB once for all its flops. A kit flop
* buffers its own clock and spends about 30 fJ a cycle with its data at
* rest, against about 8 fJ of shared clock here.

.subckt jinsa_flop D CLKP CLKB Q QN VDD VSS

* ------------------------------------------------------------------------------
* Master, open while CLKP is low
* ------------------------------------------------------------------------------

XMTN    D      CLKB   MASTER  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1   $ narrow, the clock phases drive 26 of these
XMTP    D      CLKP   MASTER  VDD sg13_lv_pmos w=0.20u l=0.13u ng=1
XMIN    MASTER_B MASTER VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMIP    MASTER_B MASTER VDD   VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMKN1   MKN    MASTER_B VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ keeper, minimum so the gate overrides it
XMKN2   MASTER CLKP   MKN     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKP1   MKP    MASTER_B VDD   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKP2   MASTER CLKB   MKP     VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Slave, open while CLKP is high
* ------------------------------------------------------------------------------

XSTN    MASTER_B CLKP SLAVE   VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XSTP    MASTER_B CLKB SLAVE   VDD sg13_lv_pmos w=0.20u l=0.13u ng=1
XSIN    SLAVE_B SLAVE VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XSIP    SLAVE_B SLAVE VDD     VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XSKN1   SKN    SLAVE_B VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKN2   SLAVE  CLKB   SKN     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKP1   SKP    SLAVE_B VDD    VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSKP2   SLAVE  CLKP   SKP     VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* Both outputs come from the slave pair through one inverter each, so Q and
* QN cross together and the row predecoder sees no overlap of both high.

XQN     Q      SLAVE   VSS    VSS sg13_lv_nmos w=0.60u l=0.13u ng=1   $ drives a row address line, about 10 fF
XQP     Q      SLAVE   VDD    VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XQBN    QN     SLAVE_B VSS    VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XQBP    QN     SLAVE_B VDD    VDD sg13_lv_pmos w=1.00u l=0.13u ng=1

.ends jinsa_flop
