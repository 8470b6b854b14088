* sign stage

.subckt sign_stage vdd vss sel_p sel_n sgn_a sgn_b lo_p lo_n

* Each gate adds to the selector output, which already carries 32 drains, so the pairs stay at
* 24 um. Wider pairs gain more but cost the selector more swing than they give back. Junction areas are
* those of the drawn fingers, four of 6 um a device with shared strips.

* straight pair, runs with sign low
xa_p lo_n sel_p sgn_a vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44
xa_n lo_p sel_n sgn_a vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44

* crossed pair, runs with sign high
xb_p lo_p sel_p sgn_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44
xb_n lo_n sel_n sgn_b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44

* shared load, 530 ohm a side
* 1 mA drops 0.53 V, which leaves the pairs 0.35 V of drain-source at the LO trough at ss, 85 C.
xr_p vdd lo_p vss sky130_fd_pr__res_high_po w=2.85 l=3.4
xr_n vdd lo_n vss sky130_fd_pr__res_high_po w=2.85 l=3.4

.ends sign_stage
