* Behavioural bias
* Fixed currents into each block's diode load; vmid from a divider on the supply.

.subckt bias en ib_xc ib_gm ib_buf ib_cml iref vmid vdd vss
bon on vss v=min(max(v(en,vss)/v(vdd,vss)*2-0.5,0),1)
bxc vdd ib_xc i=100u*v(on,vss)
bgm vdd ib_gm i=25u*v(on,vss)
bbuf vdd ib_buf i=100u*v(on,vss)
bcml vdd ib_cml i=100u*v(on,vss)
bref vdd iref i=20u*v(on,vss)
emid vmid vss vdd vss 0.46
.ends bias
