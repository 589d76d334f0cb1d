* pll_pfd
.subckt pll_pfd vdd vss ref div up upb dn dnb phase_bad

* edge flops
Xref vss vdd ref vdd rstn vdd qn_up DFFASRHQNx1_ASAP7_75t_R
Xdiv vss vdd div vdd rstn vdd qn_dn DFFASRHQNx1_ASAP7_75t_R
Xqup vss vdd qn_up q_up INVx2_ASAP7_75t_R
Xqdn vss vdd qn_dn q_dn INVx2_ASAP7_75t_R

* reset through a delay
* the flop takes about 75 ps from RESETN to QN, so the delayed reset also masks the outputs
* and sets the overlap of up and dn on its own
Xboth vss vdd q_up q_dn both_n NAND2x1_ASAP7_75t_R
Xdelay1 vss vdd both_n both INVx2_ASAP7_75t_R
Xdelay2 vss vdd both rstn INVx2_ASAP7_75t_R

* masked outputs
* each always-on pass gate matches its inverter, so every switch pair crosses at one instant
Xupn vss vdd q_up rstn up_n NAND2x1_ASAP7_75t_R
Xup vss vdd up_n up INVx2_ASAP7_75t_R
Nupb_n up_n vdd upb vss nmos_lvt l=20n nfin=1
Nupb_p up_n vss upb vdd pmos_lvt l=20n nfin=1
Xdnn vss vdd q_dn rstn dn_n NAND2x1_ASAP7_75t_R
Xdn vss vdd dn_n dn INVx2_ASAP7_75t_R
Ndnb_n dn_n vdd dnb vss nmos_lvt l=20n nfin=1
Ndnb_p dn_n vss dnb vdd pmos_lvt l=20n nfin=1

* phase window
* the window starts at the earlier of ref and div rather than at up or dn, because the delay
* cells would swallow a 30 ps busy pulse and phase_bad would then hold a stale value
Xidle vss vdd up dn idle NOR2xp33_ASAP7_75t_R
Xfirst vss vdd ref div first_n NOR2xp33_ASAP7_75t_R
Xfirstb vss vdd first_n first INVx1_ASAP7_75t_R
Xwin1 vss vdd first win1 HB4xp67_ASAP7_75t_R
Xwin2 vss vdd win1 win2 HB4xp67_ASAP7_75t_R
Xwin3 vss vdd win2 window HB3xp67_ASAP7_75t_R
Xbad vss vdd window idle phase_bad DFFHQNx1_ASAP7_75t_R

Cw_qn_up qn_up vss {cwire}
Cw_qn_dn qn_dn vss {cwire}
Cw_q_up q_up vss {cwire}
Cw_q_dn q_dn vss {cwire}
Cw_both_n both_n vss {cwire}
Cw_both both vss {cwire}
Cw_rstn rstn vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_idle idle vss {cwire}
Cw_first_n first_n vss {cwire}
Cw_first first vss {cwire}
Cw_win1 win1 vss {cwire}
Cw_win2 win2 vss {cwire}
Cw_window window vss {cwire}
Cw_phase_bad phase_bad vss {cwire}
.ends pll_pfd
