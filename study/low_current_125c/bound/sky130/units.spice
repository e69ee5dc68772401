* written by write_decks.py; edit that script, not this file
* n_w0p42_l0p15
.subckt u_n_w0p42_l0p15 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l0p15 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l0p15
Xo out in VSS VSS u_n_w0p42_l0p15
.ends
* n_w0p42_l0p5
.subckt u_n_w0p42_l0p5 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l0p5
Xo out in VSS VSS u_n_w0p42_l0p5
.ends
* n_w0p42_l1
.subckt u_n_w0p42_l1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l1 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l1
Xo out in VSS VSS u_n_w0p42_l1
.ends
* n_w0p42_l2
.subckt u_n_w0p42_l2 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l2 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l2
Xo out in VSS VSS u_n_w0p42_l2
.ends
* n_w0p42_l4
.subckt u_n_w0p42_l4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l4 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l4
Xo out in VSS VSS u_n_w0p42_l4
.ends
* n_w0p42_l8
.subckt u_n_w0p42_l8 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l8 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l8
Xo out in VSS VSS u_n_w0p42_l8
.ends
* n_w0p42_l15
.subckt u_n_w0p42_l15 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l15 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l15
Xo out in VSS VSS u_n_w0p42_l15
.ends
* n_w1_l0p15
.subckt u_n_w1_l0p15 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_w1_l0p15 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p15
Xo out in VSS VSS u_n_w1_l0p15
.ends
* n_w1_l0p5
.subckt u_n_w1_l0p5 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_w1_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p5
Xo out in VSS VSS u_n_w1_l0p5
.ends
* n_w1_l1
.subckt u_n_w1_l1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_w1_l1 in out VDD VSS
Xi in in VSS VSS u_n_w1_l1
Xo out in VSS VSS u_n_w1_l1
.ends
* n_w1_l2
.subckt u_n_w1_l2 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_w1_l2 in out VDD VSS
Xi in in VSS VSS u_n_w1_l2
Xo out in VSS VSS u_n_w1_l2
.ends
* n_w1_l4
.subckt u_n_w1_l4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_w1_l4 in out VDD VSS
Xi in in VSS VSS u_n_w1_l4
Xo out in VSS VSS u_n_w1_l4
.ends
* n_w1_l8
.subckt u_n_w1_l8 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_w1_l8 in out VDD VSS
Xi in in VSS VSS u_n_w1_l8
Xo out in VSS VSS u_n_w1_l8
.ends
* n_w1_l15
.subckt u_n_w1_l15 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=15 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_w1_l15 in out VDD VSS
Xi in in VSS VSS u_n_w1_l15
Xo out in VSS VSS u_n_w1_l15
.ends
* n_w4_l0p15
.subckt u_n_w4_l0p15 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_n_w4_l0p15 in out VDD VSS
Xi in in VSS VSS u_n_w4_l0p15
Xo out in VSS VSS u_n_w4_l0p15
.ends
* n_w4_l0p5
.subckt u_n_w4_l0p5 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_n_w4_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w4_l0p5
Xo out in VSS VSS u_n_w4_l0p5
.ends
* n_w4_l1
.subckt u_n_w4_l1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_n_w4_l1 in out VDD VSS
Xi in in VSS VSS u_n_w4_l1
Xo out in VSS VSS u_n_w4_l1
.ends
* n_w4_l2
.subckt u_n_w4_l2 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_n_w4_l2 in out VDD VSS
Xi in in VSS VSS u_n_w4_l2
Xo out in VSS VSS u_n_w4_l2
.ends
* n_w4_l4
.subckt u_n_w4_l4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_n_w4_l4 in out VDD VSS
Xi in in VSS VSS u_n_w4_l4
Xo out in VSS VSS u_n_w4_l4
.ends
* n_w4_l8
.subckt u_n_w4_l8 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=8 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_n_w4_l8 in out VDD VSS
Xi in in VSS VSS u_n_w4_l8
Xo out in VSS VSS u_n_w4_l8
.ends
* n_w4_l15
.subckt u_n_w4_l15 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=15 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_n_w4_l15 in out VDD VSS
Xi in in VSS VSS u_n_w4_l15
Xo out in VSS VSS u_n_w4_l15
.ends
* n_w0p42_l0p15_k2
.subckt u_n_w0p42_l0p15_k2 d g s b
XM1 x1 g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 d g x1 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l0p15_k2 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l0p15_k2
Xo out in VSS VSS u_n_w0p42_l0p15_k2
.ends
* n_w0p42_l0p15_k4
.subckt u_n_w0p42_l0p15_k4 d g s b
XM1 x1 g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 d g x3 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l0p15_k4 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l0p15_k4
Xo out in VSS VSS u_n_w0p42_l0p15_k4
.ends
* n_w0p42_l0p15_k8
.subckt u_n_w0p42_l0p15_k8 d g s b
XM1 x1 g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 x4 g x3 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM5 x5 g x4 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM6 x6 g x5 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM7 x7 g x6 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM8 d g x7 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l0p15_k8 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l0p15_k8
Xo out in VSS VSS u_n_w0p42_l0p15_k8
.ends
* n_w0p42_l0p15_k16
.subckt u_n_w0p42_l0p15_k16 d g s b
XM1 x1 g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 x4 g x3 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM5 x5 g x4 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM6 x6 g x5 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM7 x7 g x6 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM8 x8 g x7 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM9 x9 g x8 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM10 x10 g x9 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM11 x11 g x10 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM12 x12 g x11 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM13 x13 g x12 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM14 x14 g x13 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM15 x15 g x14 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM16 d g x15 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l0p15_k16 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l0p15_k16
Xo out in VSS VSS u_n_w0p42_l0p15_k16
.ends
* n_w0p42_l0p15_k32
.subckt u_n_w0p42_l0p15_k32 d g s b
XM1 x1 g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 x4 g x3 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM5 x5 g x4 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM6 x6 g x5 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM7 x7 g x6 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM8 x8 g x7 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM9 x9 g x8 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM10 x10 g x9 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM11 x11 g x10 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM12 x12 g x11 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM13 x13 g x12 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM14 x14 g x13 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM15 x15 g x14 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM16 x16 g x15 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM17 x17 g x16 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM18 x18 g x17 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM19 x19 g x18 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM20 x20 g x19 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM21 x21 g x20 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM22 x22 g x21 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM23 x23 g x22 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM24 x24 g x23 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM25 x25 g x24 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM26 x26 g x25 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM27 x27 g x26 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM28 x28 g x27 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM29 x29 g x28 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM30 x30 g x29 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM31 x31 g x30 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM32 d g x31 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_n_w0p42_l0p15_k32 in out VDD VSS
Xi in in VSS VSS u_n_w0p42_l0p15_k32
Xo out in VSS VSS u_n_w0p42_l0p15_k32
.ends
* n_drawn
.subckt u_n_drawn d g s b
XM1 x1 g s b sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 ad=0.14 as=0.14 pd=1.28 ps=1.28
XM2 d g x1 b sky130_fd_pr__nfet_01v8 w=1 l=0.75 m=16 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_n_drawn in out VDD VSS
Xi in in VSS VSS u_n_drawn
Xo out in VSS VSS u_n_drawn
.ends
* p_w0p42_l0p15
.subckt u_p_w0p42_l0p15 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l0p15 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l0p15
Xo out in VDD VDD u_p_w0p42_l0p15
.ends
* p_w0p42_l0p5
.subckt u_p_w0p42_l0p5 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l0p5
Xo out in VDD VDD u_p_w0p42_l0p5
.ends
* p_w0p42_l1
.subckt u_p_w0p42_l1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l1 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l1
Xo out in VDD VDD u_p_w0p42_l1
.ends
* p_w0p42_l2
.subckt u_p_w0p42_l2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l2 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l2
Xo out in VDD VDD u_p_w0p42_l2
.ends
* p_w0p42_l4
.subckt u_p_w0p42_l4 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l4 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l4
Xo out in VDD VDD u_p_w0p42_l4
.ends
* p_w0p42_l8
.subckt u_p_w0p42_l8 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l8 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l8
Xo out in VDD VDD u_p_w0p42_l8
.ends
* p_w0p42_l15
.subckt u_p_w0p42_l15 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l15 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l15
Xo out in VDD VDD u_p_w0p42_l15
.ends
* p_w1_l0p15
.subckt u_p_w1_l0p15 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_p_w1_l0p15 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p15
Xo out in VDD VDD u_p_w1_l0p15
.ends
* p_w1_l0p5
.subckt u_p_w1_l0p5 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_p_w1_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p5
Xo out in VDD VDD u_p_w1_l0p5
.ends
* p_w1_l1
.subckt u_p_w1_l1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_p_w1_l1 in out VDD VSS
Xi in in VDD VDD u_p_w1_l1
Xo out in VDD VDD u_p_w1_l1
.ends
* p_w1_l2
.subckt u_p_w1_l2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_p_w1_l2 in out VDD VSS
Xi in in VDD VDD u_p_w1_l2
Xo out in VDD VDD u_p_w1_l2
.ends
* p_w1_l4
.subckt u_p_w1_l4 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=4 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_p_w1_l4 in out VDD VSS
Xi in in VDD VDD u_p_w1_l4
Xo out in VDD VDD u_p_w1_l4
.ends
* p_w1_l8
.subckt u_p_w1_l8 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=8 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_p_w1_l8 in out VDD VSS
Xi in in VDD VDD u_p_w1_l8
Xo out in VDD VDD u_p_w1_l8
.ends
* p_w1_l15
.subckt u_p_w1_l15 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=15 m=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends
.subckt m1_p_w1_l15 in out VDD VSS
Xi in in VDD VDD u_p_w1_l15
Xo out in VDD VDD u_p_w1_l15
.ends
* p_w4_l0p15
.subckt u_p_w4_l0p15 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_p_w4_l0p15 in out VDD VSS
Xi in in VDD VDD u_p_w4_l0p15
Xo out in VDD VDD u_p_w4_l0p15
.ends
* p_w4_l0p5
.subckt u_p_w4_l0p5 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_p_w4_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w4_l0p5
Xo out in VDD VDD u_p_w4_l0p5
.ends
* p_w4_l1
.subckt u_p_w4_l1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_p_w4_l1 in out VDD VSS
Xi in in VDD VDD u_p_w4_l1
Xo out in VDD VDD u_p_w4_l1
.ends
* p_w4_l2
.subckt u_p_w4_l2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_p_w4_l2 in out VDD VSS
Xi in in VDD VDD u_p_w4_l2
Xo out in VDD VDD u_p_w4_l2
.ends
* p_w4_l4
.subckt u_p_w4_l4 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_p_w4_l4 in out VDD VSS
Xi in in VDD VDD u_p_w4_l4
Xo out in VDD VDD u_p_w4_l4
.ends
* p_w4_l8
.subckt u_p_w4_l8 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=8 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_p_w4_l8 in out VDD VSS
Xi in in VDD VDD u_p_w4_l8
Xo out in VDD VDD u_p_w4_l8
.ends
* p_w4_l15
.subckt u_p_w4_l15 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=15 m=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends
.subckt m1_p_w4_l15 in out VDD VSS
Xi in in VDD VDD u_p_w4_l15
Xo out in VDD VDD u_p_w4_l15
.ends
* p_w0p42_l0p15_k2
.subckt u_p_w0p42_l0p15_k2 d g s b
XM1 x1 g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 d g x1 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l0p15_k2 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l0p15_k2
Xo out in VDD VDD u_p_w0p42_l0p15_k2
.ends
* p_w0p42_l0p15_k4
.subckt u_p_w0p42_l0p15_k4 d g s b
XM1 x1 g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 d g x3 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l0p15_k4 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l0p15_k4
Xo out in VDD VDD u_p_w0p42_l0p15_k4
.ends
* p_w0p42_l0p15_k8
.subckt u_p_w0p42_l0p15_k8 d g s b
XM1 x1 g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 x4 g x3 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM5 x5 g x4 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM6 x6 g x5 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM7 x7 g x6 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM8 d g x7 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l0p15_k8 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l0p15_k8
Xo out in VDD VDD u_p_w0p42_l0p15_k8
.ends
* p_w0p42_l0p15_k16
.subckt u_p_w0p42_l0p15_k16 d g s b
XM1 x1 g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 x4 g x3 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM5 x5 g x4 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM6 x6 g x5 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM7 x7 g x6 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM8 x8 g x7 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM9 x9 g x8 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM10 x10 g x9 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM11 x11 g x10 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM12 x12 g x11 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM13 x13 g x12 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM14 x14 g x13 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM15 x15 g x14 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM16 d g x15 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l0p15_k16 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l0p15_k16
Xo out in VDD VDD u_p_w0p42_l0p15_k16
.ends
* p_w0p42_l0p15_k32
.subckt u_p_w0p42_l0p15_k32 d g s b
XM1 x1 g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM2 x2 g x1 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM3 x3 g x2 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM4 x4 g x3 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM5 x5 g x4 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM6 x6 g x5 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM7 x7 g x6 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM8 x8 g x7 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM9 x9 g x8 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM10 x10 g x9 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM11 x11 g x10 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM12 x12 g x11 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM13 x13 g x12 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM14 x14 g x13 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM15 x15 g x14 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM16 x16 g x15 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM17 x17 g x16 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM18 x18 g x17 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM19 x19 g x18 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM20 x20 g x19 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM21 x21 g x20 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM22 x22 g x21 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM23 x23 g x22 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM24 x24 g x23 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM25 x25 g x24 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM26 x26 g x25 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM27 x27 g x26 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM28 x28 g x27 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM29 x29 g x28 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM30 x30 g x29 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM31 x31 g x30 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM32 d g x31 b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
.ends
.subckt m1_p_w0p42_l0p15_k32 in out VDD VSS
Xi in in VDD VDD u_p_w0p42_l0p15_k32
Xo out in VDD VDD u_p_w0p42_l0p15_k32
.ends
* p_drawn
.subckt u_p_drawn d g s b
XM1 x1 g s b sky130_fd_pr__pfet_01v8 w=6 l=3 m=4 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM2 d g x1 b sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=4 ad=0.84 as=0.84 pd=6.28 ps=6.28
.ends
.subckt m1_p_drawn in out VDD VSS
Xi in in VDD VDD u_p_drawn
Xo out in VDD VDD u_p_drawn
.ends
