* Behavioural multi-modulus divider
* Fixed modulus from mmd_n; the p inputs are not read.

.param mmd_n=30 mmd_delay=150p

.subckt mmd ckp ckn p0 p1 p2 p3 fb ib en vdd vss

* differential clock to a digital edge
bdiff diff vss v=v(ckp,ckn)
adiff [diff] [clk_d] slicer
.model slicer adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)

* count and convert
acount clk_d fb_d counter
.model counter d_fdiv(div_factor={mmd_n} high_cycles={floor(mmd_n/2)} i_count=0 rise_delay={mmd_delay} fall_delay={mmd_delay})
aout [fb_d] [fb] driver
.model driver dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
rib ib vss 10k
.ends mmd
