* Behavioural loop filter

.param lpf_r=11k lpf_c1=33p lpf_c2=0.4p

.subckt lpf vctrl vss
rz vctrl vz {lpf_r}
c1 vz vss {lpf_c1}
c2 vctrl vss {lpf_c2}
.ends lpf
