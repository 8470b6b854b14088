* selector core

.include selector.spice
.include dummy_array.spice

.subckt selector_core vdd vss lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15
+ sel_p sel_n tail_a0 tail_a1 tail_a2 tail_a3 tail_a4 tail_a5 tail_a6 tail_a7 tail_a8 tail_a9
+ tail_a10 tail_a11 tail_a12 tail_a13 tail_a14 tail_a15 tail_b0 tail_b1 tail_b2 tail_b3 tail_b4
+ tail_b5 tail_b6 tail_b7 tail_b8 tail_b9 tail_b10 tail_b11 tail_b12 tail_b13 tail_b14 tail_b15
+ tdum_a0 tdum_a1 tdum_a2 tdum_a3 tdum_a4 tdum_a5 tdum_a6 tdum_a7 tdum_a8 tdum_a9 tdum_a10 tdum_a11
+ tdum_a12 tdum_a13 tdum_a14 tdum_a15 tdum_b0 tdum_b1 tdum_b2 tdum_b3 tdum_b4 tdum_b5 tdum_b6
+ tdum_b7 tdum_b8 tdum_b9 tdum_b10 tdum_b11 tdum_b12 tdum_b13 tdum_b14 tdum_b15

* interpolator and dummies
xselector vdd vss lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 sel_p sel_n
+ tail_a0 tail_a1 tail_a2 tail_a3 tail_a4 tail_a5 tail_a6 tail_a7 tail_a8 tail_b0 tail_b1 tail_b2
+ tail_b3 tail_b4 tail_b5 tail_b6 tail_b7 tail_b8 selector
xdummy_array vdd vss lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 sel_p
+ sel_n tail_a9 tail_a10 tail_a11 tail_a12 tail_a13 tail_a14 tail_a15 tail_b9 tail_b10 tail_b11
+ tail_b12 tail_b13 tail_b14 tail_b15 tdum_a0 tdum_a1 tdum_a2 tdum_a3 tdum_a4 tdum_a5 tdum_a6
+ tdum_a7 tdum_a8 tdum_a9 tdum_a10 tdum_a11 tdum_a12 tdum_a13 tdum_a14 tdum_a15 tdum_b0 tdum_b1
+ tdum_b2 tdum_b3 tdum_b4 tdum_b5 tdum_b6 tdum_b7 tdum_b8 tdum_b9 tdum_b10 tdum_b11 tdum_b12
+ tdum_b13 tdum_b14 tdum_b15 dummy_array

* shared load
* Each side is two parallel 2 kohm segments, to be interleaved p n n p. 1 kohm a side at 0.2 mA
* keeps sel_p and sel_n above 1.47 V at ss, 85 C with res high.
xload_p0 vdd sel_p vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xload_p1 vdd sel_p vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xload_n0 vdd sel_n vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xload_n1 vdd sel_n vss sky130_fd_pr__res_high_po w=1.41 l=7.48

.ends selector_core
