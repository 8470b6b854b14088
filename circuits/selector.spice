* selector

.subckt selector vdd vss lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 sel_p
+ sel_n tail_a0 tail_a1 tail_a2 tail_a3 tail_a4 tail_a5 tail_a6 tail_a7 tail_a8 tail_b0 tail_b1
+ tail_b2 tail_b3 tail_b4 tail_b5 tail_b6 tail_b7 tail_b8

* The positive-line device of every unit drains into sel_n, so sel_p - sel_n follows the positive line.
* Units are 4/0.15 for 0.2 mA each, small enough to hold each output near 130 fF with its 32 drains.

* pair 0, lo0 against lo8
xa0_pos sel_n lo0 tail_a0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa0_neg sel_p lo8 tail_a0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb0_pos sel_n lo0 tail_b0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb0_neg sel_p lo8 tail_b0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 1, lo1 against lo9
xa1_pos sel_n lo1 tail_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_neg sel_p lo9 tail_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_pos sel_n lo1 tail_b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_neg sel_p lo9 tail_b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 2, lo2 against lo10
xa2_pos sel_n lo2 tail_a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2_neg sel_p lo10 tail_a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_pos sel_n lo2 tail_b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_neg sel_p lo10 tail_b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 3, lo3 against lo11
xa3_pos sel_n lo3 tail_a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3_neg sel_p lo11 tail_a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3_pos sel_n lo3 tail_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3_neg sel_p lo11 tail_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 4, lo4 against lo12
xa4_pos sel_n lo4 tail_a4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4_neg sel_p lo12 tail_a4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4_pos sel_n lo4 tail_b4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4_neg sel_p lo12 tail_b4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 5, lo5 against lo13
xa5_pos sel_n lo5 tail_a5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa5_neg sel_p lo13 tail_a5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5_pos sel_n lo5 tail_b5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5_neg sel_p lo13 tail_b5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 6, lo6 against lo14
xa6_pos sel_n lo6 tail_a6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa6_neg sel_p lo14 tail_a6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6_pos sel_n lo6 tail_b6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6_neg sel_p lo14 tail_b6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair 7, lo7 against lo15
xa7_pos sel_n lo7 tail_a7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa7_neg sel_p lo15 tail_a7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb7_pos sel_n lo7 tail_b7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb7_neg sel_p lo15 tail_b7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ninth pair, lo8 against lo0 for the inverted 0 deg phase
xa8_pos sel_n lo8 tail_a8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa8_neg sel_p lo0 tail_a8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb8_pos sel_n lo8 tail_b8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb8_neg sel_p lo0 tail_b8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends selector
