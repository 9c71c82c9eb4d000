* ==============================================================================
* jinsa_colmux.spice : 4:1 read mux, write mux and write driver
* ==============================================================================
* The read mux joins the selected column to the amplifier inputs IN and INB
* while SE is low, and opens when SE rises so the amplifier keeps the sampled
* differential. While WRITE is high the write mux joins the selected column
* to the driven data lines WD and WDB.

.subckt jinsa_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_N YSEL0 YSEL1 YSEL2 YSEL3
+ WRITE D SE IN INB VDD VSS

* ------------------------------------------------------------------------------
* Read select
* ------------------------------------------------------------------------------
* RSELB = NAND(YSEL, not SE) is low on the selected column until SE rises.

XSEN    SEB     SE      VSS     VSS     sg13_lv_nmos w=0.30u l=0.13u ng=1   $ drives four NAND inputs
XSEP    SEB     SE      VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1

XRS0N1  RSELB0  YSEL0   RSM0    VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS0N2  RSM0    SEB     VSS     VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS0P1  RSELB0  YSEL0   VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1
XRS0P2  RSELB0  SEB     VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1   $ opens the mux within 20 ps of SE

XRS1N1  RSELB1  YSEL1   RSM1    VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS1N2  RSM1    SEB     VSS     VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS1P1  RSELB1  YSEL1   VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1
XRS1P2  RSELB1  SEB     VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1

XRS2N1  RSELB2  YSEL2   RSM2    VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS2N2  RSM2    SEB     VSS     VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS2P1  RSELB2  YSEL2   VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1
XRS2P2  RSELB2  SEB     VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1

XRS3N1  RSELB3  YSEL3   RSM3    VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS3N2  RSM3    SEB     VSS     VSS     sg13_lv_nmos w=0.60u l=0.13u ng=1
XRS3P1  RSELB3  YSEL3   VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1
XRS3P2  RSELB3  SEB     VDD     VDD     sg13_lv_pmos w=0.60u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Read mux
* ------------------------------------------------------------------------------
* 1.5 um keeps the 14 fF amplifier input within an estimated 20 mV of a
* bitline that falls at 0.55 mV/ps.

XMR0    BL0     RSELB0  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1   $ 2 kohm at ss_cold, 1.5 fF on the bitline
XMRB0   BLB0    RSELB0  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMR1    BL1     RSELB1  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMRB1   BLB1    RSELB1  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMR2    BL2     RSELB2  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMRB2   BLB2    RSELB2  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMR3    BL3     RSELB3  IN      VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMRB3   BLB3    RSELB3  INB     VDD     sg13_lv_pmos w=1.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Amplifier input precharge
* ------------------------------------------------------------------------------
* Brings IN and INB to VDD in every low half of the clock, even when no
* column is selected.

XPIN    IN      PRE_N   VDD     VDD     sg13_lv_pmos w=0.30u l=0.13u ng=1   $ 20 fF in a 13 ns low half
XPINB   INB     PRE_N   VDD     VDD     sg13_lv_pmos w=0.30u l=0.13u ng=1
XEQIN   IN      PRE_N   INB     VDD     sg13_lv_pmos w=0.30u l=0.13u ng=1   $ removes the last read's differential

* ------------------------------------------------------------------------------
* Write select
* ------------------------------------------------------------------------------
* WSEL = YSEL and WRITE, as a NAND and an inverter.

XWS0N1  WSB0    YSEL0   WSM0    VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS0N2  WSM0    WRITE   VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS0P1  WSB0    YSEL0   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS0P2  WSB0    WRITE   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS0IN  WSEL0   WSB0    VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS0IP  WSEL0   WSB0    VDD     VDD     sg13_lv_pmos w=2.0u  l=0.13u ng=1   $ two 1.5 um mux gates and 10 fF of drawn wire in 50 ps

XWS1N1  WSB1    YSEL1   WSM1    VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS1N2  WSM1    WRITE   VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS1P1  WSB1    YSEL1   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS1P2  WSB1    WRITE   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS1IN  WSEL1   WSB1    VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS1IP  WSEL1   WSB1    VDD     VDD     sg13_lv_pmos w=2.0u  l=0.13u ng=1

XWS2N1  WSB2    YSEL2   WSM2    VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS2N2  WSM2    WRITE   VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS2P1  WSB2    YSEL2   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS2P2  WSB2    WRITE   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS2IN  WSEL2   WSB2    VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS2IP  WSEL2   WSB2    VDD     VDD     sg13_lv_pmos w=2.0u  l=0.13u ng=1

XWS3N1  WSB3    YSEL3   WSM3    VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS3N2  WSM3    WRITE   VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS3P1  WSB3    YSEL3   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS3P2  WSB3    WRITE   VDD     VDD     sg13_lv_pmos w=0.80u l=0.13u ng=1
XWS3IN  WSEL3   WSB3    VSS     VSS     sg13_lv_nmos w=0.80u l=0.13u ng=1
XWS3IP  WSEL3   WSB3    VDD     VDD     sg13_lv_pmos w=2.0u  l=0.13u ng=1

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
