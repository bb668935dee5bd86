* OSCILLATOR AND DIVIDERS OF THE SETTLING RUN
* One stand-in for ring, lvlshift, div2 and divchain that runs at the divider's rate.
* prescaler and outbuf are left out of the settling run, because nothing clocks them.
* The including deck defines divider_hz(rail) and ring_a(rail), tables fitted to the
* ring and its dividers at the same corner, and sets xtrtol. Until run rises the output
* stays at fref with its first rising edge at first, so the bench sets the phase error
* at release exactly.
.subckt divider_standin rail run fb vdd vss params: fref=50meg first=10n
bcontrol control vss v = (divider_hz(v(rail)) - {fref})*v(run) + {fref}
* d_osc rises where its phase passes 180 degrees
aosc control fb_digital standin_osc
.model standin_osc d_osc(cntl_array=[1e6 1e10] freq_array=[1e6 1e10] duty_cycle=0.5
+ init_phase={360*(1.5 - fref*first + floor(fref*first) - floor(1.5 - fref*first + floor(fref*first)))}
+ rise_delay=1p fall_delay=1p)
* The bridge's edges are breakpoints, so every divider edge is resolved however long the step.
adac [fb_digital] [fb] standin_dac
.model standin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
* the ring and lvlshift draw their fitted mean current from the rail
bload rail vss i = ring_a(v(rail))
.ends divider_standin

* BLOCK STAND-INS OF THE SWAP SEQUENCE
.subckt bhv_refbuf in out vdd vss
bout out vss v = v(vdd)*0.5*(1 + tanh(20*(v(in)/v(vdd) - 0.5)))
.ends bhv_refbuf

.subckt bhv_pfd ref div up upb dn dnb vdd vss
aadc [ref div] [dref ddiv] pfd_adc
apull one pfd_one
aup one dref null rst dup dupb pfd_dff
adn one ddiv null rst ddn ddnb pfd_dff
arst [dup ddn] rst pfd_and
adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=0)
.model pfd_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=130p fall_delay=20p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends bhv_pfd

.subckt bhv_cpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd vss
bout vss out i = 0.25u*(u(v(ic0)-0.6) + 2*u(v(ic1)-0.6) + 4*u(v(ic2)-0.6) + 8*u(v(ic3)-0.6)
+ + 16*u(v(ic4)-0.6) + 32*u(v(ic5)-0.6) + 64*u(v(ic6)-0.6))
+ * (v(up) - v(dn))/v(vdd) * (1 - u(v(hold)-0.6))
rbias ibias vdd 50k
.ends bhv_cpump

.subckt bhv_bias en vbg ibias_cp ibias_reg vdd vss
bvbg vbg vss v = 0.36*u(v(en)-0.6)
bcp ibias_cp vss i = 4u*v(vbg)/0.36
breg ibias_reg vss i = 20u*v(vbg)/0.36
.ends bhv_bias

.subckt bhv_lpf vctrl c1 vss
r1 vctrl c1 4.5k
cc1 c1 vss 180p
cc2 vctrl vss 5.8p
.ends bhv_lpf

.subckt bhv_presets c1 vbg sel0 sel1 en vdd vss
* taps of 0.75, 0.82 and 0.89 V at vbg = 0.36 V, with 11 taken as 10
btap tap vss v = v(vbg)/0.36*(0.75 + 0.07*u(v(sel0)-0.6)*(1 - u(v(sel1)-0.6)) + 0.14*u(v(sel1)-0.6))
bdrive tap c1 i = (v(tap) - v(c1))/300*u(v(en)-0.6)
.ends bhv_presets

* 25 MHz closed-loop pole, no offset
.subckt bhv_regulator vref rail en ibias vdd vss
efollow f vss vref vss 1
rpole f g 1k
cpole g vss 6.37p
erail rail vss g vss 1
rbias ibias vdd 10k
.ends bhv_regulator

* Ring as a phase integrator about a fixed carrier, so the state stays small
* and the simulator's relative tolerance does not eat the phase.
.subckt bhv_ring rail band0 band1 band2 p0 p1 p2 vdd vss params: f0=1g fv=1g v0=0.8 kv=2.5g
bexcess excess vss v = {fv} + {kv}*(v(rail) - {v0}) - {f0}
atheta excess theta ring_phase
.model ring_phase int(gain=1 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1e-3)
bp0 p0 vss v = v(rail)*0.5*(1 + tanh(8*sin(6.283185307*({f0}*time + v(theta)))))
bp1 p1 vss v = v(rail)*0.5*(1 + tanh(8*sin(6.283185307*({f0}*time + v(theta)) - 2.0944 + 3.14159)))
bp2 p2 vss v = v(rail)*0.5*(1 + tanh(8*sin(6.283185307*({f0}*time + v(theta)) - 4.1888)))
* the ring's mean current at 1 GHz, about 4 mA, which the pass device needs to pull the rail down
rload rail vss 200
.ends bhv_ring

.subckt bhv_lvlshift p0 p1 out outb rail en vdd vss
bout out vss v = v(vdd)*0.5*(1 + tanh(20*(v(p0) - v(p1))/v(rail)))
boutb outb vss v = v(vdd) - v(out)
.ends bhv_lvlshift

.subckt bhv_div2 in en out outb vdd vss
aadc [in] [din] div_adc
atff one din null null dout doutb div_tff
apull one div_one
adac [dout doutb] [out outb] div_dac
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model div_one d_pullup(load=0)
.model div_tff d_tff(clk_delay=30p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends bhv_div2

.subckt bhv_divchain in p0 p1 p2 p3 out vdd vss params: ratio=10
aadc [in] [din] chain_adc
adiv din dout chain_div
adac [dout] [out] chain_dac
.model chain_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model chain_div d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=50p fall_delay=50p)
.model chain_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends bhv_divchain

.subckt bhv_prescaler in en clr q0 q1 q2 q3 tick vdd vss
cin in vss 5f
.ends bhv_prescaler

.subckt bhv_outbuf in ref gate bypass out vdd vss
bout out vss v = v(vdd)*0.5*(1 + tanh(20*(v(in)/v(vdd) - 0.5)))
.ends bhv_outbuf
