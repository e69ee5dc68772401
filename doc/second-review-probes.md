# Second-review probes: twiddle headroom (case 1) and buffered-loop damping (case 3)

Both claims of the second review that we probed hold. With the plan's PMOS-follower twiddle, the input
node would have to sit at -0.99 to -1.31 V at ss, -40 C, 1.60 V, and a real NMOS stage pulling it passes
no current (case 1). The buffered NMOS loop with 0.5 pF on the input node is poorly damped at 1 uA, but
not unstable (case 3).

The two cases come from the second review of the plan (the architecture). Each was checked with the
shortest ngspice runs that settle it. The decks, the Makefile and the full output are in
`study/second_review/`. Running `make` there re-runs every deck and writes `results.txt`, and no waveform
file is kept. All figures below are copied from `results.txt` of the run of 2026-12-19 (system date), made
with ngspice-45 in batch mode on one thread.

| item | value |
|---|---|
| kit | SKY130, `.lib .../combined/sky130.lib.spice` tt / ss / ff, w and l in um (`scale=1.0u`) |
| devices | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 (subcircuits), schematic level |
| capacitor | 0.5 pF kit MIM, sky130_fd_pr__cap_mim_m3_1, w = l = 15.66 um, which gives 0.4999 pF in cap_check.sp. The model is a bare two-terminal C with no bottom-plate parasitic. |
| ideal elements | supplies, input and bias current sources, 0 V ammeters, the output voltage sources |
| decks | cap_check.sp, case1_headroom.sp, case3_tt_125.sp, case3_ff_125.sp, case3_ss_m40.sp (sharing case3_core.inc and case3_ctl.inc). settle.py reads the step waveforms. |

## Case 1: headroom of a buffered PMOS twiddle (ss, -40 C, 1.60 V)

The review claims that the input node of the plan's PMOS twiddle sits below what the NMOS stage that pulls
it can reach. In that twiddle the inputs are pulled out of PMOS devices, and a follower from the input node
drives the gate (the architecture, section 2.1).

### Circuit and equations (case1_headroom.sp)

The input has 17 pfet units of 2/8 um (drain = input node X, gate = G). One 12-unit output branch goes into
0.8 V through a 0 V ammeter, and 0.5 pF of MIM sits at X. The gate drivers all have 10 uA of bias unless
noted:

