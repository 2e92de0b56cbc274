* Whole PLL

.subckt pll ref_in clk_out clk fbclk vctrl phase_ok in_lo in_hi bias_en vco_en ring_a ring_b p0 p1 p2 p3
+ code3 code2 code1 code0 hold preset vdd vss

* reference path
xrefbuf ref_in ref vdd vss refbuf
xrefhalf ref clk vdd vss div2_tspc

* detector, pump and filter
xpfd ref fb hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref vctrl vdd vss cp
xlpf vctrl vss lpf

* lock detector and control window
xlockdet up dn ref phase_ok vdd vss lockdet
xvwin vctrl bias_en in_lo in_hi vdd vss vwin

* oscillator and its buffer
xvco p1p p1n vctrl ring_a ring_b ib_xc ib_gm vco_en vdd vss vco
xvcobuf p1p p1n ckp ckn ib_buf vdd vss vco_buf

* feedback divider and counter clock
* The divider's modout edge is slow (about 60 ps, 20 to 80%), so it is squared by a
* copy of refbuf and both detector inputs see the same edge and the same load.
xmmd ckp ckn p0 p1 p2 p3 fbm ib_cml vco_en vdd vss mmd
xfbbuf fbm fb vdd vss refbuf
xfbhalf fb fbclk vdd vss div2_tspc

* output clock
xclkout ckp ckn clk_out vdd vss clkout

* currents and references
xbias bias_en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss bias
.ends pll
