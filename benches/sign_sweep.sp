tandem-vane sign sweep, the sign stage alone over 32 codes
.include ../circuits/sign_stage.spice
.include stimulus/sign_codes.spice

* supply
vvss vss 0 0
vvdd vdd vss {vdd}

* ideal selector output of each code behind the core's load
* The element's phase_sweep at tt puts 111 mV to 115 mV a side on the sign-stage gates, at 1.60 V. This
* source does not see the core's 32 drains, so it is raised until the gates swing 114 mV at tt.
.param sel_cm=1.6 sel_drive=0.154
bsel_p sel_p_drive vss v = {sel_cm} + {sel_drive} * (v(sel_i) * sin(2 * pi * 2.4e9 * time) + v(sel_q) * cos(2 * pi * 2.4e9 * time))
bsel_n sel_n_drive vss v = {sel_cm} - {sel_drive} * (v(sel_i) * sin(2 * pi * 2.4e9 * time) + v(sel_q) * cos(2 * pi * 2.4e9 * time))
xload_p0 sel_p_drive sel_p vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xload_p1 sel_p_drive sel_p vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xload_n0 sel_n_drive sel_n vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xload_n1 sel_n_drive sel_n vss sky130_fd_pr__res_high_po w=1.41 l=7.48

* sign tails, steered in the stimulus, and the bias bank's bleeds
.param sign_tail=2m
ibleed_a sgn_a vss 20u
ibleed_b sgn_b vss 20u

* sign stage
xsign vdd vss sel_p sel_n sgn_a sgn_b lo_p lo_n sign_stage

* mixer LO port
* The mixer couples each LO line through a 0.5 pF MIM (w = l = 16 um) to about 60 fF of quad gate, biased
* through 21 kohm (w = 0.35 um, l = 20 um) from vb_lo near 1.5 V, as in the mixer's netlist.
vvb_lo vb_lo vss 1.5
xclo_p lo_p qg_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xclo_n lo_n qg_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cqg_p qg_p vss 60f
cqg_n qg_n vss 60f
xrqg_p vb_lo qg_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xrqg_n vb_lo qg_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* 25 ps keeps every code within 0.003 deg of a 5 ps run
.option num_threads=1 klu abstol=1e-10
.save time v(lo_p) v(lo_n) v(sel_p) v(sel_n)
.control
set num_threads=1
set filetype=binary
tran 25p 129n 0 25p
write sign_sweep.raw
rusage time tranpoints traniter
.endc
.end
