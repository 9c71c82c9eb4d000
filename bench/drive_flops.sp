* ==============================================================================
* drive_flops.sp : inputs launched by kit flops on the same clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------
* Each input comes from a kit flop clocked by CLK, as a user's counter would
* give it, so it changes one clock-to-output delay after the edge. The flops
* are held in reset until just before the first edge.

XBCLK   clk   clk_source   vdd_bench 0 sg13g2_buf_4
XBRESET reset reset_source vdd_bench 0 sg13g2_buf_1
XBEN     en_d     en_source     vdd_bench 0 sg13g2_buf_1
XBWE     we_d     we_source     vdd_bench 0 sg13g2_buf_1
XBADDR0  addr0_d  addr0_source  vdd_bench 0 sg13g2_buf_1
XBADDR1  addr1_d  addr1_source  vdd_bench 0 sg13g2_buf_1
XBADDR2  addr2_d  addr2_source  vdd_bench 0 sg13g2_buf_1
XBADDR3  addr3_d  addr3_source  vdd_bench 0 sg13g2_buf_1
XBADDR4  addr4_d  addr4_source  vdd_bench 0 sg13g2_buf_1
XBADDR5  addr5_d  addr5_source  vdd_bench 0 sg13g2_buf_1
XBDIN0   din0_d   din0_source   vdd_bench 0 sg13g2_buf_1
XBDIN1   din1_d   din1_source   vdd_bench 0 sg13g2_buf_1
XBDIN2   din2_d   din2_source   vdd_bench 0 sg13g2_buf_1
XBDIN3   din3_d   din3_source   vdd_bench 0 sg13g2_buf_1
XFEN     en     en_n     clk en_d     reset vdd_bench 0 sg13g2_dfrbp_1
XFWE     we     we_n     clk we_d     reset vdd_bench 0 sg13g2_dfrbp_1
XFADDR0  addr0  addr0_n  clk addr0_d  reset vdd_bench 0 sg13g2_dfrbp_1
XFADDR1  addr1  addr1_n  clk addr1_d  reset vdd_bench 0 sg13g2_dfrbp_1
XFADDR2  addr2  addr2_n  clk addr2_d  reset vdd_bench 0 sg13g2_dfrbp_1
XFADDR3  addr3  addr3_n  clk addr3_d  reset vdd_bench 0 sg13g2_dfrbp_1
XFADDR4  addr4  addr4_n  clk addr4_d  reset vdd_bench 0 sg13g2_dfrbp_1
XFADDR5  addr5  addr5_n  clk addr5_d  reset vdd_bench 0 sg13g2_dfrbp_1
XFDIN0   din0   din0_n   clk din0_d   reset vdd_bench 0 sg13g2_dfrbp_1
XFDIN1   din1   din1_n   clk din1_d   reset vdd_bench 0 sg13g2_dfrbp_1
XFDIN2   din2   din2_n   clk din2_d   reset vdd_bench 0 sg13g2_dfrbp_1
XFDIN3   din3   din3_n   clk din3_d   reset vdd_bench 0 sg13g2_dfrbp_1
XBTRIM0 trim0 trim0_source vdd_bench 0 sg13g2_buf_1
XBTRIM1 trim1 trim1_source vdd_bench 0 sg13g2_buf_1
XBTRIM2 trim2 trim2_source vdd_bench 0 sg13g2_buf_1
