* slake behavioural loop, for debugging the loop dynamics (not a sign-off bench)
.param vdd=1.8 icp=200u kvco=70e6 f0=3.2e9 vmid=0.9 r2=20k c1=36p c2=1p lead=400p

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {2.5n - lead} 100p 100p 4.9n 10n)

* oscillator and divider
* the oscillator's excess phase is integrated in cycles, so the node stays small and reltol keeps its meaning
bexcess 0 excess i = {kvco}*(v(vctrl)-{vmid})
cexcess excess 0 1
bfb fb 0 v = {vdd}*0.5*(1+tanh(20*sin(2*pi*({f0}*time + v(excess))/32 - 2*pi*0.25)))

* phase-frequency detector
abridge [ref fb] [ref_d fb_d] bridge_in
aone one_d high
alow low_d low
aup one_d ref_d low_d reset_d up_d upb_d flop
adn one_d fb_d low_d reset_d dn_d dnb_d flop
areset [up_d dn_d] reset_d and_reset
aout [up_d dn_d] [up dn] bridge_out
.model bridge_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model high d_pullup(load=0)
.model low d_pulldown(load=0)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
.model and_reset d_and(rise_delay=150p fall_delay=50p)

* pump and filter
bpump 0 vctrl i = {icp}*(v(up)-v(dn))/{vdd}
r2 vctrl c1_top {r2}
c1 c1_top 0 {c1}
c2 vctrl 0 {c2}

.ic v(excess)=0 v(vctrl)={vmid} v(c1_top)={vmid}
.tran 10p 2u 0 10p
.control
run
meas tran error_start trig v(ref) val=0.9 rise=1 targ v(fb) val=0.9 rise=1
meas tran error_end trig v(ref) val=0.9 rise=199 targ v(fb) val=0.9 rise=199
meas tran vctrl_end avg v(vctrl) from=1.8u to=2u
.endc
.end
