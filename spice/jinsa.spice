* ==============================================================================
* jinsa.spice : top cell of the 64 x 4 waveform-store SRAM
* ==============================================================================
* The leaf blocks are not included here. A deck includes them first and this
* file last, so that the sign-off run can put in its own copies of the leaves.
* jinsa_core brings out one supply for each block, so that benches can
* measure each block's current. jinsa ties them together.

.subckt jinsa CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
+ TRIM0 TRIM1 TRIM2 VDD VSS
XCORE CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
+ TRIM0 TRIM1 TRIM2 VDD VDD VDD VDD VDD VSS jinsa_core
.ends jinsa

.subckt jinsa_core CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
+ TRIM0 TRIM1 TRIM2 VDD_CTRL VDD_DELAY VDD_ROWDEC VDD_ARRAY VDD_SLICE VSS

* ------------------------------------------------------------------------------
* Control and timing
* ------------------------------------------------------------------------------

XCTRL CLK EN WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DLY
+ RA0 RA1 RA2 RA3 RAN0 RAN1 RAN2 RAN3 YSELB0 YSELB1 YSELB2 YSELB3 WSEL0 WSEL1 WSEL2 WSEL3
+ D0 D1 D2 D3 LAUNCH WLEN PRE_N SE SE_B VDD_CTRL VSS jinsa_ctrl

XDELAY LAUNCH SE_B TRIM0 TRIM1 TRIM2 DLY VDD_DELAY VSS jinsa_delay

* ------------------------------------------------------------------------------
* Rows and array
* ------------------------------------------------------------------------------

XROWDEC RA0 RA1 RA2 RA3 RAN0 RAN1 RAN2 RAN3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_ROWDEC VSS jinsa_rowdec

XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_ARRAY VSS jinsa_array

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------
* Slice b holds columns 4b to 4b+3 and data bit b.

XSLICE0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3
+ PRE_N YSELB0 YSELB1 YSELB2 YSELB3 WSEL0 WSEL1 WSEL2 WSEL3 D0 SE DOUT0 VDD_SLICE VSS jinsa_slice
XSLICE1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7
+ PRE_N YSELB0 YSELB1 YSELB2 YSELB3 WSEL0 WSEL1 WSEL2 WSEL3 D1 SE DOUT1 VDD_SLICE VSS jinsa_slice
XSLICE2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11
+ PRE_N YSELB0 YSELB1 YSELB2 YSELB3 WSEL0 WSEL1 WSEL2 WSEL3 D2 SE DOUT2 VDD_SLICE VSS jinsa_slice
XSLICE3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15
+ PRE_N YSELB0 YSELB1 YSELB2 YSELB3 WSEL0 WSEL1 WSEL2 WSEL3 D3 SE DOUT3 VDD_SLICE VSS jinsa_slice

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* Lengths assume a core 45 um wide and 40 um tall at 0.2 fF/um.

XCPRE    PRE_N  VSS cparasitic c=10f  $ across four slices, 50 um
XCSE     SE     VSS cparasitic c=10f  $ across four slices, 50 um
XCWLEN   WLEN   VSS cparasitic c=6f   $ to the row decoder, 30 um
XCYS0    YSELB0 VSS cparasitic c=10f  $ across four slices, 50 um
XCWS0    WSEL0  VSS cparasitic c=10f  $ across four slices, 50 um
XCYS1    YSELB1 VSS cparasitic c=10f  $ across four slices, 50 um
XCWS1    WSEL1  VSS cparasitic c=10f  $ across four slices, 50 um
XCYS2    YSELB2 VSS cparasitic c=10f  $ across four slices, 50 um
XCWS2    WSEL2  VSS cparasitic c=10f  $ across four slices, 50 um
XCYS3    YSELB3 VSS cparasitic c=10f  $ across four slices, 50 um
XCWS3    WSEL3  VSS cparasitic c=10f  $ across four slices, 50 um
XCRA0    RA0    VSS cparasitic c=4f   $ to the predecoders, 20 um
XCRAN0   RAN0   VSS cparasitic c=4f   $ to the predecoders, 20 um
XCRA1    RA1    VSS cparasitic c=4f   $ to the predecoders, 20 um
XCRAN1   RAN1   VSS cparasitic c=4f   $ to the predecoders, 20 um
XCRA2    RA2    VSS cparasitic c=4f   $ to the predecoders, 20 um
XCRAN2   RAN2   VSS cparasitic c=4f   $ to the predecoders, 20 um
XCRA3    RA3    VSS cparasitic c=4f   $ to the predecoders, 20 um
XCRAN3   RAN3   VSS cparasitic c=4f   $ to the predecoders, 20 um
XCDLY    DLY    VSS cparasitic c=2f   $ delay line to control, 10 um
XCLAUNCH LAUNCH VSS cparasitic c=2f   $ control to delay line, 10 um
XCSEB    SE_B   VSS cparasitic c=2f   $ control to delay line, 10 um

.ends jinsa_core
