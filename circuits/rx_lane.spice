* rx_lane: the receive lane above its leaf blocks
.subckt rx_lane padp padn ip in qp qn iref
+ ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal fb0 fb1
+ os0 os1 os2 os3 os4 os5
+ sgnid sgnqd td0 td1 td2 td3 td4 td5 td6 td7
+ sgnie sgnqe te0 te1 te2 te3 te4 te5 te6 te7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk_word vdd vss

* front end
xpadp padp vdd vss rx_pad
xpadn padn vdd vss rx_pad
xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal vbn vdd vss ctle
xla ctlep ctlen laoutp laoutn fb0 fb1 osp osn vbn vdd vss la
xosdac osp osn os0 os1 os2 os3 os4 os5 ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 vbn vdd vss osdac
xbias iref vbn vdd vss bias

* clocks
xpid ip in qp qn sgnid sgnqd td0 td1 td2 td3 td4 td5 td6 td7 pidp pidn vbn vdd vss pi
xpie ip in qp qn sgnie sgnqe te0 te1 te2 te3 te4 te5 te6 te7 piep pien vbn vdd vss pi
xbufd pidp pidn clkd clkdb vbn vdd vss clkbuf
xbufe piep pien clke clkeb vbn vdd vss clkbuf
xbufg pidp pidn dclk dclkb vbn vdd vss clkbuf

* slicers
xsd0 laoutp laoutn clkd dat0 dat0b vdd vss slicer
xsd1 laoutp laoutn clkdb dat1 dat1b vdd vss slicer
xse0 laoutp laoutn clke edg0 edg0b vdd vss slicer
xse1 laoutp laoutn clkeb edg1 edg1b vdd vss slicer

* retime, demultiplexers and word clock
* dat0 is captured twice on falling edges so that each set of four holds dat0, edg0, dat1, edg1 in time order
xdiv dclk clk2 clk_word vdd vss div4
xdmd0 dat0 dclkb dclk dclkb clk2 clk_word dout0 dout2 dout4 dout6 vdd vss demux4
xdmd1 dat1 dclk dclk dclkb clk2 clk_word dout1 dout3 dout5 dout7 vdd vss demux4
xdme0 edg0 dclk dclk dclkb clk2 clk_word eout0 eout2 eout4 eout6 vdd vss demux4
xdme1 edg1 dclk dclk dclkb clk2 clk_word eout1 eout3 eout5 eout7 vdd vss demux4
.ends rx_lane
