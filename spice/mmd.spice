* Multi-modulus divider, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0

.subckt mmd ckp ckn p0 p1 p2 p3 fb ib en vdd vss
* CML first cell at the oscillator rate, clocked through its own buffer so that the swallow's
* kick on its clock input stays off vco_buf's outputs, which clkout shares
xclkbuf ckp ckn dkp dkn vdd vss div_buf
xcell0 dkp dkn p0 mod1 out0p out0n mod0 ib vdd vss div23_cml

* take clk1 from the inverted CML output, so that mod1 returns inside cell 0's sampling
* window; with out0p driving it, p0 was never swallowed
xconv out0n out0p clk1 en vdd vss cml2cmos

* TSPC cells; the second one's modout is the feedback edge. The first one has its own
* schematic: it runs at half the input rate and its modout feeds the CML cell
xcell1 clk1 p1 fb clk2 mod1 vdd vss div23_tspc_first
xcell2 clk2 p2 mod3 clk3 fb vdd vss div23_tspc
xcell3 clk3 p3 vdd clk4 mod3 vdd vss div23_tspc
.ends mmd
