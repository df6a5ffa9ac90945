* Stohold clock PLL top level

* PLL
* Logic inputs are the controller's outputs at full swing. The complements that the
* switches need are made here by kit inverters, so each enable is a single wire.
.subckt stohold ref n[4] n[3] n[2] n[1] n[0] band[2] band[1] band[0] icp[4] icp[3] icp[2] icp[1] icp[0]
+ ring_en kick pfd_en comp_en ota_en lim comp_rst vc_rst psel iref
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb pre[1] pre[0] vctrl vcl vdd vss

* phase detector, pumps, filter, integrator and OTA
* The pumps take the controller's 5-bit code of quarter units over 20, and psel moves the
* preset from vcm to vB for the gain measurement.
xcore ref fb icp[4] icp[3] icp[2] icp[1] icp[0] pfd_en comp_en ota_en lim comp_rst vc_rst psel iref vctrl vcl
+ ibias_tail vdd vss stohold_core

* oscillator with its phase buffers
xosc vctrl ring_en ibias_tail band[2] band[1] band[0] kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss stohold_osc

* divider on phase 0, held while the ring is kicked
xdiv ck0 n[4] n[3] n[2] n[1] n[0] kick fb clkd vdd vss divider

* calibration prescaler on the divider's clock buffer, reset with the divider
* Its state leaves the core until the controller's counter takes it.
xpre clkd kick pre[1] pre[0] vdd vss prescaler
.ends stohold

* Loop core: phase detector, pumps, filter, integrator, OTA and bias
* The settling run of the loop bench holds this level on transistors with a behavioural oscillator.
.subckt stohold_core ref fb icp[4] icp[3] icp[2] icp[1] icp[0] pfd_en comp_en ota_en lim comp_rst vc_rst
+ psel iref vctrl vcl ibias_tail vdd vss

* bias
xbias iref vcm vb ibias_cp ibias_cc ibias_amp ibias_ota ibias_tail vdd vss bias

* phase detector and pumps
xpfd ref fb pfd_en lim up upb dn dnb long_n vdd vss pfd
xcp_main up upb dn dnb icp[4] icp[3] icp[2] icp[1] icp[0] ibias_cp vctrl vdd vss cp_main
xcp_comp up upb dn dnb icp[4] icp[3] icp[2] icp[1] icp[0] comp_on ibias_cc ibias_amp vcl vdd vss cp_comp

* compensation pump held off while a cut pulse runs
* The first cut pulse after a missing reference edge reaches the pumps before the
* controller can gate them, so the PFD's long_n drops the pump's enable here. The
* smallest and2 drives the enable, a few kit gates and switches.
xcomp_on comp_en long_n vss vss vdd vdd comp_on sky130_fd_sc_hd__and2_1
* Basis for cw_comp_on: about 10 um of M1 to the pump's enable at 0.2 fF/um.
cw_comp_on comp_on vss 2f

* filter and its preset
* The first buffer drives vctrl to the selected tap and senses it beyond the preset switch.
* The second holds C1 at vcm throughout, with both its taps on vcm, so C1's charge never
* moves with psel and vctrl settles within the calibration's short re-preset.
xlpf vctrl vpre vsense vzpre vc_rst vc_rstb vss lpf
xpreset vcm vb psel pselb vc_rst vc_rstb vpre vsense vdd vss preset_buf
xpreset_vz vcm vcm vss vdd vc_rst vc_rstb vzpre vzpre vdd vss preset_buf

* integrator and OTA
xcomp_int vcl vcm comp_rst comp_rstb vss comp_int
xota vcl vcm vctrl ota_en ibias_ota vdd vss ota
xinv_vc_rst vc_rst vss vss vdd vdd vc_rstb sky130_fd_sc_hd__inv_1
xinv_comp_rst comp_rst vss vss vdd vdd comp_rstb sky130_fd_sc_hd__inv_1
xinv_psel psel vss vss vdd vdd pselb sky130_fd_sc_hd__inv_1
.ends stohold_core

* Oscillator: tail, ring and phase buffers
* The benches tune the ring on this level alone, so it holds everything that the ring sees.
.subckt stohold_osc vctrl ring_en ibias_tail band[2] band[1] band[0] kick
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss
xtail vctrl ring_en ibias_tail vtail vdd vss vco_tail
xring vtail band[2] band[1] band[0] kick p0 p1 p2 p3 p4 p5 p6 p7 vss vco_ring

* phase buffers
xbuf0 p0 ck0 vdd vss phase_buf
xbuf1 p1 ck1 vdd vss phase_buf
xbuf2 p2 ck2 vdd vss phase_buf
xbuf3 p3 ck3 vdd vss phase_buf
xbuf4 p4 ck4 vdd vss phase_buf
xbuf5 p5 ck5 vdd vss phase_buf
xbuf6 p6 ck6 vdd vss phase_buf
xbuf7 p7 ck7 vdd vss phase_buf

* divider input dummies on the other seven phases
xdiv_dummy1 ck1 vdd vss divider_dummy
xdiv_dummy2 ck2 vdd vss divider_dummy
xdiv_dummy3 ck3 vdd vss divider_dummy
xdiv_dummy4 ck4 vdd vss divider_dummy
xdiv_dummy5 ck5 vdd vss divider_dummy
xdiv_dummy6 ck6 vdd vss divider_dummy
xdiv_dummy7 ck7 vdd vss divider_dummy
.ends stohold_osc

* Lane clock load of one phase: four samplers and the route to them
* Basis for cw_route: about 750 um of M2 and M3 at 0.2 fF/um across four lanes.
.subckt stohold_phase_load ck vdd vss
xs0 ck vdd vss sampler_load
xs1 ck vdd vss sampler_load
xs2 ck vdd vss sampler_load
xs3 ck vdd vss sampler_load
cw_route ck vss 150f
.ends stohold_phase_load
