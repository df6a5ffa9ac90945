Stohold loop with behavioural PFD, pumps, VCO and divider

* Loop parameters at the N = 25 setting
.param vdd=1.8 fref=25e6 ndiv=25 icp=100e-6 icomp=25e-6
.param r1=6.8k c1=100p c2=4.2p ccl=12p gcl=8e-6 iclamp=2e-6
.param kvco=260e6 vc0=0.85 vcm=0.85 ileak=1e-6
.param step=0.5e-9 tstop=4u

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* Reference with 100 ps edges
vref ref 0 pulse(0 {vdd} 10n 100p 100p {0.5/fref-100p} {1/fref})

* Divided VCO phase, in reference cycles, relative to the reference
* The integrator holds only the deviation so the solver's tolerances stay meaningful.
cphi phi 0 1
bphi 0 phi i={kvco/ndiv*(v(vctrl)-vc0)}
.ic v(phi)={step*fref}
bfb fb 0 v={vdd/2*(1+tanh(20*sin(2*pi*(fref*(time-10n)+v(phi)))))}

* PFD with a 200 ps reset delay
.model adc adc_bridge(in_low=0.9 in_high=0.9)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model and2 d_and(rise_delay=20p fall_delay=20p)
.model dly d_buffer(rise_delay=200p fall_delay=20p)
aref [ref fb] [dref dfb] adc
aone [vdd] [done] adc
aup done dref zero rstd dup dupb dff
adn done dfb zero rstd ddn ddnb dff
aboth [dup ddn] both and2
arst both rstd dly
azero [0] [zero] adc
aout [dup ddn] [up dn] dac

* Main pump and loop filter
bcp 0 vctrl i={icp*(v(up)-v(dn))/vdd}
r1 vctrl vr1 {r1}
c1 vr1 0 {c1}
c2 vctrl 0 {c2}
.ic v(vctrl)={vc0} v(vr1)={vc0}

* Leakage drawn from the filter
ileak vctrl 0 {ileak}

* Compensation pump, integrator and OTA
bcomp 0 vcl i={icomp*(v(up)-v(dn))/vdd}
ccl vcl 0 {ccl}
.ic v(vcl)={vcm+ileak/gcl}
bota 0 vctrl i={max(-iclamp, min(iclamp, gcl*(v(vcl)-vcm)))}

.option method=trap reltol=1e-4
.tran 20p {tstop} uic
.control
set num_threads=1
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl) v(vcl) v(phi)
.endc
.end
