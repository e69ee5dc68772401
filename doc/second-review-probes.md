# Second-review probes: twiddle headroom (case 1) and buffered-loop damping (case 3)

Two cases from the second review of the plan (the architecture), checked with the shortest ngspice
runs that settle them. Decks, Makefile and the full output are in `study/second_review/`; `make`
there re-runs every deck and writes `results.txt` (no waveform file is kept). All figures below
are copied from `results.txt` of the run of 2026-12-19 (system date), ngspice-45, batch, one thread.

| item | value |
|---|---|
| kit | SKY130, `.lib .../combined/sky130.lib.spice` tt / ss / ff; w, l in um (`scale=1.0u`) |
| devices | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 (subcircuits), schematic level |
| capacitor | 0.5 pF kit MIM, sky130_fd_pr__cap_mim_m3_1, w = l = 15.66 um: 0.4999 pF (cap_check.sp). The model is a bare two-terminal C: no bottom-plate parasitic |
| ideal elements | supplies, input/bias current sources, 0 V ammeters, the output voltage sources |
| decks | cap_check.sp, case1_headroom.sp, case3_tt_125.sp, case3_ff_125.sp, case3_ss_m40.sp (case3_core.inc, case3_ctl.inc shared); settle.py reads the step waveforms |

## Case 1: headroom of a buffered PMOS twiddle (ss, -40 C, 1.60 V)

Claim of the review: with the plan's PMOS twiddle (inputs pulled out of PMOS devices, gate driven by
a follower from the input node, architecture section 2.1), the input node sits below what the NMOS
stage that pulls it can reach.

### Circuit and equations (case1_headroom.sp)

17 pfet units of 2/8 um at the input (drain = input node X, gate = G), one 12-unit output branch
into 0.8 V through a 0 V ammeter, 0.5 pF MIM at X. Gate drivers, all with 10 uA of bias unless said:

| name | gate driver | input node |
|---|---|---|
| A (the plan's) | PMOS source follower 2/1 um, gate X, source G, 10 uA from VDD into G, body at VDD | V(X) = VDD - VSG(mirror) - VSG(follower) |
| A2 | as A, follower body tied to its source | same, smaller VSG(follower) |
| B | NMOS source follower 2/1 um, drain VDD, gate X, source G, 10 uA from G to ground | V(X) = VDD - VSG(mirror) + VGS(follower) |
| B2, B3 | as B, follower 20/1 um; B3 with 2 uA of bias | same, smaller VGS(follower) |
| C | passive: X tied to G (plain diode) | V(X) = VDD - VSG(mirror) |

A PMOS follower can only put G above X, so the input node falls one VSG below the mirror's own
diode voltage. An NMOS follower puts G below X, so X rises; the input device then needs
VSD = VSG(mirror) - VGS(follower) of at least about 0.1 V to stay saturated.

Each driver is run twice: pulled by an ideal current sink, and pulled by a real sink (nfet 2/8 um,
1:1 simple mirror, fed at its own diode from an ideal source; its output current read by an ammeter).

### Figures (case1_headroom.sp, 2026-12-19)

Mirror: VSG(mirror) = 0.948 V at 10 nA, 1.170 V at 1 uA, 1.223 V at 2.41 uA.

Real NMOS sink alone, output current / its own input against drain voltage:

| Iin | VGS diode | 0.1 V | 0.2 V | 0.3 V | 0.4 V |
|---|---|---|---|---|---|
| 10 nA | 0.546 V | 0.937 | 0.959 | 0.972 | 0.984 |
| 1 uA | 0.764 V | 0.833 | 0.970 | 0.983 | 0.988 |
| 2.41 uA | 0.855 V | 0.682 | 0.942 | 0.981 | 0.989 |

So the NMOS stage needs about 0.3 V at its output (0.2 V costs 3 to 6 %).

Input node V(X) with the ideal sink, and what the real sink does:

| driver | V(X) 10 nA | 1 uA | 2.41 uA | real sink: current |
|---|---|---|---|---|
| A (plan) | -0.99 V | -1.25 V | -1.31 V | collapses: X at 0 V, sink current -100 % at all three |
| A2 | -0.80 V | -1.02 V | -1.08 V | collapses: -100 % |
| B | 1.58 V | 1.34 V | 1.27 V | flows; but at 10 nA the input device is at VSD = 23 mV (triode): weight error +46 % (ideal sink) |
| B2 | 1.45 V | 1.19 V | 1.13 V | flows; VSD 0.15 / 0.41 / 0.47 V; weight error +1.6 / +0.3 / +0.2 % (ideal sink) |
| B3 | 1.39 V | 1.13 V | 1.06 V | flows; VSD 0.21 / 0.47 / 0.54 V; weight error +1.2 / +0.3 / +0.2 % (ideal sink) |
| C (passive) | 0.65 V | 0.43 V | 0.38 V | flows; sink error +1.2 / -1.1 / -1.3 % |

VSG of the PMOS follower at 10 uA is 1.64 to 1.69 V (1.45 V with body tied to source). With the
real sink and drivers B2, B3 the sink's own error is +9 to +10 % at 10 nA: its drain sits at 1.4 V
against its diode at 0.55 V, and this simple 2/8 um nfet mirror moves about 11 %/V at 10 nA. That is
the open unit-mirror topology question of section 2.2, not headroom.

### Verdict, case 1: holds

With the plan's PMOS source follower the input node would have to sit at -0.99 V (10 nA) to -1.31 V
(2.41 uA) at ss, -40 C, 1.60 V: VSG(mirror) + VSG(follower) = 2.6 to 2.9 V against a 1.60 V supply.
Driven by a real NMOS mirror, the node falls to 0 V and no current flows. Tying the follower's body
to its source does not change that (-0.80 to -1.08 V).

The input node stays above the NMOS stage's lowest output voltage (about 0.3 V) with an NMOS source
follower from the input node (X at 1.06 to 1.58 V) and with the passive diode (0.38 to 0.65 V). The
NMOS follower must have a VGS at least 0.1 V below the mirror's smallest VSG: at 2/1 um and 10 uA it
does not (input device in triode at 10 nA, +46 %); at 20/1 um it does at this corner (VSD 0.15 V at
10 nA with 10 uA, 0.21 V with 2 uA). Only ss, -40 C was run for case 1; the NMOS-follower margin at
the other corners, and the stability of that loop, were not run.

## Case 3: damping of the buffered NMOS loop at 1 uA

Claim of the review: the lead's buffered probe of section 2.1 (0.5 pF at the input node) is poorly
damped or unstable at 1 uA.

### Circuit and equations (case3_core.inc)

The lead's probe as the plan describes it: nfet units 2/7.5 um, 17 at the input (drain X, gate G),
four 12-unit output branches each into 0.9 V through its own ammeter; NMOS source follower (drain
VDD, gate X, source G) with 10 uA ideal bias from G to ground; 0.5 pF MIM at X; input from an ideal
current source. The plan does not give the follower's size; these runs use nfet 2/1 um.

    C_X dV(X)/dt = Iin - I_M1(V(G))                   integrator, unity at f_u ~ gm1 / (2 pi C_X)
    V(G) = V(X) - VGS_f, with a pole at gm_f / C_G     C_G: the 65 unit gates; gm_f set by 10 uA
    T(s) ~ gm1 / (s C_X) x 1 / (1 + s C_G / gm_f)

In weak inversion gm1 = Iin/(n U_T), so f_u grows with the signal current while the gate pole is
fixed by the follower bias: the phase margin falls as the current rises. The loop gain T is
measured by breaking the loop at the follower's gate (1 TH to X at DC, AC injected through 1 F):
T = -v(X)/v(gate). The closed-loop response is the AC output-branch current per input current.
Steps: at 1 us, 10 ns edges, 30 us window; output: one branch (va1). Settling as in section 1.1.
Damping from a small-signal step: zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2) (pure second order).

