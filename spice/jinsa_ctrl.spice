* ==============================================================================
* jinsa_ctrl.spice : input flops, cycle timing and sense latch
* ==============================================================================

.subckt jinsa_ctrl CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DLY
+ RA0 RA1 RA2 RA3 RAN0 RAN1 RAN2 RAN3 YSEL0 YSEL1 YSEL2 YSEL3 D0 D1 D2 D3
+ LAUNCH WLEN PRE_N SE WRITE VDD VSS

* ------------------------------------------------------------------------------
* Input flops
* ------------------------------------------------------------------------------
* Clocked straight from the pin. A buffer here would delay the sampling edge
* and put a hold time on the pins.

XFADDR0 COLUMN0  COLUMN0_B CLK ADDR0 VDD VDD VSS sg13g2_dfrbp_1
XFADDR1 COLUMN1  COLUMN1_B CLK ADDR1 VDD VDD VSS sg13g2_dfrbp_1
XFADDR2 RA0      RAN0      CLK ADDR2 VDD VDD VSS sg13g2_dfrbp_1
XFADDR3 RA1      RAN1      CLK ADDR3 VDD VDD VSS sg13g2_dfrbp_1
XFADDR4 RA2      RAN2      CLK ADDR4 VDD VDD VSS sg13g2_dfrbp_1
XFADDR5 RA3      RAN3      CLK ADDR5 VDD VDD VSS sg13g2_dfrbp_1
XFDIN0  D0       DATA0_B   CLK DIN0  VDD VDD VSS sg13g2_dfrbp_1
XFDIN1  D1       DATA1_B   CLK DIN1  VDD VDD VSS sg13g2_dfrbp_1
XFDIN2  D2       DATA2_B   CLK DIN2  VDD VDD VSS sg13g2_dfrbp_1
XFDIN3  D3       DATA3_B   CLK DIN3  VDD VDD VSS sg13g2_dfrbp_1
XFWE    WRITING  READING   CLK WE    VDD VDD VSS sg13g2_dfrbp_1
XFEN    ENABLED  ENABLED_B CLK EN    VDD VDD VSS sg13g2_dfrbp_1

* column decoder
XYSEL0 YSEL0 COLUMN1   COLUMN0   VDD VSS sg13g2_nor2_2   $ about 80 fF of drawn wire and mux gates over four slices
XYSEL1 YSEL1 COLUMN1   COLUMN0_B VDD VSS sg13g2_nor2_2
XYSEL2 YSEL2 COLUMN1_B COLUMN0   VDD VSS sg13g2_nor2_2
XYSEL3 YSEL3 COLUMN1_B COLUMN0_B VDD VSS sg13g2_nor2_2

* ------------------------------------------------------------------------------
* Clock and flop replica
* ------------------------------------------------------------------------------
* A thirteenth flop toggles on every rising edge, and a latch that is open
* while CLK is low holds its state from before the edge. Their XOR rises one
* flop delay after the edge, so the timing below starts when the registered
* address moves, at every corner, and needs no reset at power-up.

XBCLOCK  CLOCK   CLK VDD VSS sg13g2_buf_2

XFTOGGLE TOGGLE  TOGGLE_B CLK TOGGLE_B VDD VDD VSS sg13g2_dfrbp_1
XLHELD   HELD    TOGGLE   CLK   VDD VDD VSS sg13g2_dllrq_1   $ closes from the pin, well before TOGGLE moves
XCTOGGLE TOGGLE  VSS cparasitic c=4f   $ loaded like a row address line
XMOVED   MOVED   TOGGLE HELD VDD VSS sg13g2_xor2_1

XDDECODED DECODED MOVED VDD VSS sg13g2_dlygate4sd1_1   $ predecode allowance, 150 ps at tt

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
* PRE_N rises one XOR delay after ENABLED has settled, so an idle cycle after
* an access makes no pulse. It is held high by DLY and by SE as well. DLY
* falls only after the replica wordline has fallen, so the bitlines never
* precharge under an open row or an enabled sense amplifier.

XNPRE PRECHARGE_B MOVED CLOCK ENABLED VDD VSS sg13g2_nand3_1

