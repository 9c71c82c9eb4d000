* ==============================================================================
* jinsa_delay.spice : self-timing delay line with 3-bit trim
* ==============================================================================

* ------------------------------------------------------------------------------
* Trim load unit
* ------------------------------------------------------------------------------
* A MOS gate behind a transmission gate. A PMOS switch alone lets go of the
* gate close to the output stage's trip point at ss_cold, which spread the
* steps there by 23%.

.subckt jinsa_delay_unit NODE SELECT SELECT_B VDD VSS
XSP NODE SELECT_B LOAD VDD sg13_lv_pmos w=2.00u l=0.13u ng=4   $ fingers keep the drain on the node small
XSN NODE SELECT   LOAD VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XC  VSS  LOAD     VSS  VSS sg13_lv_nmos w=1.65u l=0.50u ng=1   $ about 9 fF, a step of 40 to 50 mV at tt with the drawn slice
.ends jinsa_delay_unit

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------

.subckt jinsa_delay LAUNCH STOP_B TRIM0 TRIM1 TRIM2 DLY VDD VSS

* replica wordline driver
* LAUNCH rises one predecode allowance ahead of WLEN, so the replica wordline
* leads the rows by about the fixed delay of the SE path, and code 0 fires SE
* as the selected wordline rises. LAUNCH and the replica fall with CLK.
XRN3 REPLICA_B LAUNCH N2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1   $ the row decoder's NAND3, LAUNCH nearest the output
XRN2 N2        VDD  N1  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XRN1 N1        VDD  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XRP3 REPLICA_B LAUNCH VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XRP2 REPLICA_B VDD  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XRP1 REPLICA_B VDD  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XRND REPLICA_WL REPLICA_B VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XRPD REPLICA_WL REPLICA_B VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1

* replica wordline load
* The 32 access gates of one row split as in a read: the side storing 0
* inverts (drain and source at VSS here, so no read current flows), and the
* side storing 1 sees the precharged bitline at its source and stays off.
XG00 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG01 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG02 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG03 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG04 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG05 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG06 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG07 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG08 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG09 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG10 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG11 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG12 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG13 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG14 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG15 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG16 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG17 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG18 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG19 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG20 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG21 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG22 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG23 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG24 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG25 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG26 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG27 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG28 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG29 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG30 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG31 VDD REPLICA_WL VDD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XCWL REPLICA_WL VSS cparasitic c=9f    $ 14 fF of wordline less the next stages' 5 fF of gate

* starved stage
* The reset PMOS takes LAUNCH, which turns it off before the replica wordline
* starts to rise, so it never fights the starved pull-down. STOP_B holds the
* starved NMOS's gate at VDD until SE has fired, and then stops the starved
* node and the trim units near DLY's trip point instead of at VSS.
XSP STARVED LAUNCH     VDD  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1   $ seven units back to 90% in 1.1 ns at ss_cold
XSS STARVED STOP_B     FOOT VSS sg13_lv_nmos w=0.60u l=0.13u ng=1   $ gate at VDD while timing, sets the current, 44 mV of bitline a step at tt
XSN FOOT    REPLICA_WL VSS  VSS sg13_lv_nmos w=2.00u l=0.13u ng=1   $ wide, so the current is the starving device's

* output stage
* DLY is pulled up by a PMOS on the starved node alone, which trips it near
* VDD - |Vtp| with no NMOS to fight, and pulled down only once the replica
* wordline has fallen. In between it floats low.
XWP WORDLINE_B REPLICA_WL VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XWN WORDLINE_B REPLICA_WL VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1   $ lets go of DLY early, keeps the first step within 20% at ff_hot
XDP DLY        STARVED    VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2   $ sharp DLY edge, so the latch adds no code-dependent delay
XDN DLY        WORDLINE_B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* trim select
XT0 TRIM0_B TRIM0 VDD VSS sg13g2_inv_1
XT1 TRIM1_B TRIM1 VDD VSS sg13g2_inv_1
XT2 TRIM2_B TRIM2 VDD VSS sg13g2_inv_2

* binary-weighted trim load
XU0  STARVED TRIM0 TRIM0_B VDD VSS jinsa_delay_unit
XU10 STARVED TRIM1 TRIM1_B VDD VSS jinsa_delay_unit
XU11 STARVED TRIM1 TRIM1_B VDD VSS jinsa_delay_unit
XU20 STARVED TRIM2 TRIM2_B VDD VSS jinsa_delay_unit
XU21 STARVED TRIM2 TRIM2_B VDD VSS jinsa_delay_unit
XU22 STARVED TRIM2 TRIM2_B VDD VSS jinsa_delay_unit
XU23 STARVED TRIM2 TRIM2_B VDD VSS jinsa_delay_unit

.ends jinsa_delay
