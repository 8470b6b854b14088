* Gilbert mixer

.subckt mixer vdd vss rf_in lo_p lo_n vb_rf vb_lo vb_bleed if_p if_n

* terminate rf_in, three 150 ohm legs
xrterm1 rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrterm2 rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrterm3 rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36

* block dc at rf_in, 2 pF against about 0.1 pF of gate
xcblock rf_in gate_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ground the idle gm gate with the same 2 pF
xcground gate_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bias gm gates, 11 kohm each
xrgate_p vb_rf gate_p vss sky130_fd_pr__res_high_po w=0.35 l=10
xrgate_n vb_rf gate_n vss sky130_fd_pr__res_high_po w=0.35 l=10

* gm pair, about 1.2 mA a side, sixteen 6 um fingers
* vb_rf comes from a replica of one finger over four degeneration legs in series, so each
* device carries about 16 times the replica current.
xmgm_p quad_p gate_p deg_p vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xmgm_n quad_n gate_n deg_n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2

* degenerate, four 160 ohm legs a side
* About 40 ohm and 50 mV (gm*R near 0.6) rather than gm*R of 1. The quad switches softly with
* 0.3 V of LO and loses about 1.5 dB, and IIP3 still clears -3 dBm by 5 dB at this value.
xrdeg_p1 deg_p vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrdeg_p2 deg_p vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrdeg_p3 deg_p vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrdeg_p4 deg_p vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrdeg_n1 deg_n vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrdeg_n2 deg_n vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrdeg_n3 deg_n vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrdeg_n4 deg_n vss vss sky130_fd_pr__res_high_po w=5.73 l=1.54

* couple lo into quad gates, 0.5 pF against about 60 fF of gate
xclo_p lo_p qg_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xclo_n lo_n qg_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bias quad gates from vb_lo, 21 kohm each
xrqg_p vb_lo qg_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xrqg_n vb_lo qg_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* switching quad, two 12 um fingers, sources near 0.5 V at ss and -40 C
xmq1 if_p qg_p quad_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmq2 if_n qg_n quad_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmq3 if_n qg_p quad_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmq4 if_p qg_n quad_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* bleed the quad, twelve copies of the bias bank's 39 uA pfet
* Each pfet supplies about 0.47 mA of its gm device's 1.2 mA, so the quad and its load carry only the
* rest. The load then doubles to 750 ohm at the same IF common mode, and the quad, at a lower current
* density, switches harder on the small LO swing of the fast corners.
xbleed_p quad_p vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2
xbleed_n quad_n vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2

* load if, 750 ohm a side
xrload_p vdd if_p vss sky130_fd_pr__res_high_po w=5.73 l=11
xrload_n vdd if_n vss sky130_fd_pr__res_high_po w=5.73 l=11

* filter if, corner 0.3 to 0.5 GHz with the rated 0.3 pF load
xcif if_p if_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcif_p if_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcif_n if_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends mixer