| name | gate driver | input node |
|---|---|---|
| A (the plan's) | PMOS source follower 2/1 um, gate X, source G, 10 uA from VDD into G, body at VDD | V(X) = VDD - VSG(mirror) - VSG(follower) |
| A2 | as A, follower body tied to its source | same, smaller VSG(follower) |
| B | NMOS source follower 2/1 um, drain VDD, gate X, source G, 10 uA from G to ground | V(X) = VDD - VSG(mirror) + VGS(follower) |
| B2, B3 | as B, follower 20/1 um, B3 with 2 uA of bias | same, smaller VGS(follower) |
| C | passive, X tied to G (plain diode) | V(X) = VDD - VSG(mirror) |

A PMOS follower can only put G above X, so the input node falls one VSG below the mirror's own diode
voltage. An NMOS follower puts G below X, so X rises. The input device then needs
VSD = VSG(mirror) - VGS(follower) of at least about 0.1 V to stay saturated.

Each driver is run twice, once pulled by an ideal current sink and once by a real sink. The real sink is an
nfet 2/8 um 1:1 simple mirror, fed at its own diode from an ideal source, with its output current read by
an ammeter.

### Figures (case1_headroom.sp, 2026-12-19)

The mirror's VSG is 0.948 V at 10 nA, 1.170 V at 1 uA and 1.223 V at 2.41 uA.

The real NMOS sink alone gives this output current over its own input, against drain voltage:

| Iin | VGS diode | 0.1 V | 0.2 V | 0.3 V | 0.4 V |
|---|---|---|---|---|---|
| 10 nA | 0.546 V | 0.937 | 0.959 | 0.972 | 0.984 |
| 1 uA | 0.764 V | 0.833 | 0.970 | 0.983 | 0.988 |
| 2.41 uA | 0.855 V | 0.682 | 0.942 | 0.981 | 0.989 |

The NMOS stage therefore needs about 0.3 V at its output. At 0.2 V it loses 3 to 6 %.

Input node V(X) with the ideal sink, and what the real sink does:

| driver | V(X) 10 nA | 1 uA | 2.41 uA | real sink: current |
|---|---|---|---|---|
| A (plan) | -0.99 V | -1.25 V | -1.31 V | collapses, X at 0 V, sink current -100 % at all three |
| A2 | -0.80 V | -1.02 V | -1.08 V | collapses (-100 %) |
| B | 1.58 V | 1.34 V | 1.27 V | flows, but at 10 nA the input device is at VSD = 23 mV (triode), weight error +46 % (ideal sink) |
| B2 | 1.45 V | 1.19 V | 1.13 V | flows, VSD 0.15 / 0.41 / 0.47 V, weight error +1.6 / +0.3 / +0.2 % (ideal sink) |
| B3 | 1.39 V | 1.13 V | 1.06 V | flows, VSD 0.21 / 0.47 / 0.54 V, weight error +1.2 / +0.3 / +0.2 % (ideal sink) |
| C (passive) | 0.65 V | 0.43 V | 0.38 V | flows, sink error +1.2 / -1.1 / -1.3 % |

The PMOS follower's VSG at 10 uA is 1.64 to 1.69 V, or 1.45 V with the body tied to the source. With the
real sink and drivers B2 and B3, the sink's own error is +9 to +10 % at 10 nA. Its drain sits at 1.4 V
against its diode at 0.55 V, and this simple 2/8 um nfet mirror moves about 11 %/V at 10 nA. That is the
open unit-mirror topology question of the architecture, section 2.2, not a headroom problem.

### Verdict, case 1: holds

With the plan's PMOS source follower, the input node would have to sit at -0.99 V (10 nA) to -1.31 V
(2.41 uA) at ss, -40 C, 1.60 V, because VSG(mirror) + VSG(follower) is 2.6 to 2.9 V against a 1.60 V
supply. Driven by a real NMOS mirror, the node falls to 0 V and no current flows. Tying the follower's body
to its source does not change that (-0.80 to -1.08 V).

The input node stays above the NMOS stage's lowest output voltage (about 0.3 V) with these drivers:

- an NMOS source follower from the input node (X at 1.06 to 1.58 V),
- the passive diode (X at 0.38 to 0.65 V).

The NMOS follower's VGS must be at least 0.1 V below the mirror's smallest VSG. At 2/1 um and 10 uA it is
not, and the input device is in triode at 10 nA (+46 %). At 20/1 um it is at this corner (VSD 0.15 V at
10 nA with 10 uA, 0.21 V with 2 uA).

Only ss, -40 C was run for case 1. The NMOS-follower margin at the other corners and the stability of that
loop were not run.

## Case 3: damping of the buffered NMOS loop at 1 uA

The review claims that the buffered probe of the architecture, section 2.1 (0.5 pF at the input
node), is poorly damped or unstable at 1 uA.

### Circuit and equations (case3_core.inc)

This is the plan's probe as the architecture describes it. The nfet units are 2/7.5 um, with 17 at the input
(drain X, gate G) and four 12-unit output branches, each into 0.9 V through its own ammeter. An NMOS source
follower (drain VDD, gate X, source G) has 10 uA of ideal bias from G to ground. 0.5 pF of MIM sits at X,
and the input comes from an ideal current source. The plan does not give the follower's size, so these runs
use an nfet of 2/1 um.

    C_X dV(X)/dt = Iin - I_M1(V(G))                   integrator, unity at f_u ~ gm1 / (2 pi C_X)
    V(G) = V(X) - VGS_f, with a pole at gm_f / C_G     C_G: the 65 unit gates; gm_f set by 10 uA
    T(s) ~ gm1 / (s C_X) x 1 / (1 + s C_G / gm_f)

In weak inversion gm1 = Iin/(n U_T), so f_u grows with the signal current while the follower bias fixes the
gate pole. The phase margin therefore falls as the current rises.

We measure the loop gain T by breaking the loop at the follower's gate (1 TH to X at DC, AC injected
through 1 F), with T = -v(X)/v(gate). The closed-loop response is the AC output-branch current per input
current.

