* Stand-in unit mirrors with a known gain error, for tests/test_benches.py only (test input,
* never signed off): the input is an ideal 0.6 V diode, the output a B source copying the input
* current times (1 + e(I)/100), e(I) in % moving linearly in log10(I) from E_LO at 10 nA to E_HI
* at 1 uA. Parameters E_LO and E_HI are set by the test.
.subckt unit_nmirror in out VDD VSS
Vd in VSS 0.6
Bout out VSS I = i(Vd) * (1 + ({E_LO} + ({E_HI} - {E_LO}) * (log10(max(i(Vd), 1e-12)) + 8) / 2) / 100)
.ends unit_nmirror
.subckt unit_pmirror in out VDD VSS
Vd VDD in 0.6
Bout VDD out I = i(Vd) * (1 + ({E_LO} + ({E_HI} - {E_LO}) * (log10(max(i(Vd), 1e-12)) + 8) / 2) / 100)
.ends unit_pmirror
