* Behavioural oscillator
* Phase integrator with a cubic tuning curve about vfit; the rings are ignored, so fitted
* coefficients must belong to the mode under test.

.subckt vco p1p p1n vctrl ring_a ring_b ib_xc ib_gm en vdd vss
+ f0=6.0e9 vfit=0.6 k1=1.0e9 k2=0 k3=0 amp=0.4 vcm=0.8 cvar=0.7p

* loads of the bias currents
rxc ib_xc vss 5k
rgm ib_gm vss 20k

* varactor load on vctrl
cvar vctrl vss {cvar}

* phase in kilocycles on a 1 pF integrator
bfreq phase vss i=-1e-15*(time > 0 ? 1 : 0)*(f0 + k1*(v(vctrl)-vfit) + k2*(v(vctrl)-vfit)**2 + k3*(v(vctrl)-vfit)**3)
cphase phase vss 1p
rphase phase vss 1e15

* tank swing, gated by en
bp p1p vss v=v(vcm_node) + amp*(v(en,vss) > 0.6 ? 1 : 0)*sin(2*pi*1000*v(phase))
bn p1n vss v=v(vcm_node) - amp*(v(en,vss) > 0.6 ? 1 : 0)*sin(2*pi*1000*v(phase))
vcm vcm_node vss {vcm}
.ends vco
