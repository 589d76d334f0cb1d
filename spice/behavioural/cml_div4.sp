* cml_div4, behavioural
* a two-stage johnson counter gives i and q a quarter of the input rate apart
.subckt cml_div4 vdd vss clk clkb vb_n vb_p i ib q qb
Asample [clk] [dclk] threshold
Afirst dsecondb dclk NULL NULL dfirst dfirstb flop
Asecond dfirst dclk NULL NULL dsecond dsecondb flop
Aout [dfirst dfirstb dsecond dsecondb] [i ib q qb] level
.model threshold adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=8p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model level dac_bridge(out_low=0.45 out_high=0.7 t_rise=15p t_fall=15p)
.ends cml_div4
