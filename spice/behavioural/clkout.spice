* Behavioural output clock driver

.subckt clkout inp inn clk_out vdd vss
bdrive drive vss v=v(vdd,vss)*0.5*(1 + tanh(20*v(inp,inn)))
rdrive drive clk_out 200
.ends clkout
