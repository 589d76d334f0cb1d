* pll_pfd
.subckt pll_pfd vdd vss ref div up upb dn dnb phase_bad

* ref flop, d tied high
* x precharges while ref is low and is cleared by rst, y falls on the ref edge while x is high
N1 ref_s rst vdd vdd pmos_lvt l=20n nfin=2 $ series pair doubled, ref_x precharges while ref is low
N2 ref_x ref ref_s vdd pmos_lvt l=20n nfin=2 $ as N1
N3 ref_x rst vss vss nmos_lvt l=20n nfin=2 $ clears ref_x within the reset pulse
N4 ref_y ref_x vdd vdd pmos_lvt l=20n nfin=2 $ restores ref_y between edges
N5 ref_y ref ref_m vss nmos_lvt l=20n nfin=2 $ series pair, two fins for a fast fall on the ref edge
N6 ref_m ref_x vss vss nmos_lvt l=20n nfin=2 $ as N5
N7 ref_y q_up vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper holds the idle state, so the operating point is defined
N8 q_up ref_y vdd vdd pmos_lvt l=20n nfin=2 $ drives the NAND and the mask gate
N9 q_up ref_y vss vss nmos_lvt l=20n nfin=2 $ as N8

* div flop
N10 div_s rst vdd vdd pmos_lvt l=20n nfin=2 $ as N1
N11 div_x div div_s vdd pmos_lvt l=20n nfin=2 $ as N2
N12 div_x rst vss vss nmos_lvt l=20n nfin=2 $ as N3
N13 div_y div_x vdd vdd pmos_lvt l=20n nfin=2 $ as N4
N14 div_y div div_m vss nmos_lvt l=20n nfin=2 $ as N5
N15 div_m div_x vss vss nmos_lvt l=20n nfin=2 $ as N6
N16 div_y q_dn vdd vdd pmos_lvt l=40n nfin=1 $ as N7
N17 q_dn div_y vdd vdd pmos_lvt l=20n nfin=2 $ as N8
N18 q_dn div_y vss vss nmos_lvt l=20n nfin=2 $ as N9

* reset through a delay
N19 both_n q_up vdd vdd pmos_lvt l=20n nfin=2 $ nand of the two flops, two fins drive the first delay inverter
N20 both_n q_dn vdd vdd pmos_lvt l=20n nfin=2 $ as N19
N21 both_n q_up both_s vss nmos_lvt l=20n nfin=2 $ series pair of the nand
N22 both_s q_dn vss vss nmos_lvt l=20n nfin=2 $ as N21
N23 delay1 both_n vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverters set the reset delay, so the overlap follows the corner
N24 delay1 both_n vss vss nmos_lvt l=20n nfin=1 $ as N23
N25 delay2 delay1 vdd vdd pmos_lvt l=20n nfin=1 $ as N23
N26 delay2 delay1 vss vss nmos_lvt l=20n nfin=1 $ as N23
N27 delay3 delay2 vdd vdd pmos_lvt l=20n nfin=1 $ as N23
N28 delay3 delay2 vss vss nmos_lvt l=20n nfin=1 $ as N23
N29 delay4 delay3 vdd vdd pmos_lvt l=20n nfin=1 $ as N23
N30 delay4 delay3 vss vss nmos_lvt l=20n nfin=1 $ as N23
N31 delay5 delay4 vdd vdd pmos_lvt l=20n nfin=1 $ as N23
N32 delay5 delay4 vss vss nmos_lvt l=20n nfin=1 $ as N23
N33 rstn delay5 vdd vdd pmos_lvt l=20n nfin=2 $ drives the mask gates and the last inverter
N34 rstn delay5 vss vss nmos_lvt l=20n nfin=2 $ as N33
N35 rst rstn vdd vdd pmos_lvt l=20n nfin=2 $ drives the four reset devices of the flops
N36 rst rstn vss vss nmos_lvt l=20n nfin=2 $ as N35

