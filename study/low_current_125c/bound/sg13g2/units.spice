* written by write_decks.py; edit that script, not this file
* n_w0p15_l0p13
.subckt u_n_w0p15_l0p13 d g s b
XM1 d g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p15_l0p13 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l0p13
Xo out in VSS VSS u_n_w0p15_l0p13
.ends
* n_w0p15_l0p5
.subckt u_n_w0p15_l0p5 d g s b
XM1 d g s b sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
.subckt m1_n_w0p15_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l0p5
Xo out in VSS VSS u_n_w0p15_l0p5
.ends
* n_w0p15_l1
.subckt u_n_w0p15_l1 d g s b
XM1 d g s b sg13_lv_nmos w=0.15u l=1u ng=1 m=1
.ends
.subckt m1_n_w0p15_l1 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l1
Xo out in VSS VSS u_n_w0p15_l1
.ends
* n_w0p15_l2
.subckt u_n_w0p15_l2 d g s b
XM1 d g s b sg13_lv_nmos w=0.15u l=2u ng=1 m=1
.ends
.subckt m1_n_w0p15_l2 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l2
Xo out in VSS VSS u_n_w0p15_l2
.ends
* n_w0p15_l5
.subckt u_n_w0p15_l5 d g s b
XM1 d g s b sg13_lv_nmos w=0.15u l=5u ng=1 m=1
.ends
.subckt m1_n_w0p15_l5 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l5
Xo out in VSS VSS u_n_w0p15_l5
.ends
* n_w0p15_l10
.subckt u_n_w0p15_l10 d g s b
XM1 d g s b sg13_lv_nmos w=0.15u l=10u ng=1 m=1
.ends
.subckt m1_n_w0p15_l10 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l10
Xo out in VSS VSS u_n_w0p15_l10
.ends
* n_w0p15_l20
.subckt u_n_w0p15_l20 d g s b
XM1 d g s b sg13_lv_nmos w=0.15u l=20u ng=1 m=1
.ends
.subckt m1_n_w0p15_l20 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l20
Xo out in VSS VSS u_n_w0p15_l20
.ends
* n_w0p3_l0p13
.subckt u_n_w0p3_l0p13 d g s b
XM1 d g s b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p3_l0p13 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l0p13
Xo out in VSS VSS u_n_w0p3_l0p13
.ends
* n_w0p3_l0p5
.subckt u_n_w0p3_l0p5 d g s b
XM1 d g s b sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
.ends
.subckt m1_n_w0p3_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l0p5
Xo out in VSS VSS u_n_w0p3_l0p5
.ends
* n_w0p3_l1
.subckt u_n_w0p3_l1 d g s b
XM1 d g s b sg13_lv_nmos w=0.3u l=1u ng=1 m=1
.ends
.subckt m1_n_w0p3_l1 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l1
Xo out in VSS VSS u_n_w0p3_l1
.ends
* n_w0p3_l2
.subckt u_n_w0p3_l2 d g s b
XM1 d g s b sg13_lv_nmos w=0.3u l=2u ng=1 m=1
.ends
.subckt m1_n_w0p3_l2 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l2
Xo out in VSS VSS u_n_w0p3_l2
.ends
* n_w0p3_l5
.subckt u_n_w0p3_l5 d g s b
XM1 d g s b sg13_lv_nmos w=0.3u l=5u ng=1 m=1
.ends
.subckt m1_n_w0p3_l5 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l5
Xo out in VSS VSS u_n_w0p3_l5
.ends
* n_w0p3_l10
.subckt u_n_w0p3_l10 d g s b
XM1 d g s b sg13_lv_nmos w=0.3u l=10u ng=1 m=1
.ends
.subckt m1_n_w0p3_l10 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l10
Xo out in VSS VSS u_n_w0p3_l10
.ends
* n_w0p3_l20
.subckt u_n_w0p3_l20 d g s b
XM1 d g s b sg13_lv_nmos w=0.3u l=20u ng=1 m=1
.ends
.subckt m1_n_w0p3_l20 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l20
Xo out in VSS VSS u_n_w0p3_l20
.ends
* n_w0p5_l0p13
.subckt u_n_w0p5_l0p13 d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p5_l0p13 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l0p13
Xo out in VSS VSS u_n_w0p5_l0p13
.ends
* n_w0p5_l0p5
.subckt u_n_w0p5_l0p5 d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
.subckt m1_n_w0p5_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l0p5
Xo out in VSS VSS u_n_w0p5_l0p5
.ends
* n_w0p5_l1
.subckt u_n_w0p5_l1 d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=1u ng=1 m=1
.ends
.subckt m1_n_w0p5_l1 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l1
Xo out in VSS VSS u_n_w0p5_l1
.ends
* n_w0p5_l2
.subckt u_n_w0p5_l2 d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=2u ng=1 m=1
.ends
.subckt m1_n_w0p5_l2 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l2
Xo out in VSS VSS u_n_w0p5_l2
.ends
* n_w0p5_l5
.subckt u_n_w0p5_l5 d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=5u ng=1 m=1
.ends
.subckt m1_n_w0p5_l5 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l5
Xo out in VSS VSS u_n_w0p5_l5
.ends
* n_w0p5_l10
.subckt u_n_w0p5_l10 d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=10u ng=1 m=1
.ends
.subckt m1_n_w0p5_l10 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l10
Xo out in VSS VSS u_n_w0p5_l10
.ends
* n_w0p5_l20
.subckt u_n_w0p5_l20 d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=20u ng=1 m=1
.ends
.subckt m1_n_w0p5_l20 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l20
Xo out in VSS VSS u_n_w0p5_l20
.ends
* n_w1_l0p13
.subckt u_n_w1_l0p13 d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w1_l0p13 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p13
Xo out in VSS VSS u_n_w1_l0p13
.ends
* n_w1_l0p5
.subckt u_n_w1_l0p5 d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
.subckt m1_n_w1_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p5
Xo out in VSS VSS u_n_w1_l0p5
.ends
* n_w1_l1
.subckt u_n_w1_l1 d g s b
XM1 d g s b sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt m1_n_w1_l1 in out VDD VSS
Xi in in VSS VSS u_n_w1_l1
Xo out in VSS VSS u_n_w1_l1
.ends
* n_w1_l2
.subckt u_n_w1_l2 d g s b
XM1 d g s b sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends
.subckt m1_n_w1_l2 in out VDD VSS
Xi in in VSS VSS u_n_w1_l2
Xo out in VSS VSS u_n_w1_l2
.ends
* n_w1_l5
.subckt u_n_w1_l5 d g s b
XM1 d g s b sg13_lv_nmos w=1u l=5u ng=1 m=1
.ends
.subckt m1_n_w1_l5 in out VDD VSS
Xi in in VSS VSS u_n_w1_l5
Xo out in VSS VSS u_n_w1_l5
.ends
* n_w1_l10
.subckt u_n_w1_l10 d g s b
XM1 d g s b sg13_lv_nmos w=1u l=10u ng=1 m=1
.ends
.subckt m1_n_w1_l10 in out VDD VSS
Xi in in VSS VSS u_n_w1_l10
Xo out in VSS VSS u_n_w1_l10
.ends
* n_w1_l20
.subckt u_n_w1_l20 d g s b
XM1 d g s b sg13_lv_nmos w=1u l=20u ng=1 m=1
.ends
.subckt m1_n_w1_l20 in out VDD VSS
Xi in in VSS VSS u_n_w1_l20
Xo out in VSS VSS u_n_w1_l20
.ends
* n_w2_l0p13
.subckt u_n_w2_l0p13 d g s b
XM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w2_l0p13 in out VDD VSS
Xi in in VSS VSS u_n_w2_l0p13
Xo out in VSS VSS u_n_w2_l0p13
.ends
* n_w2_l0p5
.subckt u_n_w2_l0p5 d g s b
XM1 d g s b sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends
.subckt m1_n_w2_l0p5 in out VDD VSS
Xi in in VSS VSS u_n_w2_l0p5
Xo out in VSS VSS u_n_w2_l0p5
.ends
* n_w2_l1
.subckt u_n_w2_l1 d g s b
XM1 d g s b sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
.subckt m1_n_w2_l1 in out VDD VSS
Xi in in VSS VSS u_n_w2_l1
Xo out in VSS VSS u_n_w2_l1
.ends
* n_w2_l2
.subckt u_n_w2_l2 d g s b
XM1 d g s b sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends
.subckt m1_n_w2_l2 in out VDD VSS
Xi in in VSS VSS u_n_w2_l2
Xo out in VSS VSS u_n_w2_l2
.ends
* n_w2_l5
.subckt u_n_w2_l5 d g s b
XM1 d g s b sg13_lv_nmos w=2u l=5u ng=1 m=1
.ends
.subckt m1_n_w2_l5 in out VDD VSS
Xi in in VSS VSS u_n_w2_l5
Xo out in VSS VSS u_n_w2_l5
.ends
* n_w2_l10
.subckt u_n_w2_l10 d g s b
XM1 d g s b sg13_lv_nmos w=2u l=10u ng=1 m=1
.ends
.subckt m1_n_w2_l10 in out VDD VSS
Xi in in VSS VSS u_n_w2_l10
Xo out in VSS VSS u_n_w2_l10
.ends
* n_w2_l20
.subckt u_n_w2_l20 d g s b
XM1 d g s b sg13_lv_nmos w=2u l=20u ng=1 m=1
.ends
.subckt m1_n_w2_l20 in out VDD VSS
Xi in in VSS VSS u_n_w2_l20
Xo out in VSS VSS u_n_w2_l20
.ends
* n_w0p15_l0p13_k2
.subckt u_n_w0p15_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p15_l0p13_k2 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l0p13_k2
Xo out in VSS VSS u_n_w0p15_l0p13_k2
.ends
* n_w0p15_l0p13_k4
.subckt u_n_w0p15_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p15_l0p13_k4 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l0p13_k4
Xo out in VSS VSS u_n_w0p15_l0p13_k4
.ends
* n_w0p15_l0p13_k8
.subckt u_n_w0p15_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p15_l0p13_k8 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l0p13_k8
Xo out in VSS VSS u_n_w0p15_l0p13_k8
.ends
* n_w0p15_l0p13_k16
.subckt u_n_w0p15_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p15_l0p13_k16 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l0p13_k16
Xo out in VSS VSS u_n_w0p15_l0p13_k16
.ends
* n_w0p15_l0p13_k32
.subckt u_n_w0p15_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p15_l0p13_k32 in out VDD VSS
Xi in in VSS VSS u_n_w0p15_l0p13_k32
Xo out in VSS VSS u_n_w0p15_l0p13_k32
.ends
* n_w0p3_l0p13_k2
.subckt u_n_w0p3_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p3_l0p13_k2 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l0p13_k2
Xo out in VSS VSS u_n_w0p3_l0p13_k2
.ends
* n_w0p3_l0p13_k4
.subckt u_n_w0p3_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p3_l0p13_k4 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l0p13_k4
Xo out in VSS VSS u_n_w0p3_l0p13_k4
.ends
* n_w0p3_l0p13_k8
.subckt u_n_w0p3_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p3_l0p13_k8 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l0p13_k8
Xo out in VSS VSS u_n_w0p3_l0p13_k8
.ends
* n_w0p3_l0p13_k16
.subckt u_n_w0p3_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p3_l0p13_k16 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l0p13_k16
Xo out in VSS VSS u_n_w0p3_l0p13_k16
.ends
* n_w0p3_l0p13_k32
.subckt u_n_w0p3_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p3_l0p13_k32 in out VDD VSS
Xi in in VSS VSS u_n_w0p3_l0p13_k32
Xo out in VSS VSS u_n_w0p3_l0p13_k32
.ends
* n_w0p5_l0p13_k2
.subckt u_n_w0p5_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p5_l0p13_k2 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l0p13_k2
Xo out in VSS VSS u_n_w0p5_l0p13_k2
.ends
* n_w0p5_l0p13_k4
.subckt u_n_w0p5_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p5_l0p13_k4 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l0p13_k4
Xo out in VSS VSS u_n_w0p5_l0p13_k4
.ends
* n_w0p5_l0p13_k8
.subckt u_n_w0p5_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p5_l0p13_k8 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l0p13_k8
Xo out in VSS VSS u_n_w0p5_l0p13_k8
.ends
* n_w0p5_l0p13_k16
.subckt u_n_w0p5_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p5_l0p13_k16 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l0p13_k16
Xo out in VSS VSS u_n_w0p5_l0p13_k16
.ends
* n_w0p5_l0p13_k32
.subckt u_n_w0p5_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w0p5_l0p13_k32 in out VDD VSS
Xi in in VSS VSS u_n_w0p5_l0p13_k32
Xo out in VSS VSS u_n_w0p5_l0p13_k32
.ends
* n_w1_l0p13_k2
.subckt u_n_w1_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w1_l0p13_k2 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p13_k2
Xo out in VSS VSS u_n_w1_l0p13_k2
.ends
* n_w1_l0p13_k4
.subckt u_n_w1_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w1_l0p13_k4 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p13_k4
Xo out in VSS VSS u_n_w1_l0p13_k4
.ends
* n_w1_l0p13_k8
.subckt u_n_w1_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w1_l0p13_k8 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p13_k8
Xo out in VSS VSS u_n_w1_l0p13_k8
.ends
* n_w1_l0p13_k16
.subckt u_n_w1_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w1_l0p13_k16 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p13_k16
Xo out in VSS VSS u_n_w1_l0p13_k16
.ends
* n_w1_l0p13_k32
.subckt u_n_w1_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w1_l0p13_k32 in out VDD VSS
Xi in in VSS VSS u_n_w1_l0p13_k32
Xo out in VSS VSS u_n_w1_l0p13_k32
.ends
* n_w2_l0p13_k2
.subckt u_n_w2_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w2_l0p13_k2 in out VDD VSS
Xi in in VSS VSS u_n_w2_l0p13_k2
Xo out in VSS VSS u_n_w2_l0p13_k2
.ends
* n_w2_l0p13_k4
.subckt u_n_w2_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w2_l0p13_k4 in out VDD VSS
Xi in in VSS VSS u_n_w2_l0p13_k4
Xo out in VSS VSS u_n_w2_l0p13_k4
.ends
* n_w2_l0p13_k8
.subckt u_n_w2_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w2_l0p13_k8 in out VDD VSS
Xi in in VSS VSS u_n_w2_l0p13_k8
Xo out in VSS VSS u_n_w2_l0p13_k8
.ends
* n_w2_l0p13_k16
.subckt u_n_w2_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w2_l0p13_k16 in out VDD VSS
Xi in in VSS VSS u_n_w2_l0p13_k16
Xo out in VSS VSS u_n_w2_l0p13_k16
.ends
* n_w2_l0p13_k32
.subckt u_n_w2_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt m1_n_w2_l0p13_k32 in out VDD VSS
Xi in in VSS VSS u_n_w2_l0p13_k32
Xo out in VSS VSS u_n_w2_l0p13_k32
.ends
* n_drawn
.subckt u_n_drawn d g s b
XM1 x1 g s b sg13_lv_nmos w=0.3u l=15u ng=1 m=4
XM2 d g x1 b sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
.ends
.subckt m1_n_drawn in out VDD VSS
Xi in in VSS VSS u_n_drawn
Xo out in VSS VSS u_n_drawn
.ends
* p_w0p15_l0p13
.subckt u_p_w0p15_l0p13 d g s b
XM1 d g s b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p15_l0p13 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l0p13
Xo out in VDD VDD u_p_w0p15_l0p13
.ends
* p_w0p15_l0p5
.subckt u_p_w0p15_l0p5 d g s b
XM1 d g s b sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
.ends
.subckt m1_p_w0p15_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l0p5
Xo out in VDD VDD u_p_w0p15_l0p5
.ends
* p_w0p15_l1
.subckt u_p_w0p15_l1 d g s b
XM1 d g s b sg13_lv_pmos w=0.15u l=1u ng=1 m=1
.ends
.subckt m1_p_w0p15_l1 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l1
Xo out in VDD VDD u_p_w0p15_l1
.ends
* p_w0p15_l2
.subckt u_p_w0p15_l2 d g s b
XM1 d g s b sg13_lv_pmos w=0.15u l=2u ng=1 m=1
.ends
.subckt m1_p_w0p15_l2 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l2
Xo out in VDD VDD u_p_w0p15_l2
.ends
* p_w0p15_l4
.subckt u_p_w0p15_l4 d g s b
XM1 d g s b sg13_lv_pmos w=0.15u l=4u ng=1 m=1
.ends
.subckt m1_p_w0p15_l4 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l4
Xo out in VDD VDD u_p_w0p15_l4
.ends
* p_w0p15_l8
.subckt u_p_w0p15_l8 d g s b
XM1 d g s b sg13_lv_pmos w=0.15u l=8u ng=1 m=1
.ends
.subckt m1_p_w0p15_l8 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l8
Xo out in VDD VDD u_p_w0p15_l8
.ends
* p_w0p15_l15
.subckt u_p_w0p15_l15 d g s b
XM1 d g s b sg13_lv_pmos w=0.15u l=15u ng=1 m=1
.ends
.subckt m1_p_w0p15_l15 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l15
Xo out in VDD VDD u_p_w0p15_l15
.ends
* p_w0p3_l0p13
.subckt u_p_w0p3_l0p13 d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p3_l0p13 in out VDD VSS
Xi in in VDD VDD u_p_w0p3_l0p13
Xo out in VDD VDD u_p_w0p3_l0p13
.ends
* p_w0p3_l0p5
.subckt u_p_w0p3_l0p5 d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
.ends
.subckt m1_p_w0p3_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w0p3_l0p5
Xo out in VDD VDD u_p_w0p3_l0p5
.ends
* p_w0p3_l1
.subckt u_p_w0p3_l1 d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=1u ng=1 m=1
.ends
.subckt m1_p_w0p3_l1 in out VDD VSS
Xi in in VDD VDD u_p_w0p3_l1
Xo out in VDD VDD u_p_w0p3_l1
.ends
* p_w0p3_l2
.subckt u_p_w0p3_l2 d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=2u ng=1 m=1
.ends
.subckt m1_p_w0p3_l2 in out VDD VSS
Xi in in VDD VDD u_p_w0p3_l2
Xo out in VDD VDD u_p_w0p3_l2
.ends
* p_w0p3_l4
.subckt u_p_w0p3_l4 d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=4u ng=1 m=1
.ends
.subckt m1_p_w0p3_l4 in out VDD VSS
Xi in in VDD VDD u_p_w0p3_l4
Xo out in VDD VDD u_p_w0p3_l4
.ends
* p_w0p3_l8
.subckt u_p_w0p3_l8 d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=8u ng=1 m=1
.ends
.subckt m1_p_w0p3_l8 in out VDD VSS
Xi in in VDD VDD u_p_w0p3_l8
Xo out in VDD VDD u_p_w0p3_l8
.ends
* p_w0p3_l15
.subckt u_p_w0p3_l15 d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=15u ng=1 m=1
.ends
.subckt m1_p_w0p3_l15 in out VDD VSS
Xi in in VDD VDD u_p_w0p3_l15
Xo out in VDD VDD u_p_w0p3_l15
.ends
* p_w0p5_l0p13
.subckt u_p_w0p5_l0p13 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p5_l0p13 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l0p13
Xo out in VDD VDD u_p_w0p5_l0p13
.ends
* p_w0p5_l0p5
.subckt u_p_w0p5_l0p5 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
.ends
.subckt m1_p_w0p5_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l0p5
Xo out in VDD VDD u_p_w0p5_l0p5
.ends
* p_w0p5_l1
.subckt u_p_w0p5_l1 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=1u ng=1 m=1
.ends
.subckt m1_p_w0p5_l1 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l1
Xo out in VDD VDD u_p_w0p5_l1
.ends
* p_w0p5_l2
.subckt u_p_w0p5_l2 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=2u ng=1 m=1
.ends
.subckt m1_p_w0p5_l2 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l2
Xo out in VDD VDD u_p_w0p5_l2
.ends
* p_w0p5_l4
.subckt u_p_w0p5_l4 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=4u ng=1 m=1
.ends
.subckt m1_p_w0p5_l4 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l4
Xo out in VDD VDD u_p_w0p5_l4
.ends
* p_w0p5_l8
.subckt u_p_w0p5_l8 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=8u ng=1 m=1
.ends
.subckt m1_p_w0p5_l8 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l8
Xo out in VDD VDD u_p_w0p5_l8
.ends
* p_w0p5_l15
.subckt u_p_w0p5_l15 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=15u ng=1 m=1
.ends
.subckt m1_p_w0p5_l15 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l15
Xo out in VDD VDD u_p_w0p5_l15
.ends
* p_w1_l0p13
.subckt u_p_w1_l0p13 d g s b
XM1 d g s b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w1_l0p13 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p13
Xo out in VDD VDD u_p_w1_l0p13
.ends
* p_w1_l0p5
.subckt u_p_w1_l0p5 d g s b
XM1 d g s b sg13_lv_pmos w=1u l=0.5u ng=1 m=1
.ends
.subckt m1_p_w1_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p5
Xo out in VDD VDD u_p_w1_l0p5
.ends
* p_w1_l1
.subckt u_p_w1_l1 d g s b
XM1 d g s b sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
.subckt m1_p_w1_l1 in out VDD VSS
Xi in in VDD VDD u_p_w1_l1
Xo out in VDD VDD u_p_w1_l1
.ends
* p_w1_l2
.subckt u_p_w1_l2 d g s b
XM1 d g s b sg13_lv_pmos w=1u l=2u ng=1 m=1
.ends
.subckt m1_p_w1_l2 in out VDD VSS
Xi in in VDD VDD u_p_w1_l2
Xo out in VDD VDD u_p_w1_l2
.ends
* p_w1_l4
.subckt u_p_w1_l4 d g s b
XM1 d g s b sg13_lv_pmos w=1u l=4u ng=1 m=1
.ends
.subckt m1_p_w1_l4 in out VDD VSS
Xi in in VDD VDD u_p_w1_l4
Xo out in VDD VDD u_p_w1_l4
.ends
* p_w1_l8
.subckt u_p_w1_l8 d g s b
XM1 d g s b sg13_lv_pmos w=1u l=8u ng=1 m=1
.ends
.subckt m1_p_w1_l8 in out VDD VSS
Xi in in VDD VDD u_p_w1_l8
Xo out in VDD VDD u_p_w1_l8
.ends
* p_w1_l15
.subckt u_p_w1_l15 d g s b
XM1 d g s b sg13_lv_pmos w=1u l=15u ng=1 m=1
.ends
.subckt m1_p_w1_l15 in out VDD VSS
Xi in in VDD VDD u_p_w1_l15
Xo out in VDD VDD u_p_w1_l15
.ends
* p_w2_l0p13
.subckt u_p_w2_l0p13 d g s b
XM1 d g s b sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w2_l0p13 in out VDD VSS
Xi in in VDD VDD u_p_w2_l0p13
Xo out in VDD VDD u_p_w2_l0p13
.ends
* p_w2_l0p5
.subckt u_p_w2_l0p5 d g s b
XM1 d g s b sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends
.subckt m1_p_w2_l0p5 in out VDD VSS
Xi in in VDD VDD u_p_w2_l0p5
Xo out in VDD VDD u_p_w2_l0p5
.ends
* p_w2_l1
.subckt u_p_w2_l1 d g s b
XM1 d g s b sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends
.subckt m1_p_w2_l1 in out VDD VSS
Xi in in VDD VDD u_p_w2_l1
Xo out in VDD VDD u_p_w2_l1
.ends
* p_w2_l2
.subckt u_p_w2_l2 d g s b
XM1 d g s b sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends
.subckt m1_p_w2_l2 in out VDD VSS
Xi in in VDD VDD u_p_w2_l2
Xo out in VDD VDD u_p_w2_l2
.ends
* p_w2_l4
.subckt u_p_w2_l4 d g s b
XM1 d g s b sg13_lv_pmos w=2u l=4u ng=1 m=1
.ends
.subckt m1_p_w2_l4 in out VDD VSS
Xi in in VDD VDD u_p_w2_l4
Xo out in VDD VDD u_p_w2_l4
.ends
* p_w2_l8
.subckt u_p_w2_l8 d g s b
XM1 d g s b sg13_lv_pmos w=2u l=8u ng=1 m=1
.ends
.subckt m1_p_w2_l8 in out VDD VSS
Xi in in VDD VDD u_p_w2_l8
Xo out in VDD VDD u_p_w2_l8
.ends
* p_w2_l15
.subckt u_p_w2_l15 d g s b
XM1 d g s b sg13_lv_pmos w=2u l=15u ng=1 m=1
.ends
.subckt m1_p_w2_l15 in out VDD VSS
Xi in in VDD VDD u_p_w2_l15
Xo out in VDD VDD u_p_w2_l15
.ends
* p_w0p15_l0p13_k2
.subckt u_p_w0p15_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p15_l0p13_k2 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l0p13_k2
Xo out in VDD VDD u_p_w0p15_l0p13_k2
.ends
* p_w0p15_l0p13_k4
.subckt u_p_w0p15_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p15_l0p13_k4 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l0p13_k4
Xo out in VDD VDD u_p_w0p15_l0p13_k4
.ends
* p_w0p15_l0p13_k8
.subckt u_p_w0p15_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p15_l0p13_k8 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l0p13_k8
Xo out in VDD VDD u_p_w0p15_l0p13_k8
.ends
* p_w0p15_l0p13_k16
.subckt u_p_w0p15_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p15_l0p13_k16 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l0p13_k16
Xo out in VDD VDD u_p_w0p15_l0p13_k16
.ends
* p_w0p15_l0p13_k32
.subckt u_p_w0p15_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p15_l0p13_k32 in out VDD VSS
Xi in in VDD VDD u_p_w0p15_l0p13_k32
Xo out in VDD VDD u_p_w0p15_l0p13_k32
.ends
* p_w0p5_l0p13_k2
.subckt u_p_w0p5_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p5_l0p13_k2 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l0p13_k2
Xo out in VDD VDD u_p_w0p5_l0p13_k2
.ends
* p_w0p5_l0p13_k4
.subckt u_p_w0p5_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p5_l0p13_k4 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l0p13_k4
Xo out in VDD VDD u_p_w0p5_l0p13_k4
.ends
* p_w0p5_l0p13_k8
.subckt u_p_w0p5_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p5_l0p13_k8 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l0p13_k8
Xo out in VDD VDD u_p_w0p5_l0p13_k8
.ends
* p_w0p5_l0p13_k16
.subckt u_p_w0p5_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p5_l0p13_k16 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l0p13_k16
Xo out in VDD VDD u_p_w0p5_l0p13_k16
.ends
* p_w0p5_l0p13_k32
.subckt u_p_w0p5_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w0p5_l0p13_k32 in out VDD VSS
Xi in in VDD VDD u_p_w0p5_l0p13_k32
Xo out in VDD VDD u_p_w0p5_l0p13_k32
.ends
* p_w1_l0p13_k2
.subckt u_p_w1_l0p13_k2 d g s b
XM1 x1 g s b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 d g x1 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w1_l0p13_k2 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p13_k2
Xo out in VDD VDD u_p_w1_l0p13_k2
.ends
* p_w1_l0p13_k4
.subckt u_p_w1_l0p13_k4 d g s b
XM1 x1 g s b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 d g x3 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w1_l0p13_k4 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p13_k4
Xo out in VDD VDD u_p_w1_l0p13_k4
.ends
* p_w1_l0p13_k8
.subckt u_p_w1_l0p13_k8 d g s b
XM1 x1 g s b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 d g x7 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w1_l0p13_k8 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p13_k8
Xo out in VDD VDD u_p_w1_l0p13_k8
.ends
* p_w1_l0p13_k16
.subckt u_p_w1_l0p13_k16 d g s b
XM1 x1 g s b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM16 d g x15 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w1_l0p13_k16 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p13_k16
Xo out in VDD VDD u_p_w1_l0p13_k16
.ends
* p_w1_l0p13_k32
.subckt u_p_w1_l0p13_k32 d g s b
XM1 x1 g s b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 x2 g x1 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 x3 g x2 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 x4 g x3 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM5 x5 g x4 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 x6 g x5 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM7 x7 g x6 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 x8 g x7 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 x9 g x8 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 x10 g x9 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM11 x11 g x10 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM12 x12 g x11 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM13 x13 g x12 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM14 x14 g x13 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM15 x15 g x14 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM16 x16 g x15 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM17 x17 g x16 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM18 x18 g x17 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM19 x19 g x18 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM20 x20 g x19 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM21 x21 g x20 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM22 x22 g x21 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM23 x23 g x22 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM24 x24 g x23 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 x25 g x24 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM26 x26 g x25 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM27 x27 g x26 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM28 x28 g x27 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM29 x29 g x28 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM30 x30 g x29 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM31 x31 g x30 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM32 d g x31 b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt m1_p_w1_l0p13_k32 in out VDD VSS
Xi in in VDD VDD u_p_w1_l0p13_k32
Xo out in VDD VDD u_p_w1_l0p13_k32
.ends
* p_drawn
.subckt u_p_drawn d g s b
XM1 x1 g s b sg13_lv_pmos w=0.8u l=2u ng=1 m=4
XM2 d g x1 b sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
.ends
.subckt m1_p_drawn in out VDD VSS
Xi in in VDD VDD u_p_drawn
Xo out in VDD VDD u_p_drawn
.ends
