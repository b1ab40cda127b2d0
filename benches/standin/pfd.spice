* Behavioural stand-in for pfd.
* Both flip-flops are held reset while en_pump is low, as the transistor PFD's reset gate holds them.
.subckt pfd vdd vss en_pump ref div up upb dn dnb
aadc [ref div en_pump] [refd divd enable] adc
aup one refd null reset upd upbd dff
adn one divd null reset dnd dnbd dff
aand [upd dnd] both and
adel both pulse delay
aoff enable off not
aor [pulse off] reset or
ahigh one high
adac [upd upbd dnd dnbd] [up upb dn dnb] dac
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model dff d_dff(clk_delay=50e-12 reset_delay=50e-12)
.model and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model delay d_buffer(rise_delay=200e-12 fall_delay=1e-12)
.model not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model high d_pullup
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends pfd
