* ==============================================================================
* jinsa_ctrl.spice : input flops, cycle timing and sense latch
* ==============================================================================

.include spice/jinsa_flop.spice

.subckt jinsa_ctrl CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DLY
+ RA0 RA1 RA2 RA3 RAN0 RAN1 RAN2 RAN3 YSELB0 YSELB1 YSELB2 YSELB3 WSEL0 WSEL1 WSEL2 WSEL3
+ D0 D1 D2 D3 LAUNCH WLEN PRE_N SE SE_B VDD VSS

* ------------------------------------------------------------------------------
* Input flops
* ------------------------------------------------------------------------------
* Two inverters from the pin give the clock phases of every flop. CLKP rises
* about 170 ps after CLK at tt, which still precedes an input launched by a
* kit flop on the same edge (bench hold). Wider phase drivers cut this to
* 110 ps but cost 19 fJ a read.

XCLKBN  CLKB  CLK  VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1   $ 13 flops and the held latch, 10 fF of gate and 10 fF of wire
XCLKBP  CLKB  CLK  VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XCLKPN  CLKP  CLKB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XCLKPP  CLKP  CLKB VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XCCLKB  CLKB  VSS  cparasitic c=10f   $ along the flop row, 60 um
XCCLKP  CLKP  VSS  cparasitic c=10f

XFADDR0 ADDR0 CLKP CLKB COLUMN0 COLUMN0_B VDD VSS jinsa_flop
XFADDR1 ADDR1 CLKP CLKB COLUMN1 COLUMN1_B VDD VSS jinsa_flop
XFADDR2 ADDR2 CLKP CLKB RA0     RAN0      VDD VSS jinsa_flop
XFADDR3 ADDR3 CLKP CLKB RA1     RAN1      VDD VSS jinsa_flop
XFADDR4 ADDR4 CLKP CLKB RA2     RAN2      VDD VSS jinsa_flop
XFADDR5 ADDR5 CLKP CLKB RA3     RAN3      VDD VSS jinsa_flop
XFDIN0  DIN0  CLKP CLKB D0      DATA0_B   VDD VSS jinsa_flop
XFDIN1  DIN1  CLKP CLKB D1      DATA1_B   VDD VSS jinsa_flop
XFDIN2  DIN2  CLKP CLKB D2      DATA2_B   VDD VSS jinsa_flop
XFDIN3  DIN3  CLKP CLKB D3      DATA3_B   VDD VSS jinsa_flop
XFWE    WE    CLKP CLKB WRITING READING   VDD VSS jinsa_flop
XFEN    EN    CLKP CLKB ENABLED ENABLED_B VDD VSS jinsa_flop

* column decoder
* YSELB drives the read mux gates of the four slices directly, low on the
* selected column, so no slice holds a select inverter whose output would
* toggle at every column change. A single-strength NAND settles it within
* the predecode allowance and halves the load on the column flops.
XYSELB0 YSELB0 COLUMN1_B COLUMN0_B VDD VSS sg13g2_nand2_1   $ eight 1.5 um mux gates and 50 um
XYSELB1 YSELB1 COLUMN1_B COLUMN0   VDD VSS sg13g2_nand2_1
XYSELB2 YSELB2 COLUMN1   COLUMN0_B VDD VSS sg13g2_nand2_1
XYSELB3 YSELB3 COLUMN1   COLUMN0   VDD VSS sg13g2_nand2_1

* ------------------------------------------------------------------------------
* Clock and flop replica
* ------------------------------------------------------------------------------
* A thirteenth flop toggles on every rising edge, and a latch that is open
* while CLK is low holds its state from before the edge. Their XOR rises one
* flop delay after the edge, so the timing below starts when the registered
* address moves, at every corner, and needs no reset at power-up.

XBCLOCK  CLOCK   CLK VDD VSS sg13g2_buf_1   $ five NAND inputs, each ahead of MOVED at the rising edge

XFTOGGLE TOGGLE_B CLKP CLKB TOGGLE TOGGLE_B VDD VSS jinsa_flop
XCTOGGLE TOGGLE  VSS cparasitic c=4f   $ loaded like a row address line

* held latch, open while CLK is low
* Its gate closes from the pin, well before CLKP lets TOGGLE move. It shares
* the flops' CLKB, where a kit latch buffered its own gate at every edge.
XHTN     TOGGLE  CLKB    HELD_M VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XHTP     TOGGLE  CLK     HELD_M VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XHIN     HELD_B  HELD_M  VSS    VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XHIP     HELD_B  HELD_M  VDD    VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XHKN1    HKN     HELD_B  VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ keeper, minimum so the gate overrides it
XHKN2    HELD_M  CLK     HKN    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHKP1    HKP     HELD_B  VDD    VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XHKP2    HELD_M  CLKB    HKP    VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XHON     HELD    HELD_B  VSS    VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XHOP     HELD    HELD_B  VDD    VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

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
XPREP2 PRE_N  DLY_B       VDD    VDD sg13_lv_pmos w=0.50u l=0.13u ng=1   $ holds only
XPREP3 PRE_N  SE_B        VDD    VDD sg13_lv_pmos w=0.50u l=0.13u ng=1   $ holds only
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
XLAUNCHP1 LAUNCH_B      MOVED   VDD           VDD sg13_lv_pmos w=0.50u l=0.13u ng=1   $ CLOCK ends the pulse, so this only holds
XLAUNCHP2 LAUNCH_B      CLOCK   VDD           VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XLAUNCHP3 LAUNCH_B      ENABLED VDD           VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XLAUNCHN1 LAUNCH_B      MOVED   LAUNCH_STACK1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XLAUNCHN2 LAUNCH_STACK1 CLOCK   LAUNCH_STACK2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XLAUNCHN3 LAUNCH_STACK2 ENABLED VSS           VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XILAUNCH  LAUNCH        LAUNCH_B VDD VSS sg13g2_inv_2   $ a sharp edge, SE at code 0 as the wordline rises

* ------------------------------------------------------------------------------
* Wordline and write enables
* ------------------------------------------------------------------------------

* The row closes from DLY itself, through a light NAND2, instead of from
* the SE latch, whose output carries the SE driver. The wordline then falls
* about 165 ps after SE at tt instead of 200 ps. DLY stays high until the
* replica wordline falls after CLK, so the row cannot reopen in the cycle.
XCLOSEP1 CLOSE_B DLY     VDD         VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XCLOSEP2 CLOSE_B READING VDD         VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XCLOSEN1 CLOSE_B DLY     CLOSE_STACK VSS sg13_lv_nmos w=1.00u l=0.13u ng=1   $ DLY nearest the output, it arrives last
XCLOSEN2 CLOSE_STACK READING VSS     VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* WLEN_B = not (DECODED and CLOCK and ENABLED and CLOSE_B)
XWLENP1 WLEN_B DECODED VDD   VDD sg13_lv_pmos w=0.50u l=0.13u ng=1   $ CLOCK or CLOSE_B ends the pulse, so this only holds
XWLENP2 WLEN_B CLOCK   VDD   VDD sg13_lv_pmos w=1.50u l=0.13u ng=1   $ closes the row at once when CLK falls
XWLENP3 WLEN_B ENABLED VDD   VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XWLENP4 WLEN_B CLOSE_B VDD   VDD sg13_lv_pmos w=2.00u l=0.13u ng=2   $ closes the row in a read
XWLENN1 WLEN_B DECODED GATE1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XWLENN2 GATE1  CLOCK   GATE2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XWLENN3 GATE2  ENABLED GATE3 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XWLENN4 GATE3  CLOSE_B VSS   VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XIWLEN  WLEN   WLEN_B  VDD VSS sg13g2_inv_4   $ 16 NAND3 inputs and 6 fF of wire

XNWRITE  WRITE_B  DECODED CLOCK ENABLED WRITING VDD VSS sg13g2_nand4_1

* write select, WSEL = YSEL and WRITE
XWSEL0   WSEL0    YSELB0 WRITE_B                VDD VSS sg13g2_nor2_1   $ eight 1.5 um write mux gates and 50 um, with half a period to rise
XWSEL1   WSEL1    YSELB1 WRITE_B                VDD VSS sg13g2_nor2_1
XWSEL2   WSEL2    YSELB2 WRITE_B                VDD VSS sg13g2_nor2_1
XWSEL3   WSEL3    YSELB3 WRITE_B                VDD VSS sg13g2_nor2_1

XNACTIVE ACTIVE_B DECODED CLOCK ENABLED         VDD VSS sg13g2_nand3_1
XIACTIVE ACTIVE   ACTIVE_B                      VDD VSS sg13g2_inv_1

* ------------------------------------------------------------------------------
* Sense latch
* ------------------------------------------------------------------------------
* SENSE_B = not (DLY and READING, or SE and ACTIVE). DLY sets it in a read,
* and it holds SE until ACTIVE falls with CLK.

XLN1 SENSE_B DLY     SET   VSS sg13_lv_nmos w=2.00u l=0.13u ng=2   $ DLY nearest the output, it arrives last
XLN2 SET     READING VSS   VSS sg13_lv_nmos w=3.00u l=0.13u ng=2   $ static in the cycle, so wide
XLN3 SENSE_B SE      HOLD  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XLN4 HOLD    ACTIVE  VSS   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XLP1 RESET   DLY     VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1   $ weak, so DLY meets little fight
XLP2 RESET   READING VDD   VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XLP3 SENSE_B SE      RESET VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XLP4 SENSE_B ACTIVE  RESET VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* sense enable driver
XSEP SE   SENSE_B VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=4   $ 100 fF of drawn slice wire and gates, sets SE at code 0
XSEN SE   SENSE_B VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XISE SE_B SE      VDD VSS sg13g2_inv_1   $ also stops the delay line once SE has fired

.ends jinsa_ctrl
