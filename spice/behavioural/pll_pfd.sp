* pll_pfd, behavioural
.subckt pll_pfd vdd vss ref div up upb dn dnb phase_bad
Asample [ref div vdd] [dref ddiv dhigh] threshold
Aup dhigh dref NULL dreset dup dupb flop
Adn dhigh ddiv NULL dreset ddn ddnb flop
Areset [dup ddn] dreset resetdelay
Aout [dup dupb ddn ddnb] [up upb dn dnb] level
Rbad phase_bad vss 1k

* every delay is set, because the code models default to 1 ns
.model threshold adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model resetdelay d_and(rise_delay=30p fall_delay=5p)
.model level dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends pll_pfd
