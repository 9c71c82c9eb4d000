* ==============================================================================
* jinsa_colmux.spice : 4:1 read mux, write mux and write driver
* ==============================================================================
* The read mux joins the column whose YSELB is low to the amplifier inputs
* IN and INB in every cycle. The amplifier's inputs are gates, so the
* bitlines stay on them through the decision and only add to the
* differential. The write mux joins the column whose WSEL is high to the
* driven data lines WD and WDB. The control block decodes both, so the
* slice holds no select logic of its own.

.subckt jinsa_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_N YSELB0 YSELB1 YSELB2 YSELB3
+ WSEL0 WSEL1 WSEL2 WSEL3 D IN INB VDD VSS

* ------------------------------------------------------------------------------
* Read mux
* ------------------------------------------------------------------------------
* 1.5 um keeps the 14 fF amplifier input within an estimated 20 mV of a
* bitline that falls at 0.55 mV/ps.

XMR0    BL0     YSELB0  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1   $ 2 kohm at ss_cold, 1.5 fF on the bitline
XMRB0   BLB0    YSELB0  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMR1    BL1     YSELB1  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMRB1   BLB1    YSELB1  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMR2    BL2     YSELB2  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMRB2   BLB2    YSELB2  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMR3    BL3     YSELB3  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMRB3   BLB3    YSELB3  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Amplifier input precharge
* ------------------------------------------------------------------------------
* Brings IN and INB to VDD in every low half of the clock, even when no
* column is selected.

XPIN    IN      PRE_N   VDD     VDD     sg13_lv_pmos w=0.30u l=0.13u ng=1   $ 20 fF in a 13 ns low half
XPINB   INB     PRE_N   VDD     VDD     sg13_lv_pmos w=0.30u l=0.13u ng=1
XEQIN   IN      PRE_N   INB     VDD     sg13_lv_pmos w=0.30u l=0.13u ng=1   $ removes the last read's differential

* ------------------------------------------------------------------------------
* Write mux
* ------------------------------------------------------------------------------

XMW0    BL0     WSEL0   WD      VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1   $ with the driver, BL below 100 mV in 0.5 ns at sf_cold
XMWB0   BLB0    WSEL0   WDB     VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMW1    BL1     WSEL1   WD      VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMWB1   BLB1    WSEL1   WDB     VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMW2    BL2     WSEL2   WD      VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMWB2   BLB2    WSEL2   WDB     VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMW3    BL3     WSEL3   WD      VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMWB3   BLB3    WSEL3   WDB     VSS     sg13_lv_nmos w=1.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Write driver
* ------------------------------------------------------------------------------
* WD follows D and WDB its complement, both full swing at all times.

XDIN    DB1     D       VSS     VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1   $ drives the 2 um XWDN gate and the drawn DB1 wire
XDIP    DB1     D       VDD     VDD     sg13_lv_pmos w=1.20u l=0.13u ng=1
XDBN    D2      DB1     VSS     VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XDBP    D2      DB1     VDD     VDD     sg13_lv_pmos w=1.20u l=0.13u ng=1
XWDN    WD      DB1     VSS     VSS     sg13_lv_nmos w=2.0u  l=0.13u ng=2   $ below the 1.5 um mux in resistance
XWDP    WD      DB1     VDD     VDD     sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ only holds WD high
XWDBN   WDB     D2      VSS     VSS     sg13_lv_nmos w=2.0u  l=0.13u ng=2   $ mirror of XWDN
XWDBP   WDB     D2      VDD     VDD     sg13_lv_pmos w=1.0u  l=0.13u ng=1

.ends jinsa_colmux
