* SG13G2 mirror pairs of one narrow finger each, tt with the kit's mismatch models, 1.2 V
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
* The kit draws its agauss values while the deck is parsed, so the seed must be set here.
.option seed=1
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-9

* BIAS
* vctl sets the input current of every pair in amperes. The outputs sit 1.0 V from their own rail,
* which keeps them saturated at 1 uA.
Vdd vdd 0 1.2
Vctl ctl 0 1e-8
Vdn dn 0 1.0
Vdp dp 0 0.2

* PAIRS
* Each pair is a diode and one output of one finger each (m=1, because the kit draws w and l once
* per instance whatever its m). The diodes with mm_ok=0 take no draw: they give gm/I and the
* sensitivity to w and l of the narrow finger. The test writes these lines.
{PAIRS}

.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=12
foreach i {CURRENTS}
  alter vctl dc=$i
  op
  wrdata mc_op.txt v(ctl) {SAVES}
end
.endc
.end
