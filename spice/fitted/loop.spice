* Loop with fitted oscillator and divider

* Scaffolding for the loop bench's settling run only, never part of the IP. The detector,
* pump, filter, bias and both reference buffers are the transistor cells, and the oscillator
* and divider follow the fit at the run's corner. The run folder supplies the tuning curve
* as .func tuning(vctrl) in Hz.

* Phase-domain oscillator. Its node excess holds the phase in oscillator cycles beyond a
* steady target frequency, so it stays small and the run makes no 6 GHz edges. The source
* is off at the operating point, where the 1 nF would otherwise float. Like vco_core, it
* puts its capacitance and its tuning behind a series rppd of vco_core's size, on node tune.
.subckt fitted_oscillator vctrl tune excess vss target=6e9 cvar=1p series_w=1u series_l=3.6u
xseries vctrl tune vss rppd w={series_w} l={series_l} m=1 b=0
cvaractor tune vss {cvar}
bexcess vss excess i=1e-9*(time > 0 ? 1 : 0)*(tuning(v(tune,vss)) - target)
cexcess excess vss 1n
.ends fitted_oscillator

* Divider edge at each multiple of n oscillator cycles, delay later. The delay is applied
* to first order in the frequency, which is exact at a steady frequency. sharp sets the
* edge time from the sine's slope at its zero.
.subckt fitted_divider vctrl excess out vdd vss n=30 reference=200e6 delay=300p sharp=18 drive=200
bedge edge vss v=0.5*v(vdd,vss)*(1 + tanh(sharp*sin(2*pi*(reference*(time - delay)
+ + (v(excess,vss) - delay*(tuning(v(vctrl,vss)) - n*reference))/n))))
rdrive edge out {drive}
.ends fitted_divider

.subckt fitted_loop ref_in clk fbclk vctrl bias_en code3 code2 code1 code0 hold preset vdd vss
+ n=30 reference=200e6 cvar=1p delay=300p sharp=18 drive=200 series_w=1u series_l=3.6u

* reference path
xrefbuf ref_in ref vdd vss refbuf
xrefhalf ref clk vdd vss div2_tspc

* detector, pump and filter; vsense reads the pump's charge for the fit
xpfd ref fb hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb code3 code2 code1 code0 preset vmid iref pump_out vdd vss cp
vsense pump_out vctrl 0
xlpf vctrl vss lpf

* Lock detector and window comparator loads. The whole lockdet would triple the run's CPU
* time, so the run folder's lockdet_inputs, taken from lockdet's own netlist, stands in: the
* lockdet devices whose gates sit on up, dn or ref, with the nets between them. vwin's two
* input devices sit on vctrl.
xlockdet_inputs up dn ref vdd vss lockdet_inputs
xwindow_low vdd vctrl vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xwindow_high vss vctrl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* fitted oscillator and divider
xoscillator vctrl tune excess vss fitted_oscillator target={n*reference} cvar={cvar}
+ series_w={series_w} series_l={series_l}
xdivider tune excess fbm vdd vss fitted_divider n={n} reference={reference} delay={delay}
+ sharp={sharp} drive={drive}

* feedback path
xfbbuf fbm fb vdd vss refbuf
xfbhalf fb fbclk vdd vss div2_tspc

* bias, with the diodes of the blocks it feeds in the whole loop
xbias bias_en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss bias
xdiode_xc ib_xc ib_xc vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=1
xdiode_gm ib_gm ib_gm vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1
xdiode_buf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdiode_cml ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends fitted_loop
