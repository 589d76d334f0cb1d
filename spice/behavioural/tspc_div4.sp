* tspc_div4, behavioural
.subckt tspc_div4 vdd vss clk out
Asample [clk] [dclk] threshold
Afirst dfirstb dclk NULL NULL dfirst dfirstb flop
Asecond dsecondb dfirstb NULL NULL dsecond dsecondb flop
Aout [dsecondb] [out] level
.model threshold adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=15p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model level dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)
.ends tspc_div4
