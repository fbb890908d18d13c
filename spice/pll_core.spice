* pll_core
.subckt pll_core vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ clk_out fb clk_div2 reg_en preset pump_en guard_en guard_clr guard pfd_long band1 band0
+ icp1 icp0 trim2 trim1 trim0 select ref_lost rst_n

* detector and pump
xpfd ref fb_retimed pump_en pfd_long guard_en guard_clr up upb dn dnb guard vdd vss pfd
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd vss charge_pump
xfilter vctrl preset vdd vss loop_filter

* oscillator, phase buffers and tap
xvco vctrl band1 band0 reg_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ tap vdd vss vco_core

* divider and output switch
xdivider tap rst_n fb_retimed fb clk_div2 vdd vss divider
xswitch tap ref select ref_lost rst_n clk_out vdd vss clock_switch

* estimated wire loads, until the blocks are drawn
cwire_vctrl vctrl vss 20f
cwire_up up vss 4f
cwire_upb upb vss 4f
cwire_dn dn vss 4f
cwire_dnb dnb vss 4f
cwire_fb_retimed fb_retimed vss 6f
.ends pll_core
