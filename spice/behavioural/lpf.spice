* Behavioural loop filter

* lpf_c2 is the whole C2. The netlisted lpf keeps 0.10 pF of it and vco_core the other
* 0.30 pF, but the behavioural vco has only its varactor capacitance.
.param lpf_r=11k lpf_c1=33p lpf_c2=0.4p

.subckt lpf vctrl vss
rz vctrl vz {lpf_r}
c1 vz vss {lpf_c1}
c2 vctrl vss {lpf_c2}
.ends lpf
