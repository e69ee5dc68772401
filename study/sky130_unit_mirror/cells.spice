* Every device in (a) and (b) is split into two instances (nf=1 each). Keep the device lines in
* the form XM<digit>, four nodes, w, l, m, because run_study.py parses them for gate area and mismatch.

* CANDIDATE (a), SIMPLE MIRROR, LONG L
* NMOS, 2 x (4/16)
.subckt unit_nmirror_a in out VDD VSS
XM1a in  in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 m=1
XM1b in  in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 m=1
XM2a out in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 m=1
XM2b out in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 m=1
.ends unit_nmirror_a

* PMOS, 2 x (8/8)
.subckt unit_pmirror_a in out VDD VSS
XM1a in  in VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 m=1
XM1b in  in VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 m=1
XM2a out in VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 m=1
XM2b out in VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 m=1
.ends unit_pmirror_a

* CANDIDATE (b), SELF-CASCODE
* M1 and M2 are the bottom devices (source on the rail), M3 and M4 the top devices (source on
* x1, x2). Top W/L is m times bottom W/L, which puts the mid node near UT ln(1+m) in weak inversion.
* NMOS, bottom 2 x (2/8), top 2 x (20/2), m = 40
.subckt unit_nmirror_b in out VDD VSS
XM1a x1  in VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=8 nf=1 m=1
XM1b x1  in VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=8 nf=1 m=1
XM3a in  in x1  VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=1
XM3b in  in x1  VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=1
XM2a x2  in VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=8 nf=1 m=1
XM2b x2  in VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=8 nf=1 m=1
XM4a out in x2  VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=1
XM4b out in x2  VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=1
.ends unit_nmirror_b

* PMOS, bottom 2 x (8/4), top 2 x (40/1), m = 20
.subckt unit_pmirror_b in out VDD VSS
XM1a x1  in VDD VDD sky130_fd_pr__pfet_01v8 w=8  l=4 nf=1 m=1
XM1b x1  in VDD VDD sky130_fd_pr__pfet_01v8 w=8  l=4 nf=1 m=1
XM3a in  in x1  VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 m=1
XM3b in  in x1  VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 m=1
XM2a x2  in VDD VDD sky130_fd_pr__pfet_01v8 w=8  l=4 nf=1 m=1
XM2b x2  in VDD VDD sky130_fd_pr__pfet_01v8 w=8  l=4 nf=1 m=1
XM4a out in x2  VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 m=1
XM4b out in x2  VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 m=1
.ends unit_pmirror_b

* CANDIDATE (c), SELF-CASCODE RESIZED
* Topology and ratio m of (b), resized for the drawn cells (one finger width per row, less gate area
* on the input node). Sizes and instance form follow the library's netlist (sutmirrorlib build --kit
* sky130), with M1 = XMIB, M3 = XMIT, M2 = XMOB, M4 = XMOT, x1 = xi and x2 = xo.
* NMOS, bottom w=2 l=8 m=4 (W/L 1.0), top w=2 l=1 m=20 (W/L 40), m = 40
.subckt unit_nmirror_c in out VDD VSS
XM1 x1  in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 m=4
XM3 in  in x1  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20
XM2 x2  in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 m=4
XM4 out in x2  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20
.ends unit_nmirror_c

* PMOS, bottom w=6 l=3 m=4 (W/L 8), top w=6 l=0.75 m=20 (W/L 160), m = 20
.subckt unit_pmirror_c in out VDD VSS
XM1 x1  in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3    nf=1 m=4
XM3 in  in x1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 nf=1 m=20
XM2 x2  in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3    nf=1 m=4
XM4 out in x2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 nf=1 m=20
.ends unit_pmirror_c
