* Behavioural charge pump
* Switched currents of 5 uA a code step; preset pulls vctrl to vmid.

.param cp_step=5u

.subckt cp up upb dn dnb code3 code2 code1 code0 preset vmid iref vctrl vdd vss

* code and switches as levels from 0 to 1
bcode code vss v=8*min(max(v(code3,vss)/v(vdd,vss)*2-0.5,0),1) + 4*min(max(v(code2,vss)/v(vdd,vss)*2-0.5,0),1)
+ + 2*min(max(v(code1,vss)/v(vdd,vss)*2-0.5,0),1) + min(max(v(code0,vss)/v(vdd,vss)*2-0.5,0),1)
bnet net vss v=min(max(v(up,vss)/v(vdd,vss)*2-0.5,0),1) - min(max(v(dn,vss)/v(vdd,vss)*2-0.5,0),1)
bpreset_on preset_on vss v=min(max(v(preset,vss)/v(vdd,vss)*2-0.5,0),1)

* pump and preset
bpump vss vctrl i=cp_step*v(code,vss)*v(net,vss)
bpreset vctrl vss i=1m*v(preset_on,vss)*v(vctrl,vmid)
riref iref vss 30k
.ends cp
