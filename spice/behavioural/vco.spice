* Behavioural oscillator
* Phase integrator with a cubic tuning curve about vco_vfit; the rings are ignored, so fitted
* coefficients must belong to the mode under test.

.param vco_f0=6.0e9 vco_vfit=0.6 vco_k1=1.0e9 vco_k2=0 vco_k3=0 vco_amp=0.4 vco_vcm=0.8 vco_cvar=0.7p

.subckt vco p1p p1n vctrl ring_a ring_b ib_xc ib_gm en vdd vss

* loads of the bias currents
rxc ib_xc vss 5k
rgm ib_gm vss 20k

* varactor load on vctrl
cvar vctrl vss {vco_cvar}

* phase in kilocycles on a 1 nF integrator
* The integrator is large because rshunt (1 Gohm on every node in lock_tr) leaks from it.
* On 1 pF the leak would slow the oscillator by 0.1% after 1 us.
bfreq phase vss i=-1e-12*(time > 0 ? 1 : 0)*(vco_f0 + vco_k1*(v(vctrl)-vco_vfit)
+ + vco_k2*(v(vctrl)-vco_vfit)**2 + vco_k3*(v(vctrl)-vco_vfit)**3)
cphase phase vss 1n
rphase phase vss 1e15

* tank swing, gated by en
bp p1p vss v=v(vcm_node) + vco_amp*(v(en,vss) > 0.6 ? 1 : 0)*sin(2*pi*1000*v(phase))
bn p1n vss v=v(vcm_node) - vco_amp*(v(en,vss) > 0.6 ? 1 : 0)*sin(2*pi*1000*v(phase))
vcm vcm_node vss {vco_vcm}
.ends vco