* masked outputs
* rstn masks up and dn before rst clears the flops, which gives clean pulses. The always-on pass gates match the output inverters, so every switch pair crosses at one instant
N37 up_n q_up vdd vdd pmos_lvt l=20n nfin=2 $ mask nand, as the reset nand
N38 up_n rstn vdd vdd pmos_lvt l=20n nfin=2 $ as N37
N39 up_n q_up up_s vss nmos_lvt l=20n nfin=2 $ as N37
N40 up_s rstn vss vss nmos_lvt l=20n nfin=2 $ as N37
N41 up up_n vdd vdd pmos_lvt l=20n nfin=4 $ four fins charge the pump's 16-fin switch gates within the overlap
N42 up up_n vss vss nmos_lvt l=20n nfin=4 $ as N41
N43 up_n vdd upb vss nmos_lvt l=20n nfin=1 $ always-on pass gate with the delay of the output inverter
N44 up_n vss upb vdd pmos_lvt l=20n nfin=1 $ as N43
N45 dn_n q_dn vdd vdd pmos_lvt l=20n nfin=2 $ as N37
N46 dn_n rstn vdd vdd pmos_lvt l=20n nfin=2 $ as N38
N47 dn_n q_dn dn_s vss nmos_lvt l=20n nfin=2 $ as N39
N48 dn_s rstn vss vss nmos_lvt l=20n nfin=2 $ as N40
N49 dn dn_n vdd vdd pmos_lvt l=20n nfin=4 $ as N41
N50 dn dn_n vss vss nmos_lvt l=20n nfin=4 $ as N42
N51 dn_n vdd dnb vss nmos_lvt l=20n nfin=1 $ as N43
N52 dn_n vss dnb vdd pmos_lvt l=20n nfin=1 $ as N44

* phase window from the earlier of ref and div
* the window is a chain of gates rather than a capacitor delay, so it follows the reset path
* over the corners. Long channels keep the chain short.
N53 first_s ref vdd vdd pmos_lvt l=20n nfin=2 $ nor of ref and div, series pmos doubled
N54 first_n div first_s vdd pmos_lvt l=20n nfin=2 $ as N53
N55 first_n ref vss vss nmos_lvt l=20n nfin=1 $ minimum, it drives one inverter
N56 first_n div vss vss nmos_lvt l=20n nfin=1 $ as N55
N57 win1 first_n vdd vdd pmos_lvt l=60n nfin=1 $ three times minimum length, eight stages give the window
N58 win1 first_n vss vss nmos_lvt l=60n nfin=1 $ as N57
N59 win2 win1 vdd vdd pmos_lvt l=60n nfin=1 $ as N57
N60 win2 win1 vss vss nmos_lvt l=60n nfin=1 $ as N57
N61 win3 win2 vdd vdd pmos_lvt l=60n nfin=1 $ as N57
N62 win3 win2 vss vss nmos_lvt l=60n nfin=1 $ as N57
N63 win4 win3 vdd vdd pmos_lvt l=60n nfin=1 $ as N57
N64 win4 win3 vss vss nmos_lvt l=60n nfin=1 $ as N57
N65 win5 win4 vdd vdd pmos_lvt l=60n nfin=1 $ as N57
N66 win5 win4 vss vss nmos_lvt l=60n nfin=1 $ as N57
N67 win6 win5 vdd vdd pmos_lvt l=60n nfin=1 $ as N57
N68 win6 win5 vss vss nmos_lvt l=60n nfin=1 $ as N57
N69 win7 win6 vdd vdd pmos_lvt l=60n nfin=1 $ as N57
N70 win7 win6 vss vss nmos_lvt l=60n nfin=1 $ as N57
N71 win8 win7 vdd vdd pmos_lvt l=60n nfin=1 $ as N57
N72 win8 win7 vss vss nmos_lvt l=60n nfin=1 $ as N57
N73 win9 win8 vdd vdd pmos_lvt l=20n nfin=1 $ minimum length for sharp edges into the flop
N74 win9 win8 vss vss nmos_lvt l=20n nfin=1 $ as N73
N75 win10 win9 vdd vdd pmos_lvt l=20n nfin=1 $ as N73
N76 win10 win9 vss vss nmos_lvt l=20n nfin=1 $ as N73
N77 window win10 vdd vdd pmos_lvt l=20n nfin=1 $ as N73
N78 window win10 vss vss nmos_lvt l=20n nfin=1 $ as N73

* busy while up or dn is high
N79 busy up_n vdd vdd pmos_lvt l=20n nfin=1 $ minimum, busy drives only the master
N80 busy dn_n vdd vdd pmos_lvt l=20n nfin=1 $ as N79
N81 busy up_n busy_s vss nmos_lvt l=20n nfin=1 $ as N79
N82 busy_s dn_n vss vss nmos_lvt l=20n nfin=1 $ as N79

* phase_bad flop, static master-slave
* clocked inverters with clocked feedback in place of a true single-phase flop, so no node is precharged
* and an output that keeps its state is never pulled toward the other one on the sampling edge.
* The flop samples two gates after window to make up for the master's setup through two gates.
N83 bad_clk_n window vdd vdd pmos_lvt l=20n nfin=1 $ minimum clock inverters, the flop's clock load is four gates
N84 bad_clk_n window vss vss nmos_lvt l=20n nfin=1 $ as N83
N85 bad_clk bad_clk_n vdd vdd pmos_lvt l=20n nfin=1 $ as N83
N86 bad_clk bad_clk_n vss vss nmos_lvt l=20n nfin=1 $ as N83

