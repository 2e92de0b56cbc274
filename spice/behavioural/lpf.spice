* Behavioural loop filter

.subckt lpf vctrl vss r=11k c1=33p c2=0.4p
rz vctrl vz {r}
c1 vz vss {c1}
c2 vctrl vss {c2}
.ends lpf
