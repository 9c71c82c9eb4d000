* ==============================================================================
* jinsa_rowdec.spice : static 4-to-16 row decoder with wordline drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Predecoder gate
* ------------------------------------------------------------------------------

.subckt jinsa_rowdec_predecode A B P VDD VSS
XNA  N1 A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1   $ small, as every row address line moves in a read
XNB  NB B N1  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPA  NB A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1   $ rise and fall alike on 4 fF
XPB  NB B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNP  P  NB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1   $ drives four NAND3 gates and 15 um of wire
XPP  P  NB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XCP  P  VSS cparasitic c=3f                            $ 15 um along the driver column
.ends jinsa_rowdec_predecode

* ------------------------------------------------------------------------------
* Wordline driver
* ------------------------------------------------------------------------------
* The NAND3 takes WLEN at the input nearest the output, so the wordline
* follows WLEN with one stack delay once the address is settled.

.subckt jinsa_rowdec_driver LOW HIGH WLEN WL VDD VSS
XN1 N1 LOW  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1   $ small on the predecode lines, the delay line's replica matches
XN2 N2 HIGH N1  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN3 WB WLEN N2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1   $ nearest the output, it switches last
XP1 WB LOW  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP2 WB HIGH VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP3 WB WLEN VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1   $ wordline falls within 0.3 ns of SE at ss_cold
XND WL WB   VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1   $ closes the row soon after SE, only one row loads WB
XPD WL WB   VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1   $ 10-90% rise in 150 ps into 25 fF at ss_cold
.ends jinsa_rowdec_driver

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
* RA1:RA0 select LOW0..LOW3 and RA3:RA2 select HIGH0..HIGH3. Row r takes
* LOW(r mod 4) and HIGH(r div 4).

.subckt jinsa_rowdec RA0 RA1 RA2 RA3 RAN0 RAN1 RAN2 RAN3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders
XLOW0  RAN0 RAN1 LOW0  VDD VSS jinsa_rowdec_predecode
XLOW1  RA0  RAN1 LOW1  VDD VSS jinsa_rowdec_predecode
XLOW2  RAN0 RA1  LOW2  VDD VSS jinsa_rowdec_predecode
XLOW3  RA0  RA1  LOW3  VDD VSS jinsa_rowdec_predecode
XHIGH0 RAN2 RAN3 HIGH0 VDD VSS jinsa_rowdec_predecode
XHIGH1 RA2  RAN3 HIGH1 VDD VSS jinsa_rowdec_predecode
XHIGH2 RAN2 RA3  HIGH2 VDD VSS jinsa_rowdec_predecode
XHIGH3 RA2  RA3  HIGH3 VDD VSS jinsa_rowdec_predecode

* wordline drivers
XROW0  LOW0 HIGH0 WLEN WL0  VDD VSS jinsa_rowdec_driver
XROW1  LOW1 HIGH0 WLEN WL1  VDD VSS jinsa_rowdec_driver
XROW2  LOW2 HIGH0 WLEN WL2  VDD VSS jinsa_rowdec_driver
XROW3  LOW3 HIGH0 WLEN WL3  VDD VSS jinsa_rowdec_driver
XROW4  LOW0 HIGH1 WLEN WL4  VDD VSS jinsa_rowdec_driver
XROW5  LOW1 HIGH1 WLEN WL5  VDD VSS jinsa_rowdec_driver
XROW6  LOW2 HIGH1 WLEN WL6  VDD VSS jinsa_rowdec_driver
XROW7  LOW3 HIGH1 WLEN WL7  VDD VSS jinsa_rowdec_driver
XROW8  LOW0 HIGH2 WLEN WL8  VDD VSS jinsa_rowdec_driver
XROW9  LOW1 HIGH2 WLEN WL9  VDD VSS jinsa_rowdec_driver
XROW10 LOW2 HIGH2 WLEN WL10 VDD VSS jinsa_rowdec_driver
XROW11 LOW3 HIGH2 WLEN WL11 VDD VSS jinsa_rowdec_driver
XROW12 LOW0 HIGH3 WLEN WL12 VDD VSS jinsa_rowdec_driver
XROW13 LOW1 HIGH3 WLEN WL13 VDD VSS jinsa_rowdec_driver
XROW14 LOW2 HIGH3 WLEN WL14 VDD VSS jinsa_rowdec_driver
XROW15 LOW3 HIGH3 WLEN WL15 VDD VSS jinsa_rowdec_driver

.ends jinsa_rowdec
