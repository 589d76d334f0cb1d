* startup of the bias and the loop filter preset, vctrl from 0 V
Vdd vdd 0 {vdd}
Iref vdd iref {10u/rscale}
Ven en_src 0 PWL(0 0 20p {vdd})
Vpreset preset_src 0 PWL(0 0 20p {vdd})

* enables from kit buffers as from the logic, with their wires
Xbuf_en 0 vdd en_src en_bias BUFx2_ASAP7_75t_R
Xbuf_preset 0 vdd preset_src preset BUFx2_ASAP7_75t_R
Cw_en en_bias 0 {cwire}
Cw_preset preset 0 {cwire}

Xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
Xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter

Berror error 0 V={1000*(v(vctrl)-v(vmid))}
.ic v(vctrl)=0 v(xfilter.vc1)=0

* 10 ps steps gave the 1 ps figure to five digits at ss
.tran 1p 250n 0 10p
.meas tran vctrl_error_mv FIND v(error) AT=240n
.meas tran vmid_v FIND v(vmid) AT=240n
.meas tran vctrl_error_abs_mv param='abs(vctrl_error_mv)'
.end
