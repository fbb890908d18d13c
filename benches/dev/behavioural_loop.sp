* Behavioural loop
.param fref=50e6 ndiv=8 icp=40u r1=3.3k c1=122p c2=2.5p
.param kvco=0.84e9 vlock=1.022 fstart=400e6 tau_pfd=180p fbw_reg=50e6
.param verr=10m tstop=3u phase0=-3.9

* reference, 50 MHz, 0.5 ns ahead of the divided clock
vref ref 0 pulse(0 1 {-phase0/fstart - 0.5n} 50p 50p {0.5/fref - 50p} {1/fref})

* oscillator as a phase integrator, phase in cycles
bvco 0 phase i = max(fstart + kvco*(v(vreg) - vlock), 1e6)
cphase phase 0 1
.ic v(phase)={phase0}

* divide by 8, rising edge at every eighth cycle
bfb fb 0 v = 0.5 + 0.5*sin(2*pi*v(phase)/ndiv)

* three-state detector
aref [ref fb] [dref dfb] adcs
.model adcs adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
aup one dref nul rst up upb dffs
adn one dfb nul rst dn dnb dffs
.model dffs d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
aone [one_a] [one] adcs
vone one_a 0 1
anul [nul_a] [nul] adcs
vnul nul_a 0 0
aand [up dn] rst ands
.model ands d_and (rise_delay={tau_pfd} fall_delay=1e-12)
aout [up dn] [upa dna] dacs
.model dacs dac_bridge (out_low=0 out_high=1 t_rise=10p t_fall=10p)

* pump and filter
bpump 0 vctrl i = icp*(v(upa) - v(dna))
rfilter vctrl vc1 {r1}
cfilter1 vc1 0 {c1}
cfilter2 vctrl 0 {c2}
.ic v(vctrl)={vlock + verr} v(vc1)={vlock + verr}

* regulator as one pole
bregulator vfollow 0 v = v(vctrl)
rregulator vfollow vreg 1k
cregulator vreg 0 {1/(6.283185*1k*fbw_reg)}
.ic v(vreg)={vlock + verr}

.tran 20p {tstop} 0 50p uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata build/behavioural/loop.txt v(ref) v(fb) v(vctrl)
.endc
.end
