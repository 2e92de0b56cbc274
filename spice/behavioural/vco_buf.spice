* Behavioural oscillator buffer

.subckt vco_buf inp inn outp outn ib vdd vss swing=0.4
bp outp vss v=v(vdd,vss) - 0.5*swing*(1 - tanh(5*v(inp,inn)))
bn outn vss v=v(vdd,vss) - 0.5*swing*(1 + tanh(5*v(inp,inn)))
rib ib vss 5k
.ends vco_buf
