* Behavioural stand-in for div8910_tspc, fixed at its divide-by-10 setting.
.subckt div8910_tspc vdd vss in nsel0 nsel1 out
aadc [in] [ind] adc
adiv ind outd div
adac [outd] [out] dac
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model div d_fdiv(div_factor=10 high_cycles=5 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends div8910_tspc
