* Stand-in unit mirrors with a first-order lag, for tests/test_benches.py only (test input, never
* signed off): the input is an ideal 0.6 V diode; its current charges 1 Meg || TAU/1Meg, and the
* output copies the node's voltage over 1 Meg. After a current step the output's error decays as
* exp(-t/TAU), so one mirror enters the +-1 % band at TAU ln(100) after the step. TAU_N and TAU_P
* (the NMOS and PMOS mirror's lag) are set by the test, so a step bench's driver and DUT can differ.
.subckt unit_nmirror in out VDD VSS
Vd in VSS 0.6
Bi VSS n1 I = i(Vd)
R1 n1 VSS 1Meg
C1 n1 VSS {TAU_N/1e6}
Bout out VSS I = v(n1) / 1e6
.ends unit_nmirror
.subckt unit_pmirror in out VDD VSS
Vd VDD in 0.6
Bi VSS n1 I = i(Vd)
R1 n1 VSS 1Meg
C1 n1 VSS {TAU_P/1e6}
Bout VDD out I = v(n1) / 1e6
.ends unit_pmirror
