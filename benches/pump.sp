* charge pump and loop filter bench
.param icp1_set=0 icp0_set=1 trim2_set=1 trim1_set=0 trim0_set=0

* supply each part on its own
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vddf1 vddf1 0 {vdd}
vddf2 vddf2 0 {vdd}
vddf3 vddf3 0 {vdd}

* drive the switches through kit inverters
* The inputs hold neither switch on to 20 ns, up to 40 ns, dn to 60 ns and both to 80 ns.
* Then come 1 ns pulses of both at 90 ns, up alone at 100 ns and dn alone at 110 ns.
vupa upa 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 90n 0 90.1n {vdd} 91.1n {vdd} 91.2n 0 100n 0 100.1n {vdd} 101.1n {vdd} 101.2n 0)
vupn upn 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd}
+ 90n {vdd} 90.1n 0 91.1n 0 91.2n {vdd} 100n {vdd} 100.1n 0 101.1n 0 101.2n {vdd})
vdna dna 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0
+ 90n 0 90.1n {vdd} 91.1n {vdd} 91.2n 0 110n 0 110.1n {vdd} 111.1n {vdd} 111.2n 0)
vdnn dnn 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd}
+ 90n {vdd} 90.1n 0 91.1n 0 91.2n {vdd} 110n {vdd} 110.1n 0 111.1n 0 111.2n {vdd})
xdrv1 upn vss vss vdrv vdrv up sky130_fd_sc_hd__inv_2
xdrv2 upa vss vss vdrv vdrv upb sky130_fd_sc_hd__inv_2
xdrv3 dnn vss vss vdrv vdrv dn sky130_fd_sc_hd__inv_2
xdrv4 dna vss vss vdrv vdrv dnb sky130_fd_sc_hd__inv_2
vss vss 0 0

* icp 01 and trim 100 until the control steps them
vicp1 icp1 0 {vdd*icp1_set}
vicp0 icp0 0 {vdd*icp0_set}
vtrim2 trim2 0 {vdd*trim2_set}
vtrim1 trim1 0 {vdd*trim1_set}
vtrim0 trim0 0 {vdd*trim0_set}

* hold vctrl at the pump output
vctrl vctrl 0 1.05
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd vss charge_pump

* preset one filter from 0 V and one from vdd, and hold one with preset low
vpre_on preset_on 0 {vdd}
vpre_off preset_off 0 0
xfilt1 vf1 preset_on vddf1 vss loop_filter
xfilt2 vf2 preset_on vddf2 vss loop_filter
xfilt3 vf3 preset_off vddf3 vss loop_filter
.ic v(vf1)=0 v(xfilt1.vc1)=0 v(vf2)={vdd} v(xfilt2.vc1)={vdd} v(vf3)=1.3 v(xfilt3.vc1)=1.3

.control
set num_threads=1
option method=trap

* damp trap ringing
* The current in the ideal vctrl source rings from step to step under plain trap.
* An xmu below 0.5 damps it and leaves the averages and integrals unchanged.
option xmu=0.45