The steps come at 1 us with 10 ns edges in a 30 us window, and the output is one branch (va1). Settling is
measured as in the architecture, section 1.1. The damping ratio of a small-signal step is
zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2), which assumes a pure second-order response.

### Figures (case3_tt_125.sp, case3_ff_125.sp, case3_ss_m40.sp, 2026-12-19)

Loop gain and closed-loop peaking:

| corner | Iin | f_u (T = 1) | phase margin | closed-loop peak |
|---|---|---|---|---|
| tt, 125 C, 1.80 V | 10 nA / 100 nA / 1 uA | 52 kHz / 0.52 MHz / 3.41 MHz | 72 / 56 / 20 deg | 0 / 0.9 / 10.1 dB (at 3.76 MHz) |
| ff, 125 C, 1.95 V | 10 nA / 100 nA / 1 uA | 52 kHz / 0.52 MHz / 3.45 MHz | 72 / 56 / 20 deg | 0 / 0.8 / 10.0 dB (at 3.76 MHz) |
| ss, -40 C, 1.60 V | 10 nA / 100 nA / 1 uA | 92 kHz / 0.91 MHz / 4.98 MHz | 67 / 49 / 15 deg | 0 / 3.5 / 12.6 dB (at 5.31 MHz) |

Steps of one output branch. Overshoot is in % of the step. Crossings count the crossings of the final value
outside +-0.1 % of the step. The 1 % settling time runs from the step's midpoint.

| corner | step | overshoot | crossings | 1 % settling | zeta from overshoot |
|---|---|---|---|---|---|
| tt, 125 C | 10 -> 100 nA | 0.6 % | 1 | 1.11 us | 0.86 |
| tt, 125 C | 100 nA -> 1 uA | 101 % | 12 | 1.15 us | (large signal) |
| tt, 125 C | 1 uA -> 100 nA | 7.6 % | 1 | 0.81 us | |
| tt, 125 C | 900 nA -> 1 uA | 65 % | 12 | 1.11 us | 0.14 |
| ff, 125 C | 10 -> 100 nA | 0.5 % | 1 | 1.12 us | 0.86 |
| ff, 125 C | 100 nA -> 1 uA | 100 % | 12 | 1.14 us | (large signal) |
| ff, 125 C | 1 uA -> 100 nA | 7.5 % | 1 | 0.80 us | |
| ff, 125 C | 900 nA -> 1 uA | 65 % | 12 | 1.09 us | 0.14 |
| ss, -40 C | 10 -> 100 nA | 8.0 % | 2 | 0.80 us | 0.63 |
| ss, -40 C | 100 nA -> 1 uA | 127 % | 17 | 1.09 us | (large signal) |
| ss, -40 C | 1 uA -> 100 nA | 12 % | 2 | 0.57 us | |
| ss, -40 C | 900 nA -> 1 uA | 77 % | 16 | 1.05 us | 0.08 |

At tt, 125 C the 10 -> 100 nA step settles in 1.11 us, close to the plan's 1.3 us. The plan does not give
the probe's follower size, so the two need not match. At ss, -40 C and 1 uA the input node sits at 1.55 V
against a 1.60 V supply (operating point in case3_ss_m40). Here the node is fed by an ideal source.

### Verdict, case 3: holds (poorly damped, not unstable)

At 1 uA with 0.5 pF, the loop has a phase margin of 20 deg (tt and ff, 125 C) and 15 deg (ss, -40 C), and a
closed-loop peak of 10 to 12.6 dB. A 900 nA -> 1 uA step overshoots by 65 to 77 % and crosses its final
value 12 to 16 times, which gives a damping ratio of 0.14 (tt, ff) and 0.08 (ss, -40 C).

The loop is not unstable. The ringing decays, and every step settles to 1 % within 1.15 us, inside the
5 us row. It does break the plan's own condition (the architecture, section 2.1) that the loop settle
without ringing out of the 1 % band at 1 uA. At 10 nA the loop is well damped, with 72 deg (67 deg at
ss, -40 C).

We did not run other capacitor values, other follower sizes or biases, extracted netlists, or the PMOS
twiddle's own loop (the plan's polarity, driven as in case 1).