* master, open while bad_clk is low
N87 bad_mp busy vdd vdd pmos_lvt l=20n nfin=2 $ two fins, because busy falls shortly before the sample in lock
N88 bad_mn bad_clk bad_mp vdd pmos_lvt l=20n nfin=2 $ as N87
N89 bad_mn bad_clk_n bad_ms vss nmos_lvt l=20n nfin=1 $ minimum
N90 bad_ms busy vss vss nmos_lvt l=20n nfin=1 $ minimum
N91 bad_m bad_mn vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives the slave and the feedback
N92 bad_m bad_mn vss vss nmos_lvt l=20n nfin=1 $ as N91
N93 bad_mfp bad_m vdd vdd pmos_lvt l=40n nfin=1 $ long feedback devices, weak against the forward path while the clocks overlap
N94 bad_mn bad_clk_n bad_mfp vdd pmos_lvt l=20n nfin=1 $ minimum
N95 bad_mn bad_clk bad_mfs vss nmos_lvt l=20n nfin=1 $ minimum
N96 bad_mfs bad_m vss vss nmos_lvt l=40n nfin=1 $ as N93

* slave, open while bad_clk is high
N97 bad_sp bad_m vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the slave drives only phase_bad
N98 bad_sn bad_clk_n bad_sp vdd pmos_lvt l=20n nfin=1 $ as N97
N99 bad_sn bad_clk bad_ss vss nmos_lvt l=20n nfin=1 $ as N97
N100 bad_ss bad_m vss vss nmos_lvt l=20n nfin=1 $ as N97
N101 phase_bad bad_sn vdd vdd pmos_lvt l=20n nfin=1 $ minimum, phase_bad drives the logic's synchroniser
N102 phase_bad bad_sn vss vss nmos_lvt l=20n nfin=1 $ as N101
N103 bad_sfp phase_bad vdd vdd pmos_lvt l=40n nfin=1 $ as N93
N104 bad_sn bad_clk bad_sfp vdd pmos_lvt l=20n nfin=1 $ as N94
N105 bad_sn bad_clk_n bad_sfs vss nmos_lvt l=20n nfin=1 $ as N95
N106 bad_sfs phase_bad vss vss nmos_lvt l=40n nfin=1 $ as N93

Cw_ref_s ref_s vss {cwire}
Cw_ref_x ref_x vss {cwire}
Cw_ref_y ref_y vss {cwire}
Cw_ref_m ref_m vss {cwire}
Cw_div_s div_s vss {cwire}
Cw_div_x div_x vss {cwire}
Cw_div_y div_y vss {cwire}
Cw_div_m div_m vss {cwire}
Cw_q_up q_up vss {cwire}
Cw_q_dn q_dn vss {cwire}
Cw_both_n both_n vss {cwire}
Cw_both_s both_s vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_delay3 delay3 vss {cwire}
Cw_delay4 delay4 vss {cwire}
Cw_delay5 delay5 vss {cwire}
Cw_rstn rstn vss {cwire}
Cw_rst rst vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_up_s up_s vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_dn_s dn_s vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_first_s first_s vss {cwire}
Cw_first_n first_n vss {cwire}
Cw_win1 win1 vss {cwire}
Cw_win2 win2 vss {cwire}
Cw_win3 win3 vss {cwire}
Cw_win4 win4 vss {cwire}
Cw_win5 win5 vss {cwire}
Cw_win6 win6 vss {cwire}
Cw_win7 win7 vss {cwire}
Cw_win8 win8 vss {cwire}
Cw_win9 win9 vss {cwire}
Cw_win10 win10 vss {cwire}
Cw_window window vss {cwire}
Cw_busy busy vss {cwire}
Cw_busy_s busy_s vss {cwire}
Cw_bad_clk_n bad_clk_n vss {cwire}
Cw_bad_clk bad_clk vss {cwire}
Cw_bad_mp bad_mp vss {cwire}
Cw_bad_mn bad_mn vss {cwire}
Cw_bad_ms bad_ms vss {cwire}
Cw_bad_m bad_m vss {cwire}
Cw_bad_mfp bad_mfp vss {cwire}
Cw_bad_mfs bad_mfs vss {cwire}
Cw_bad_sp bad_sp vss {cwire}
Cw_bad_sn bad_sn vss {cwire}
Cw_bad_ss bad_ss vss {cwire}
Cw_bad_sfp bad_sfp vss {cwire}
Cw_bad_sfs bad_sfs vss {cwire}
Cw_phase_bad phase_bad vss {cwire}
.ends pll_pfd