* sweep the icp codes and the held control voltage
set worst = 0
foreach code 00 01 10 11
  if $code = 00
    alterparam icp1_set=0
    alterparam icp0_set=0
  end
  if $code = 01
    alterparam icp1_set=0
    alterparam icp0_set=1
  end
  if $code = 10
    alterparam icp1_set=1
    alterparam icp0_set=0
  end
  if $code = 11
    alterparam icp1_set=1
    alterparam icp0_set=1
  end
  reset
  foreach vc 0.80 1.05 1.30
    if $vc = 0.80
      set tag = "icp{$code}_0v80"
    end
    if $vc = 1.05
      set tag = "icp{$code}_1v05"
    end
    if $vc = 1.30
      set tag = "icp{$code}_1v30"
    end
    echo "pump bench: icp $code, four states and three pulses at vctrl $vc V"
    alter vctrl dc=$vc
    tran 5p 125n 0 20p

    * average each state
    meas tran i_none avg i(vctrl) from=10n to=19.5n
    meas tran i_supply avg i(vdd) from=10n to=19.5n
    meas tran idle_avg avg v(xpump.idle) from=10n to=19.5n
    meas tran i_up avg i(vctrl) from=30n to=39.5n
    meas tran i_dn avg i(vctrl) from=50n to=59.5n
    meas tran i_both avg i(vctrl) from=70n to=79.5n

    * integrate the 1 ns pulses
    meas tran q_both integ i(vctrl) from=89n to=99n
    meas tran q_up integ i(vctrl) from=99n to=109n
    meas tran q_dn integ i(vctrl) from=109n to=119n
    meas tran w_up trig v(up) val=0.9 rise=1 td=99.5n targ v(up) val=0.9 fall=1 td=100.5n
    meas tran w_dn trig v(dn) val=0.9 rise=1 td=109.5n targ v(dn) val=0.9 fall=1 td=110.5n

    * time the current edges against the drive
    let half_up = i_up/2
    let half_dn = i_dn/2
    meas tran t_upon trig v(up) val=0.9 rise=1 td=99.5n targ i(vctrl) val=$&half_up rise=1 td=99.5n
    meas tran t_upoff trig v(up) val=0.9 fall=1 td=100.5n targ i(vctrl) val=$&half_up fall=1 td=100.5n
    meas tran t_dnon trig v(dn) val=0.9 rise=1 td=109.5n targ i(vctrl) val=$&half_dn fall=1 td=109.5n
    meas tran t_dnoff trig v(dn) val=0.9 fall=1 td=110.5n targ i(vctrl) val=$&half_dn rise=1 td=110.5n

    * report this code and vctrl
    let icp_up_ua_$tag = i_up*1e6
    let icp_dn_ua_$tag = -i_dn*1e6
    let mismatch_pct_$tag = 200*(i_up+i_dn)/(i_up-i_dn)
    let both_ua_$tag = i_both*1e6
    let idle_leak_na_$tag = i_none*1e9
    let idle_offset_mv_$tag = (idle_avg-$vc)*1e3
    let pump_supply_ua_$tag = -i_supply*1e6
    let share_both_fc_$tag = (q_both-10n*i_none)*1e15
    let share_up_fc_$tag = (q_up-10n*i_none-w_up*i_up)*1e15
    let share_dn_fc_$tag = (q_dn-10n*i_none-w_dn*i_dn)*1e15
    let up_on_ps_$tag = t_upon*1e12
    let up_off_ps_$tag = t_upoff*1e12
    let dn_on_ps_$tag = t_dnon*1e12
    let dn_off_ps_$tag = t_dnoff*1e12
    print icp_up_ua_$tag icp_dn_ua_$tag mismatch_pct_$tag both_ua_$tag idle_leak_na_$tag
    print idle_offset_mv_$tag pump_supply_ua_$tag
    print share_both_fc_$tag share_up_fc_$tag share_dn_fc_$tag
    print up_on_ps_$tag up_off_ps_$tag dn_on_ps_$tag dn_off_ps_$tag

    * carry the worst mismatch and Icp past this plot
    let mis = abs(mismatch_pct_$tag)
    if mis > $worst
      set worst = "$&mis"
    end
    if $vc = 1.05
      let icp_now = icp_dn_ua_$tag
      set icp_$code = "$&icp_now"
    end
  end
end
let mismatch_max_pct = $worst
print mismatch_max_pct

* scale Icp by code, at the middle of the window
let icp_ua_icp00 = $icp_00
let icp_ua_icp01 = $icp_01
let icp_ua_icp10 = $icp_10
let icp_ua_icp11 = $icp_11
let icp_ratio_icp00 = icp_ua_icp00/icp_ua_icp01
let icp_ratio_icp10 = icp_ua_icp10/icp_ua_icp01
let icp_ratio_icp11 = icp_ua_icp11/icp_ua_icp01
print icp_ua_icp00 icp_ua_icp01 icp_ua_icp10 icp_ua_icp11
print icp_ratio_icp00 icp_ratio_icp10 icp_ratio_icp11

* step the up trim at icp 01, middle of the window
alter vctrl dc=1.05
alterparam icp1_set=0
alterparam icp0_set=1
foreach setting 0 7
  if $setting = 0
    set tag = trim000
    alterparam trim2_set=0
    alterparam trim1_set=0
    alterparam trim0_set=0
  end
  if $setting = 7
    set tag = trim111
    alterparam trim2_set=1
    alterparam trim1_set=1
    alterparam trim0_set=1
  end
  echo "pump bench: setting $tag at vctrl 1.05 V"
  reset
  tran 20p 60n 0 50p
  meas tran i_up avg i(vctrl) from=30n to=39.5n
  meas tran i_dn avg i(vctrl) from=50n to=59.5n
  let {$tag}_up_ua = i_up*1e6
  let {$tag}_dn_ua = -i_dn*1e6
  let {$tag}_up_step_pct = 100*(i_up*1e6/$icp_01 - 1)
  print {$tag}_up_ua {$tag}_dn_ua {$tag}_up_step_pct
end

* time the preset
echo "pump bench: loop filter preset and hold"
tran 1n 1.5u 0 2n
meas tran preset_v find v(vf1) at=1.5u
let err_low = abs(v(vf1)-preset_v)
let err_high = abs(v(vf2)-preset_v)
meas tran t_low when err_low=5m fall=last
meas tran t_high when err_high=5m fall=last
meas tran i_preset avg i(vddf1) from=1.4u to=1.5u
meas tran i_off avg i(vddf3) from=1.4u to=1.5u
meas tran v_hold0 find v(vf3) at=0.5u
meas tran v_hold1 find v(vf3) at=1.5u

* report the filter
* The hold leakage uses the nominal C1 plus C2 (124.3 pF).
let preset_level_v = preset_v
let preset_settle_low_ns = t_low*1e9
let preset_settle_high_ns = t_high*1e9
let preset_supply_ua = -i_preset*1e6
let idle_supply_na = -i_off*1e9
let hold_leak_na = 124.3e-12*(v_hold0-v_hold1)/1e-6*1e9
print preset_level_v preset_settle_low_ns preset_settle_high_ns preset_supply_ua idle_supply_na hold_leak_na
.endc
.end
