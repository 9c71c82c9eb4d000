* ==============================================================================
* macro.sp : JINSA with its supplies and kit flop loads
* ==============================================================================

* The blocks are not included here. A deck includes bench/blocks.sp first,
* and a command bench takes them from the sign-off run's netlist alone.

.include bench/probes.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each block has its own supply source, so its current can be read alone.
* The buffers and loads of the bench take their own supply.

VCTRL   vdd_ctrl   0 {vdd}
VDELAY  vdd_delay  0 {vdd}
VROWDEC vdd_rowdec 0 {vdd}
VARRAY  vdd_array  0 {vdd}
VSLICE  vdd_slice  0 {vdd}
VBENCH  vdd_bench  0 {vdd}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XDUT clk en we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 trim0 trim1 trim2
+ vdd_ctrl vdd_delay vdd_rowdec vdd_array vdd_slice 0 jinsa_core

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------

XFOUT0 capture0 capture0_n clk dout0 vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFOUT1 capture1 capture1_n clk dout1 vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFOUT2 capture2 capture2_n clk dout2 vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XFOUT3 capture3 capture3_n clk dout3 vdd_bench vdd_bench 0 sg13g2_dfrbp_1
XCOUT0 dout0 0 cparasitic c=15f
XCOUT1 dout1 0 cparasitic c=15f
XCOUT2 dout2 0 cparasitic c=15f
XCOUT3 dout3 0 cparasitic c=15f
