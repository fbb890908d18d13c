pfd bench: delays, reset width, guard and pump hold

* supplies
vdd vdd 0 {vdd}
vdd_align vdd_align 0 {vdd}

* reference clock, rising at 10 ns and every 20 ns after
* It starts high and falls at 1 ns, so the ref flop is cleared before the first rising edge.
vref ref_source 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 29.95n 0 30.05n {vdd}
+ 39.95n {vdd} 40.05n 0 49.95n 0 50.05n {vdd} 58n {vdd})
rref_align ref_source ref_align 50
rref_lead ref_source ref_lead 50
rref_late ref_source ref_late 50

* tap clocks and divided counts for the fb retiming flops
* The tap runs at 100 MHz to keep the run short, and each count changes midway between tap edges.
vtap tap_source 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
vtap_lead tap_lead_source 0 pulse({vdd} 0 5.45n 100p 100p 4.9n 10n)
vtap_late tap_late_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
vcount count_source 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n)
vcount_lead count_lead_source 0 pulse(0 {vdd} 5.45n 100p 100p 9.9n 20n)
vcount_late count_late_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
vdivider_reset divider_reset_source 0 pwl(0 0 2n 0 2.1n {vdd})

* divider retiming flop, with the controller buffer and route that pll_core puts on it
.subckt fb_flop tap_source count_source reset_source fb vdd
rtap tap_source tap 50
rcount count_source count 50
rreset reset_source reset_n 50
xflop tap count reset_n 0 0 vdd vdd fb sky130_fd_sc_hd__dfrtp_1
xbuffer fb 0 0 vdd vdd fb_out sky130_fd_sc_hd__clkbuf_1
cwire fb 0 6f
.ends

* control input with source resistance
.subckt control source node
rsource source node 50
.ends

* aligned copy: short reset at 30 ns, long reset at 50 ns with the guard off
vlong_align long_align_source 0 pwl(0 0 40n 0 40.1n {vdd})
venable_align enable_align_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vclear clear_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
* hold pump_en low for the first 3 ns, as the controller does after power-up
vpump pump_source 0 pwl(0 0 3n 0 3.1n {vdd})
xlong_align long_align_source long_align control
xenable_align enable_align_source enable_align control
xclear_align clear_source clear_align control
xpump_align pump_source pump_align control
xfb_align tap_source count_source divider_reset_source fb_align vdd fb_flop
xalign ref_align fb_align pump_align long_align enable_align clear_align up_align upb_align dn_align dnb_align guard_align vdd_align 0 pfd

* ref leads by 0.5 ns, guard on
xlong_lead 0 long_lead control
xenable_lead pump_source enable_lead control
xclear_lead clear_source clear_lead control
xpump_lead pump_source pump_lead control
xfb_lead tap_lead_source count_lead_source divider_reset_source fb_lead vdd fb_flop
xlead ref_lead fb_lead pump_lead long_lead enable_lead clear_lead up_lead upb_lead dn_lead dnb_lead guard_lead vdd 0 pfd

* ref leads by 5 ns: guard off at 10 ns, trip at 30 ns, clear at 40 ns, pump_en low from 44 ns
venable_late enable_late_source 0 pwl(0 0 20n 0 20.1n {vdd})
vclear_late clear_late_source 0 pwl(0 0 0.5n 0 0.6n {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd} 41n {vdd} 41.1n 0)
vpump_late pump_late_source 0 pwl(0 0 3n 0 3.1n {vdd} 44n {vdd} 44.1n 0)
xlong_late 0 long_late control
xenable_late enable_late_source enable_late control
xclear_late clear_late_source clear_late control
xpump_late pump_late_source pump_late control
xfb_late tap_late_source count_late_source divider_reset_source fb_late vdd fb_flop
xlate ref_late fb_late pump_late long_late enable_late clear_late up_late upb_late dn_late dnb_late guard_late vdd 0 pfd

* pump switch gates: the pump as built, with the wires that pll_core puts on each output
* Each pump holds vctrl at 1.05 V through a source, at icp 01 and trim 100 as the loop runs.
vpump_vctrl pump_vctrl 0 1.05
vicp1 icp1 0 0
.subckt pump_load up upb dn dnb vctrl icp1 vdd
xpump up upb dn dnb vctrl icp1 vdd vdd 0 0 vdd 0 charge_pump
cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f
.ends
xload_align up_align upb_align dn_align dnb_align pump_vctrl icp1 vdd pump_load
xload_lead up_lead upb_lead dn_lead dnb_lead pump_vctrl icp1 vdd pump_load
xload_late up_late upb_late dn_late dnb_late pump_vctrl icp1 vdd pump_load

.option method=trap

.control
set num_threads=1
let level = @vdd[dc]/2
set mid = $&level
echo "pfd bench: transient to 58 ns"
tran 5p 58n 0 30p
echo "pfd bench: measuring"

* power-up state of the guard latch, before the first clear
meas tran powerup_guard_v find v(guard_late) at=0.3n

* ref stage and input skew
meas tran ref_stage_s trig v(ref_align) val=$mid rise=1 td=25n targ v(xalign.ref_retimed) val=$mid rise=1 td=25n
meas tran input_skew_s trig v(xalign.ref_retimed) val=$mid rise=1 td=25n targ v(fb_align) val=$mid rise=1 td=25n
meas tran ref_low_v find v(xalign.ref_retimed) at=29n

