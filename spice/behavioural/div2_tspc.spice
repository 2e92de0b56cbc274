* Behavioural divide-by-two

.subckt div2_tspc ck q vdd vss
ain [ck] [ck_d] slicer
.model slicer adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
ahalf ck_d q_d half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
aout [q_d] [q] driver
.model driver dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends div2_tspc