XDLYP DLY_B DLY VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XDLYN DLY_B DLY VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* PRE_N = not (PRECHARGE_B and DLY_B and SE_B)
XPREP1 PRE_N  PRECHARGE_B VDD    VDD sg13_lv_pmos w=3.00u l=0.13u ng=2   $ 10 fF of wire and 15 fF of precharge gates
XPREP2 PRE_N  DLY_B       VDD    VDD sg13_lv_pmos w=1.00u l=0.13u ng=1   $ holds only
XPREP3 PRE_N  SE_B        VDD    VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XPREN1 PRE_N  PRECHARGE_B STACK1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XPREN2 STACK1 DLY_B       STACK2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XPREN3 STACK2 SE_B        VSS    VSS sg13_lv_nmos w=1.50u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Sense timing launch
* ------------------------------------------------------------------------------
* LAUNCH starts the delay line's replica wordline one predecode allowance
* ahead of WLEN, through a gate like WLEN's, so SE at code 0 comes as the
* selected wordline rises. It falls with CLK.
* LAUNCH_B = not (MOVED and CLOCK and ENABLED)
XLAUNCHP1 LAUNCH_B      MOVED   VDD           VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XLAUNCHP2 LAUNCH_B      CLOCK   VDD           VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XLAUNCHP3 LAUNCH_B      ENABLED VDD           VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XLAUNCHN1 LAUNCH_B      MOVED   LAUNCH_STACK1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XLAUNCHN2 LAUNCH_STACK1 CLOCK   LAUNCH_STACK2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XLAUNCHN3 LAUNCH_STACK2 ENABLED VSS           VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XILAUNCH  LAUNCH        LAUNCH_B VDD VSS sg13g2_inv_2   $ a sharp edge, SE at code 0 as the wordline rises

* ------------------------------------------------------------------------------
* Wordline and write enables
* ------------------------------------------------------------------------------

* WLEN_B = not (DECODED and CLOCK and ENABLED and SENSE_B)
XWLENP1 WLEN_B DECODED VDD   VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XWLENP2 WLEN_B CLOCK   VDD   VDD sg13_lv_pmos w=1.50u l=0.13u ng=1   $ closes the row at once when CLK falls
XWLENP3 WLEN_B ENABLED VDD   VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XWLENP4 WLEN_B SENSE_B VDD   VDD sg13_lv_pmos w=2.00u l=0.13u ng=2   $ closes the row 70 ps after SE at tt
XWLENN1 WLEN_B DECODED GATE1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XWLENN2 GATE1  CLOCK   GATE2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XWLENN3 GATE2  ENABLED GATE3 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XWLENN4 GATE3  SENSE_B VSS   VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XIWLEN  WLEN   WLEN_B  VDD VSS sg13g2_inv_4   $ 16 NAND3 inputs and 6 fF of wire

XNWRITE  WRITE_B  DECODED CLOCK ENABLED WRITING VDD VSS sg13g2_nand4_1
XIWRITE  WRITE    WRITE_B                       VDD VSS sg13g2_inv_2   $ 10 fF of wire and 4 fF of driver gates

XNACTIVE ACTIVE_B DECODED CLOCK ENABLED         VDD VSS sg13g2_nand3_1
XIACTIVE ACTIVE   ACTIVE_B                      VDD VSS sg13g2_inv_1

* ------------------------------------------------------------------------------
* Sense latch
* ------------------------------------------------------------------------------
* SENSE_B = not (DLY and READING, or SE and ACTIVE). DLY sets it in a read,
* and it holds until ACTIVE falls with CLK. WLEN takes SENSE_B, so the
* wordline closes at SE and cannot reopen in the same cycle. CLOCK takes WLEN
* down before ACTIVE can release the latch, so the release makes no glitch.

XLN1 SENSE_B DLY     SET   VSS sg13_lv_nmos w=2.00u l=0.13u ng=2   $ DLY nearest the output, it arrives last
XLN2 SET     READING VSS   VSS sg13_lv_nmos w=3.00u l=0.13u ng=2   $ static in the cycle, so wide
XLN3 SENSE_B SE      HOLD  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XLN4 HOLD    ACTIVE  VSS   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XLP1 RESET   DLY     VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1   $ weak, so DLY meets little fight
XLP2 RESET   READING VDD   VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XLP3 SENSE_B SE      RESET VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XLP4 SENSE_B ACTIVE  RESET VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* sense enable driver
XSEP SE   SENSE_B VDD VDD sg13_lv_pmos w=16.5u l=0.13u ng=10  $ 160 fF of drawn slice wire and gates, sets SE at code 0
XSEN SE   SENSE_B VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2
XISE SE_B SE      VDD VSS sg13g2_inv_1

.ends jinsa_ctrl