* detector delays and complement skew
meas tran up_rise_s trig v(xalign.ref_retimed) val=$mid rise=1 td=25n targ v(up_align) val=$mid rise=1 td=25n
meas tran upb_fall_s trig v(xalign.ref_retimed) val=$mid rise=1 td=25n targ v(upb_align) val=$mid fall=1 td=25n
meas tran up_fall_s trig v(xalign.ref_retimed) val=$mid rise=1 td=25n targ v(up_align) val=$mid fall=1 td=25n
meas tran upb_rise_s trig v(xalign.ref_retimed) val=$mid rise=1 td=25n targ v(upb_align) val=$mid rise=1 td=25n
meas tran dn_rise_s trig v(fb_align) val=$mid rise=1 td=25n targ v(dn_align) val=$mid rise=1 td=25n
meas tran dnb_fall_s trig v(fb_align) val=$mid rise=1 td=25n targ v(dnb_align) val=$mid fall=1 td=25n
meas tran dn_fall_s trig v(fb_align) val=$mid rise=1 td=25n targ v(dn_align) val=$mid fall=1 td=25n
meas tran dnb_rise_s trig v(fb_align) val=$mid rise=1 td=25n targ v(dnb_align) val=$mid rise=1 td=25n

* short and long reset
meas tran up_width_s trig v(up_align) val=$mid rise=1 td=25n targ v(up_align) val=$mid fall=1 td=25n
meas tran dn_width_s trig v(dn_align) val=$mid rise=1 td=25n targ v(dn_align) val=$mid fall=1 td=25n
meas tran up_long_width_s trig v(up_align) val=$mid rise=1 td=45n targ v(up_align) val=$mid fall=1 td=45n
meas tran dn_long_width_s trig v(dn_align) val=$mid rise=1 td=45n targ v(dn_align) val=$mid fall=1 td=45n
meas tran align_guard_max_v max v(guard_align) from=5n to=58n
meas tran up_peak_v max v(up_align) from=30n to=32n
meas tran dn_peak_v max v(dn_align) from=30n to=32n
meas tran upb_dip_v min v(upb_align) from=30n to=32n
meas tran dnb_dip_v min v(dnb_align) from=30n to=32n

* 0.5 ns phase lead
meas tran lead_input_s trig v(xlead.ref_retimed) val=$mid rise=1 td=25n targ v(fb_lead) val=$mid rise=1 td=25n
meas tran lead_up_width_s trig v(up_lead) val=$mid rise=1 td=25n targ v(up_lead) val=$mid fall=1 td=25n
meas tran lead_guard_max_v max v(guard_lead) from=5n to=58n

* 5 ns lead with the guard off
meas tran open_up_width_s trig v(up_late) val=$mid rise=1 td=5n targ v(up_late) val=$mid fall=1 td=5n
meas tran open_guard_max_v max v(guard_late) from=5n to=20n

* guard trip, hold and clear
meas tran t_guard_s trig v(up_late) val=$mid rise=1 td=25n targ v(guard_late) val=$mid rise=1 td=25n
meas tran trip_up_max_v max v(up_late) from=33n to=40n
meas tran trip_dn_max_v max v(dn_late) from=33n to=40n
meas tran guard_cleared_v find v(guard_late) at=43n

* pump_en low
meas tran hold_up_max_v max v(up_late) from=45n to=58n
meas tran hold_dn_max_v max v(dn_late) from=45n to=58n

* supply power of the aligned copy
meas tran align_current_a avg i(vdd_align) from=20n to=40n

* report
let ref_stage_ps = ref_stage_s*1e12
let input_skew_ps = input_skew_s*1e12
let up_delay_ps = up_rise_s*1e12
let dn_delay_ps = dn_rise_s*1e12
let up_dn_delay_diff_ps = (up_rise_s-dn_rise_s)*1e12
let upb_skew_ps = max(abs(upb_fall_s-up_rise_s), abs(upb_rise_s-up_fall_s))*1e12
let dnb_skew_ps = max(abs(dnb_fall_s-dn_rise_s), abs(dnb_rise_s-dn_fall_s))*1e12
let tau_pfd_ps = min(up_width_s, dn_width_s)*1e12
let tau_pfd_long_ps = min(up_long_width_s, dn_long_width_s)*1e12
let lead_input_ps = lead_input_s*1e12
let lead_up_width_ps = lead_up_width_s*1e12
let open_up_width_ns = open_up_width_s*1e9
let t_guard_ns = t_guard_s*1e9
let pfd_power_uw = -align_current_a*@vdd_align[dc]*1e6
let supply = @vdd[dc]
let pulse_swing = min(min(up_peak_v, dn_peak_v), min(supply-upb_dip_v, supply-dnb_dip_v))/supply
print ref_stage_ps input_skew_ps ref_low_v
print up_delay_ps dn_delay_ps up_dn_delay_diff_ps upb_skew_ps dnb_skew_ps
print tau_pfd_ps tau_pfd_long_ps align_guard_max_v pulse_swing
print lead_input_ps lead_up_width_ps lead_guard_max_v
print open_up_width_ns open_guard_max_v
print t_guard_ns trip_up_max_v trip_dn_max_v guard_cleared_v powerup_guard_v
print hold_up_max_v hold_dn_max_v pfd_power_uw
.endc

.end
