* Behavioural stand-in for div2_tspc.
.subckt div2_tspc vdd vss in out
aadc [in] [ind] adc
adiv ind outd div
adac [outd] [out] dac
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model div d_fdiv(div_factor=2 high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends div2_tspc
