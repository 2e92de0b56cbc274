* Behavioural phase-frequency detector
* Two flip-flops cleared together through a 100 ps AND gate; hold keeps both cleared.

.param pfd_reset_delay=100p

.subckt pfd ref fb hold up upb dn dnb vdd vss

* inputs to digital
ain [ref fb hold] [ref_d fb_d hold_d] slicer
.model slicer adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)

* state and reset
aup one_d ref_d zero_d clear_d up_d upb_d flop
adn one_d fb_d zero_d clear_d dn_d dnb_d flop
.model flop d_dff(ic=0 clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
aboth [up_d dn_d] both_d gate
.model gate d_and(rise_delay={pfd_reset_delay} fall_delay=20p)
aclear [both_d hold_d] clear_d either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
aone one_d high
.model high d_pullup
azero zero_d low
.model low d_pulldown

* outputs
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] driver
.model driver dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd
