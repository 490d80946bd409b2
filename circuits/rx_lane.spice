* rx_lane: the receive lane above its leaf blocks
.subckt rx_lane padp padn ip in qp qn iref
+ ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal fb0 fb1
+ os0 os1 os2 os3 os4 os5
+ sgnid sgnqd td0 td1 td2 td3 td4 td5 td6 td7
+ sgnie sgnqe te0 te1 te2 te3 te4 te5 te6 te7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk_word vdd vss

* supply sense, one zero-volt source a block
vsense_pads vdd vdd_pads 0
vsense_ctle vdd vdd_ctle 0
vsense_la vdd vdd_la 0
vsense_osdac vdd vdd_osdac 0
vsense_bias vdd vdd_bias 0
vsense_pid vdd vdd_pid 0
vsense_pie vdd vdd_pie 0
vsense_bufd vdd vdd_bufd 0
vsense_bufe vdd vdd_bufe 0
vsense_bufg vdd vdd_bufg 0
vsense_slicers vdd vdd_slicers 0
vsense_demux vdd vdd_demux 0
vsense_div vdd vdd_div 0

* front end
xpadp padp vdd_pads vss rx_pad
xpadn padn vdd_pads vss rx_pad
xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal vbn vdd_ctle vss ctle
xla ctlep ctlen laoutp laoutn fb0 fb1 osp osn vbn vdd_la vss la
xosdac osp osn os0 os1 os2 os3 os4 os5 ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 vbn vdd_osdac vss osdac
xbias iref vbn vdd_bias vss bias

* clocks
xpid ip in qp qn sgnid sgnqd td0 td1 td2 td3 td4 td5 td6 td7 pidp pidn vbn vdd_pid vss pi
xpie ip in qp qn sgnie sgnqe te0 te1 te2 te3 te4 te5 te6 te7 piep pien vbn vdd_pie vss pi
xbufd pidp pidn clkd clkdb vbn vdd_bufd vss clkbuf
xbufe piep pien clke clkeb vbn vdd_bufe vss clkbuf
xbufg pidp pidn dclk dclkb vbn vdd_bufg vss clkbuf

* slicers
xsd0 laoutp laoutn clkd dat0 dat0b vdd_slicers vss slicer
xsd1 laoutp laoutn clkdb dat1 dat1b vdd_slicers vss slicer
xse0 laoutp laoutn clke edg0 edg0b vdd_slicers vss slicer
xse1 laoutp laoutn clkeb edg1 edg1b vdd_slicers vss slicer

* retime, demultiplexers and word clock
* dat0 is captured twice on falling edges so that each set of four holds dat0, edg0, dat1, edg1 in time order
xdiv dclk clk2 clk_word vdd_div vss div4
xdmd0 dat0 dclkb dclk dclkb clk2 clk_word dout0 dout2 dout4 dout6 vdd_demux vss demux4
xdmd1 dat1 dclk dclk dclkb clk2 clk_word dout1 dout3 dout5 dout7 vdd_demux vss demux4
xdme0 edg0 dclk dclk dclkb clk2 clk_word eout0 eout2 eout4 eout6 vdd_demux vss demux4
xdme1 edg1 dclk dclk dclkb clk2 clk_word eout1 eout3 eout5 eout7 vdd_demux vss demux4
.ends rx_lane
