* Behavioural oscillator buffer

.param vco_buf_swing=0.4

.subckt vco_buf inp inn outp outn ib vdd vss
bp outp vss v=v(vdd,vss) - 0.5*vco_buf_swing*(1 - tanh(5*v(inp,inn)))
bn outn vss v=v(vdd,vss) - 0.5*vco_buf_swing*(1 + tanh(5*v(inp,inn)))
rib ib vss 5k
.ends vco_buf
