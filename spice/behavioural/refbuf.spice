* Behavioural reference buffer

.param refbuf_delay=60p

.subckt refbuf in out vdd vss
bsquare sq vss v=v(vdd,vss)*0.5*(1 + tanh(20*(v(in,vss) - 0.5*v(vdd,vss))))
rdelay sq out 1k
cdelay out vss {refbuf_delay/1k}
.ends refbuf
