* ==============================================================================
* drive_buffers.sp : inputs through kit buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------

XBCLK   clk   clk_source   vdd_bench 0 sg13g2_buf_4
XBEN    en    en_source    vdd_bench 0 sg13g2_buf_1
XBWE    we    we_source    vdd_bench 0 sg13g2_buf_1
XBADDR0 addr0 addr0_source vdd_bench 0 sg13g2_buf_1
XBADDR1 addr1 addr1_source vdd_bench 0 sg13g2_buf_1
XBADDR2 addr2 addr2_source vdd_bench 0 sg13g2_buf_1
XBADDR3 addr3 addr3_source vdd_bench 0 sg13g2_buf_1
XBADDR4 addr4 addr4_source vdd_bench 0 sg13g2_buf_1
XBADDR5 addr5 addr5_source vdd_bench 0 sg13g2_buf_1
XBDIN0  din0  din0_source  vdd_bench 0 sg13g2_buf_1
XBDIN1  din1  din1_source  vdd_bench 0 sg13g2_buf_1
XBDIN2  din2  din2_source  vdd_bench 0 sg13g2_buf_1
XBDIN3  din3  din3_source  vdd_bench 0 sg13g2_buf_1
XBTRIM0 trim0 trim0_source vdd_bench 0 sg13g2_buf_1
XBTRIM1 trim1 trim1_source vdd_bench 0 sg13g2_buf_1
XBTRIM2 trim2 trim2_source vdd_bench 0 sg13g2_buf_1

