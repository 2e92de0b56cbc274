* Behavioural reference buffer

.subckt refbuf in out vdd vss delay=60p
bsquare sq vss v=v(vdd,vss)*0.5*(1 + tanh(20*(v(in,vss) - 0.5*v(vdd,vss))))
rdelay sq out 1k
cdelay out vss {delay/1k}
.ends refbuf
