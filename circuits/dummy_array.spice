* dummy array

.subckt dummy_array vdd vss lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15
+ sel_p sel_n tail_a9 tail_a10 tail_a11 tail_a12 tail_a13 tail_a14 tail_a15 tail_b9 tail_b10
+ tail_b11 tail_b12 tail_b13 tail_b14 tail_b15 tdum_a0 tdum_a1 tdum_a2 tdum_a3 tdum_a4 tdum_a5
+ tdum_a6 tdum_a7 tdum_a8 tdum_a9 tdum_a10 tdum_a11 tdum_a12 tdum_a13 tdum_a14 tdum_a15 tdum_b0
+ tdum_b1 tdum_b2 tdum_b3 tdum_b4 tdum_b5 tdum_b6 tdum_b7 tdum_b8 tdum_b9 tdum_b10 tdum_b11 tdum_b12
+ tdum_b13 tdum_b14 tdum_b15

* Balance pairs are wired like the ninth pair and never conduct. They give lines 1 to 7 and 9 to 15
* the same two pair sides as lines 0 and 8, so every line sees two unit Cgd on each output.

* balance pair 9, lo9 against lo1
xa9_pos sel_n lo9 tail_a9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa9_neg sel_p lo1 tail_a9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb9_pos sel_n lo9 tail_b9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb9_neg sel_p lo1 tail_b9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* balance pair 10, lo10 against lo2
xa10_pos sel_n lo10 tail_a10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa10_neg sel_p lo2 tail_a10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb10_pos sel_n lo10 tail_b10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb10_neg sel_p lo2 tail_b10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* balance pair 11, lo11 against lo3
xa11_pos sel_n lo11 tail_a11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa11_neg sel_p lo3 tail_a11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb11_pos sel_n lo11 tail_b11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb11_neg sel_p lo3 tail_b11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* balance pair 12, lo12 against lo4
xa12_pos sel_n lo12 tail_a12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa12_neg sel_p lo4 tail_a12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb12_pos sel_n lo12 tail_b12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb12_neg sel_p lo4 tail_b12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* balance pair 13, lo13 against lo5
xa13_pos sel_n lo13 tail_a13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa13_neg sel_p lo5 tail_a13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb13_pos sel_n lo13 tail_b13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb13_neg sel_p lo5 tail_b13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* balance pair 14, lo14 against lo6
xa14_pos sel_n lo14 tail_a14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa14_neg sel_p lo6 tail_a14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb14_pos sel_n lo14 tail_b14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb14_neg sel_p lo6 tail_b14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* balance pair 15, lo15 against lo7
xa15_pos sel_n lo15 tail_a15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa15_neg sel_p lo7 tail_a15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb15_pos sel_n lo15 tail_b15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb15_neg sel_p lo7 tail_b15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dummies are the size of their units, so every line keeps one conducting gate pair a slot in any code.

* dummies of slot 0, lo0 and lo8
xdummy_a0_pos vdd lo0 tdum_a0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a0_neg vdd lo8 tdum_a0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b0_pos vdd lo0 tdum_b0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b0_neg vdd lo8 tdum_b0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 1, lo1 and lo9
xdummy_a1_pos vdd lo1 tdum_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a1_neg vdd lo9 tdum_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b1_pos vdd lo1 tdum_b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b1_neg vdd lo9 tdum_b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 2, lo2 and lo10
xdummy_a2_pos vdd lo2 tdum_a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a2_neg vdd lo10 tdum_a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b2_pos vdd lo2 tdum_b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b2_neg vdd lo10 tdum_b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 3, lo3 and lo11
xdummy_a3_pos vdd lo3 tdum_a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a3_neg vdd lo11 tdum_a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b3_pos vdd lo3 tdum_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b3_neg vdd lo11 tdum_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 4, lo4 and lo12
xdummy_a4_pos vdd lo4 tdum_a4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a4_neg vdd lo12 tdum_a4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b4_pos vdd lo4 tdum_b4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b4_neg vdd lo12 tdum_b4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 5, lo5 and lo13
xdummy_a5_pos vdd lo5 tdum_a5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a5_neg vdd lo13 tdum_a5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b5_pos vdd lo5 tdum_b5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b5_neg vdd lo13 tdum_b5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 6, lo6 and lo14
xdummy_a6_pos vdd lo6 tdum_a6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a6_neg vdd lo14 tdum_a6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b6_pos vdd lo6 tdum_b6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b6_neg vdd lo14 tdum_b6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 7, lo7 and lo15
xdummy_a7_pos vdd lo7 tdum_a7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a7_neg vdd lo15 tdum_a7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b7_pos vdd lo7 tdum_b7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b7_neg vdd lo15 tdum_b7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 8, lo8 and lo0
xdummy_a8_pos vdd lo8 tdum_a8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a8_neg vdd lo0 tdum_a8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b8_pos vdd lo8 tdum_b8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b8_neg vdd lo0 tdum_b8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 9, lo9 and lo1
xdummy_a9_pos vdd lo9 tdum_a9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a9_neg vdd lo1 tdum_a9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b9_pos vdd lo9 tdum_b9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b9_neg vdd lo1 tdum_b9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 10, lo10 and lo2
xdummy_a10_pos vdd lo10 tdum_a10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a10_neg vdd lo2 tdum_a10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b10_pos vdd lo10 tdum_b10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b10_neg vdd lo2 tdum_b10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 11, lo11 and lo3
xdummy_a11_pos vdd lo11 tdum_a11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a11_neg vdd lo3 tdum_a11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b11_pos vdd lo11 tdum_b11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b11_neg vdd lo3 tdum_b11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 12, lo12 and lo4
xdummy_a12_pos vdd lo12 tdum_a12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a12_neg vdd lo4 tdum_a12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b12_pos vdd lo12 tdum_b12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b12_neg vdd lo4 tdum_b12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 13, lo13 and lo5
xdummy_a13_pos vdd lo13 tdum_a13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a13_neg vdd lo5 tdum_a13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b13_pos vdd lo13 tdum_b13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b13_neg vdd lo5 tdum_b13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 14, lo14 and lo6
xdummy_a14_pos vdd lo14 tdum_a14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a14_neg vdd lo6 tdum_a14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b14_pos vdd lo14 tdum_b14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b14_neg vdd lo6 tdum_b14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies of slot 15, lo15 and lo7
xdummy_a15_pos vdd lo15 tdum_a15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_a15_neg vdd lo7 tdum_a15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b15_pos vdd lo15 tdum_b15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_b15_neg vdd lo7 tdum_b15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dummy_array