### Figures (case3_tt_125.sp, case3_ff_125.sp, case3_ss_m40.sp, 2026-12-19)

Loop gain and closed-loop peaking:

| corner | Iin | f_u (T = 1) | phase margin | closed-loop peak |
|---|---|---|---|---|
| tt, 125 C, 1.80 V | 10 nA / 100 nA / 1 uA | 52 kHz / 0.52 MHz / 3.41 MHz | 72 / 56 / 20 deg | 0 / 0.9 / 10.1 dB (at 3.76 MHz) |
| ff, 125 C, 1.95 V | 10 nA / 100 nA / 1 uA | 52 kHz / 0.52 MHz / 3.45 MHz | 72 / 56 / 20 deg | 0 / 0.8 / 10.0 dB (at 3.76 MHz) |
| ss, -40 C, 1.60 V | 10 nA / 100 nA / 1 uA | 92 kHz / 0.91 MHz / 4.98 MHz | 67 / 49 / 15 deg | 0 / 3.5 / 12.6 dB (at 5.31 MHz) |

Steps of one output branch (overshoot as % of the step; crossings of the final value outside
+-0.1 % of the step; 1 % settling from the step's midpoint):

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

The 10 -> 100 nA settling at tt, 125 C, 1.11 us, is close to the plan's 1.3 us; the plan does not give the
lead's follower size, so the two need not match. At ss, -40 C the input node sits at 1.55 V at 1 uA against a 1.60 V supply
(op point in case3_ss_m40): here it is fed by an ideal source.

### Verdict, case 3: holds (poorly damped, not unstable)

At 1 uA with 0.5 pF the loop has a phase margin of 20 deg (tt and ff, 125 C) and 15 deg (ss, -40 C),
a closed-loop peak of 10 to 12.6 dB, and a 900 nA -> 1 uA step overshoots by 65 to 77 % and crosses
its final value 12 to 16 times: damping ratio 0.14 (tt, ff) and 0.08 (ss, -40 C). It is not
unstable: the ringing decays and every step settles to 1 % within 1.15 us, inside the 5 us row. It
does break the plan's own condition (section 2.1) that the loop settle without ringing out of the
1 % band at 1 uA. At 10 nA the loop is well damped (72 deg; 67 deg at ss, -40 C).
Not run: other capacitor values, other follower sizes or biases, extracted netlists, and the PMOS
twiddle's own loop (the plan's polarity, driven as in case 1).
