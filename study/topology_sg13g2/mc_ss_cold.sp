* SG13G2 topology study, Monte Carlo at 100 nA, corner ss_cold, 1.08 V, -40 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1
.include mc.spice
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=-40
alter vdd dc=1.08
alter vterm dc=0.54
op
wrdata work/mc_ss_cold.txt i(Vmi0_a) i(Vmo0_a) i(Vmi1_a) i(Vmo1_a) i(Vmi2_a) i(Vmo2_a) i(Vmi3_a) i(Vmo3_a) i(Vmi4_a) i(Vmo4_a) i(Vmi5_a) i(Vmo5_a) i(Vmi6_a) i(Vmo6_a) i(Vmi7_a) i(Vmo7_a) i(Vmi8_a) i(Vmo8_a) i(Vmi9_a) i(Vmo9_a) i(Vmi10_a) i(Vmo10_a) i(Vmi11_a) i(Vmo11_a) i(Vmi12_a) i(Vmo12_a) i(Vmi13_a) i(Vmo13_a) i(Vmi14_a) i(Vmo14_a) i(Vmi15_a) i(Vmo15_a) i(Vmi16_a) i(Vmo16_a) i(Vmi17_a) i(Vmo17_a) i(Vmi18_a) i(Vmo18_a) i(Vmi19_a) i(Vmo19_a) i(Vmi20_a) i(Vmo20_a) i(Vmi21_a) i(Vmo21_a) i(Vmi22_a) i(Vmo22_a) i(Vmi23_a) i(Vmo23_a) i(Vmi24_a) i(Vmo24_a) i(Vmi25_a) i(Vmo25_a) i(Vmi26_a) i(Vmo26_a) i(Vmi27_a) i(Vmo27_a) i(Vmi28_a) i(Vmo28_a) i(Vmi29_a) i(Vmo29_a) i(Vmi30_a) i(Vmo30_a) i(Vmi31_a) i(Vmo31_a) i(Vmi32_a) i(Vmo32_a) i(Vmi33_a) i(Vmo33_a) i(Vmi34_a) i(Vmo34_a) i(Vmi35_a) i(Vmo35_a) i(Vmi36_a) i(Vmo36_a) i(Vmi37_a) i(Vmo37_a) i(Vmi38_a) i(Vmo38_a) i(Vmi39_a) i(Vmo39_a) i(Vmi0_a2) i(Vmo0_a2) i(Vmi1_a2) i(Vmo1_a2) i(Vmi2_a2) i(Vmo2_a2) i(Vmi3_a2) i(Vmo3_a2) i(Vmi4_a2) i(Vmo4_a2) i(Vmi5_a2) i(Vmo5_a2) i(Vmi6_a2) i(Vmo6_a2) i(Vmi7_a2) i(Vmo7_a2) i(Vmi8_a2) i(Vmo8_a2) i(Vmi9_a2) i(Vmo9_a2) i(Vmi10_a2) i(Vmo10_a2) i(Vmi11_a2) i(Vmo11_a2) i(Vmi12_a2) i(Vmo12_a2) i(Vmi13_a2) i(Vmo13_a2) i(Vmi14_a2) i(Vmo14_a2) i(Vmi15_a2) i(Vmo15_a2) i(Vmi16_a2) i(Vmo16_a2) i(Vmi17_a2) i(Vmo17_a2) i(Vmi18_a2) i(Vmo18_a2) i(Vmi19_a2) i(Vmo19_a2) i(Vmi20_a2) i(Vmo20_a2) i(Vmi21_a2) i(Vmo21_a2) i(Vmi22_a2) i(Vmo22_a2) i(Vmi23_a2) i(Vmo23_a2) i(Vmi24_a2) i(Vmo24_a2) i(Vmi25_a2) i(Vmo25_a2) i(Vmi26_a2) i(Vmo26_a2) i(Vmi27_a2) i(Vmo27_a2) i(Vmi28_a2) i(Vmo28_a2) i(Vmi29_a2) i(Vmo29_a2) i(Vmi30_a2) i(Vmo30_a2) i(Vmi31_a2) i(Vmo31_a2) i(Vmi32_a2) i(Vmo32_a2) i(Vmi33_a2) i(Vmo33_a2) i(Vmi34_a2) i(Vmo34_a2) i(Vmi35_a2) i(Vmo35_a2) i(Vmi36_a2) i(Vmo36_a2) i(Vmi37_a2) i(Vmo37_a2) i(Vmi38_a2) i(Vmo38_a2) i(Vmi39_a2) i(Vmo39_a2) i(Vmi0_a3) i(Vmo0_a3) i(Vmi1_a3) i(Vmo1_a3) i(Vmi2_a3) i(Vmo2_a3) i(Vmi3_a3) i(Vmo3_a3) i(Vmi4_a3) i(Vmo4_a3) i(Vmi5_a3) i(Vmo5_a3) i(Vmi6_a3) i(Vmo6_a3) i(Vmi7_a3) i(Vmo7_a3) i(Vmi8_a3) i(Vmo8_a3) i(Vmi9_a3) i(Vmo9_a3) i(Vmi10_a3) i(Vmo10_a3) i(Vmi11_a3) i(Vmo11_a3) i(Vmi12_a3) i(Vmo12_a3) i(Vmi13_a3) i(Vmo13_a3) i(Vmi14_a3) i(Vmo14_a3) i(Vmi15_a3) i(Vmo15_a3) i(Vmi16_a3) i(Vmo16_a3) i(Vmi17_a3) i(Vmo17_a3) i(Vmi18_a3) i(Vmo18_a3) i(Vmi19_a3) i(Vmo19_a3) i(Vmi20_a3) i(Vmo20_a3) i(Vmi21_a3) i(Vmo21_a3) i(Vmi22_a3) i(Vmo22_a3) i(Vmi23_a3) i(Vmo23_a3) i(Vmi24_a3) i(Vmo24_a3) i(Vmi25_a3) i(Vmo25_a3) i(Vmi26_a3) i(Vmo26_a3) i(Vmi27_a3) i(Vmo27_a3) i(Vmi28_a3) i(Vmo28_a3) i(Vmi29_a3) i(Vmo29_a3) i(Vmi30_a3) i(Vmo30_a3) i(Vmi31_a3) i(Vmo31_a3) i(Vmi32_a3) i(Vmo32_a3) i(Vmi33_a3) i(Vmo33_a3) i(Vmi34_a3) i(Vmo34_a3) i(Vmi35_a3) i(Vmo35_a3) i(Vmi36_a3) i(Vmo36_a3) i(Vmi37_a3) i(Vmo37_a3) i(Vmi38_a3) i(Vmo38_a3) i(Vmi39_a3) i(Vmo39_a3) i(Vmi0_b) i(Vmo0_b) i(Vmi1_b) i(Vmo1_b) i(Vmi2_b) i(Vmo2_b) i(Vmi3_b) i(Vmo3_b) i(Vmi4_b) i(Vmo4_b) i(Vmi5_b) i(Vmo5_b) i(Vmi6_b) i(Vmo6_b) i(Vmi7_b) i(Vmo7_b) i(Vmi8_b) i(Vmo8_b) i(Vmi9_b) i(Vmo9_b) i(Vmi10_b) i(Vmo10_b) i(Vmi11_b) i(Vmo11_b) i(Vmi12_b) i(Vmo12_b) i(Vmi13_b) i(Vmo13_b) i(Vmi14_b) i(Vmo14_b) i(Vmi15_b) i(Vmo15_b) i(Vmi16_b) i(Vmo16_b) i(Vmi17_b) i(Vmo17_b) i(Vmi18_b) i(Vmo18_b) i(Vmi19_b) i(Vmo19_b) i(Vmi20_b) i(Vmo20_b) i(Vmi21_b) i(Vmo21_b) i(Vmi22_b) i(Vmo22_b) i(Vmi23_b) i(Vmo23_b) i(Vmi24_b) i(Vmo24_b) i(Vmi25_b) i(Vmo25_b) i(Vmi26_b) i(Vmo26_b) i(Vmi27_b) i(Vmo27_b) i(Vmi28_b) i(Vmo28_b) i(Vmi29_b) i(Vmo29_b) i(Vmi30_b) i(Vmo30_b) i(Vmi31_b) i(Vmo31_b) i(Vmi32_b) i(Vmo32_b) i(Vmi33_b) i(Vmo33_b) i(Vmi34_b) i(Vmo34_b) i(Vmi35_b) i(Vmo35_b) i(Vmi36_b) i(Vmo36_b) i(Vmi37_b) i(Vmo37_b) i(Vmi38_b) i(Vmo38_b) i(Vmi39_b) i(Vmo39_b) i(Vmi0_c) i(Vmo0_c) i(Vmi1_c) i(Vmo1_c) i(Vmi2_c) i(Vmo2_c) i(Vmi3_c) i(Vmo3_c) i(Vmi4_c) i(Vmo4_c) i(Vmi5_c) i(Vmo5_c) i(Vmi6_c) i(Vmo6_c) i(Vmi7_c) i(Vmo7_c) i(Vmi8_c) i(Vmo8_c) i(Vmi9_c) i(Vmo9_c) i(Vmi10_c) i(Vmo10_c) i(Vmi11_c) i(Vmo11_c) i(Vmi12_c) i(Vmo12_c) i(Vmi13_c) i(Vmo13_c) i(Vmi14_c) i(Vmo14_c) i(Vmi15_c) i(Vmo15_c) i(Vmi16_c) i(Vmo16_c) i(Vmi17_c) i(Vmo17_c) i(Vmi18_c) i(Vmo18_c) i(Vmi19_c) i(Vmo19_c) i(Vmi20_c) i(Vmo20_c) i(Vmi21_c) i(Vmo21_c) i(Vmi22_c) i(Vmo22_c) i(Vmi23_c) i(Vmo23_c) i(Vmi24_c) i(Vmo24_c) i(Vmi25_c) i(Vmo25_c) i(Vmi26_c) i(Vmo26_c) i(Vmi27_c) i(Vmo27_c) i(Vmi28_c) i(Vmo28_c) i(Vmi29_c) i(Vmo29_c) i(Vmi30_c) i(Vmo30_c) i(Vmi31_c) i(Vmo31_c) i(Vmi32_c) i(Vmo32_c) i(Vmi33_c) i(Vmo33_c) i(Vmi34_c) i(Vmo34_c) i(Vmi35_c) i(Vmo35_c) i(Vmi36_c) i(Vmo36_c) i(Vmi37_c) i(Vmo37_c) i(Vmi38_c) i(Vmo38_c) i(Vmi39_c) i(Vmo39_c) i(Vmi0_c2) i(Vmo0_c2) i(Vmi1_c2) i(Vmo1_c2) i(Vmi2_c2) i(Vmo2_c2) i(Vmi3_c2) i(Vmo3_c2) i(Vmi4_c2) i(Vmo4_c2) i(Vmi5_c2) i(Vmo5_c2) i(Vmi6_c2) i(Vmo6_c2) i(Vmi7_c2) i(Vmo7_c2) i(Vmi8_c2) i(Vmo8_c2) i(Vmi9_c2) i(Vmo9_c2) i(Vmi10_c2) i(Vmo10_c2) i(Vmi11_c2) i(Vmo11_c2) i(Vmi12_c2) i(Vmo12_c2) i(Vmi13_c2) i(Vmo13_c2) i(Vmi14_c2) i(Vmo14_c2) i(Vmi15_c2) i(Vmo15_c2) i(Vmi16_c2) i(Vmo16_c2) i(Vmi17_c2) i(Vmo17_c2) i(Vmi18_c2) i(Vmo18_c2) i(Vmi19_c2) i(Vmo19_c2) i(Vmi20_c2) i(Vmo20_c2) i(Vmi21_c2) i(Vmo21_c2) i(Vmi22_c2) i(Vmo22_c2) i(Vmi23_c2) i(Vmo23_c2) i(Vmi24_c2) i(Vmo24_c2) i(Vmi25_c2) i(Vmo25_c2) i(Vmi26_c2) i(Vmo26_c2) i(Vmi27_c2) i(Vmo27_c2) i(Vmi28_c2) i(Vmo28_c2) i(Vmi29_c2) i(Vmo29_c2) i(Vmi30_c2) i(Vmo30_c2) i(Vmi31_c2) i(Vmo31_c2) i(Vmi32_c2) i(Vmo32_c2) i(Vmi33_c2) i(Vmo33_c2) i(Vmi34_c2) i(Vmo34_c2) i(Vmi35_c2) i(Vmo35_c2) i(Vmi36_c2) i(Vmo36_c2) i(Vmi37_c2) i(Vmo37_c2) i(Vmi38_c2) i(Vmo38_c2) i(Vmi39_c2) i(Vmo39_c2) i(Vuni0_s) i(Vuno0_s) i(Vupi0_s) i(Vupo0_s) i(Vuni1_s) i(Vuno1_s) i(Vupi1_s) i(Vupo1_s) i(Vuni2_s) i(Vuno2_s) i(Vupi2_s) i(Vupo2_s) i(Vuni3_s) i(Vuno3_s) i(Vupi3_s) i(Vupo3_s) i(Vuni4_s) i(Vuno4_s) i(Vupi4_s) i(Vupo4_s) i(Vuni5_s) i(Vuno5_s) i(Vupi5_s) i(Vupo5_s) i(Vuni6_s) i(Vuno6_s) i(Vupi6_s) i(Vupo6_s) i(Vuni7_s) i(Vuno7_s) i(Vupi7_s) i(Vupo7_s) i(Vuni8_s) i(Vuno8_s) i(Vupi8_s) i(Vupo8_s) i(Vuni9_s) i(Vuno9_s) i(Vupi9_s) i(Vupo9_s) i(Vuni10_s) i(Vuno10_s) i(Vupi10_s) i(Vupo10_s) i(Vuni11_s) i(Vuno11_s) i(Vupi11_s) i(Vupo11_s) i(Vuni12_s) i(Vuno12_s) i(Vupi12_s) i(Vupo12_s) i(Vuni13_s) i(Vuno13_s) i(Vupi13_s) i(Vupo13_s) i(Vuni14_s) i(Vuno14_s) i(Vupi14_s) i(Vupo14_s) i(Vuni15_s) i(Vuno15_s) i(Vupi15_s) i(Vupo15_s) i(Vuni16_s) i(Vuno16_s) i(Vupi16_s) i(Vupo16_s) i(Vuni17_s) i(Vuno17_s) i(Vupi17_s) i(Vupo17_s) i(Vuni18_s) i(Vuno18_s) i(Vupi18_s) i(Vupo18_s) i(Vuni19_s) i(Vuno19_s) i(Vupi19_s) i(Vupo19_s) i(Vuni20_s) i(Vuno20_s) i(Vupi20_s) i(Vupo20_s) i(Vuni21_s) i(Vuno21_s) i(Vupi21_s) i(Vupo21_s) i(Vuni22_s) i(Vuno22_s) i(Vupi22_s) i(Vupo22_s) i(Vuni23_s) i(Vuno23_s) i(Vupi23_s) i(Vupo23_s) i(Vuni24_s) i(Vuno24_s) i(Vupi24_s) i(Vupo24_s) i(Vuni25_s) i(Vuno25_s) i(Vupi25_s) i(Vupo25_s) i(Vuni26_s) i(Vuno26_s) i(Vupi26_s) i(Vupo26_s) i(Vuni27_s) i(Vuno27_s) i(Vupi27_s) i(Vupo27_s) i(Vuni28_s) i(Vuno28_s) i(Vupi28_s) i(Vupo28_s) i(Vuni29_s) i(Vuno29_s) i(Vupi29_s) i(Vupo29_s) i(Vuni30_s) i(Vuno30_s) i(Vupi30_s) i(Vupo30_s) i(Vuni31_s) i(Vuno31_s) i(Vupi31_s) i(Vupo31_s) i(Vuni32_s) i(Vuno32_s) i(Vupi32_s) i(Vupo32_s) i(Vuni33_s) i(Vuno33_s) i(Vupi33_s) i(Vupo33_s) i(Vuni34_s) i(Vuno34_s) i(Vupi34_s) i(Vupo34_s) i(Vuni35_s) i(Vuno35_s) i(Vupi35_s) i(Vupo35_s) i(Vuni36_s) i(Vuno36_s) i(Vupi36_s) i(Vupo36_s) i(Vuni37_s) i(Vuno37_s) i(Vupi37_s) i(Vupo37_s) i(Vuni38_s) i(Vuno38_s) i(Vupi38_s) i(Vupo38_s) i(Vuni39_s) i(Vuno39_s) i(Vupi39_s) i(Vupo39_s) i(Vuni0_s2) i(Vuno0_s2) i(Vupi0_s2) i(Vupo0_s2) i(Vuni1_s2) i(Vuno1_s2) i(Vupi1_s2) i(Vupo1_s2) i(Vuni2_s2) i(Vuno2_s2) i(Vupi2_s2) i(Vupo2_s2) i(Vuni3_s2) i(Vuno3_s2) i(Vupi3_s2) i(Vupo3_s2) i(Vuni4_s2) i(Vuno4_s2) i(Vupi4_s2) i(Vupo4_s2) i(Vuni5_s2) i(Vuno5_s2) i(Vupi5_s2) i(Vupo5_s2) i(Vuni6_s2) i(Vuno6_s2) i(Vupi6_s2) i(Vupo6_s2) i(Vuni7_s2) i(Vuno7_s2) i(Vupi7_s2) i(Vupo7_s2) i(Vuni8_s2) i(Vuno8_s2) i(Vupi8_s2) i(Vupo8_s2) i(Vuni9_s2) i(Vuno9_s2) i(Vupi9_s2) i(Vupo9_s2) i(Vuni10_s2) i(Vuno10_s2) i(Vupi10_s2) i(Vupo10_s2) i(Vuni11_s2) i(Vuno11_s2) i(Vupi11_s2) i(Vupo11_s2) i(Vuni12_s2) i(Vuno12_s2) i(Vupi12_s2) i(Vupo12_s2) i(Vuni13_s2) i(Vuno13_s2) i(Vupi13_s2) i(Vupo13_s2) i(Vuni14_s2) i(Vuno14_s2) i(Vupi14_s2) i(Vupo14_s2) i(Vuni15_s2) i(Vuno15_s2) i(Vupi15_s2) i(Vupo15_s2) i(Vuni16_s2) i(Vuno16_s2) i(Vupi16_s2) i(Vupo16_s2) i(Vuni17_s2) i(Vuno17_s2) i(Vupi17_s2) i(Vupo17_s2) i(Vuni18_s2) i(Vuno18_s2) i(Vupi18_s2) i(Vupo18_s2) i(Vuni19_s2) i(Vuno19_s2) i(Vupi19_s2) i(Vupo19_s2) i(Vuni20_s2) i(Vuno20_s2) i(Vupi20_s2) i(Vupo20_s2) i(Vuni21_s2) i(Vuno21_s2) i(Vupi21_s2) i(Vupo21_s2) i(Vuni22_s2) i(Vuno22_s2) i(Vupi22_s2) i(Vupo22_s2) i(Vuni23_s2) i(Vuno23_s2) i(Vupi23_s2) i(Vupo23_s2) i(Vuni24_s2) i(Vuno24_s2) i(Vupi24_s2) i(Vupo24_s2) i(Vuni25_s2) i(Vuno25_s2) i(Vupi25_s2) i(Vupo25_s2) i(Vuni26_s2) i(Vuno26_s2) i(Vupi26_s2) i(Vupo26_s2) i(Vuni27_s2) i(Vuno27_s2) i(Vupi27_s2) i(Vupo27_s2) i(Vuni28_s2) i(Vuno28_s2) i(Vupi28_s2) i(Vupo28_s2) i(Vuni29_s2) i(Vuno29_s2) i(Vupi29_s2) i(Vupo29_s2) i(Vuni30_s2) i(Vuno30_s2) i(Vupi30_s2) i(Vupo30_s2) i(Vuni31_s2) i(Vuno31_s2) i(Vupi31_s2) i(Vupo31_s2) i(Vuni32_s2) i(Vuno32_s2) i(Vupi32_s2) i(Vupo32_s2) i(Vuni33_s2) i(Vuno33_s2) i(Vupi33_s2) i(Vupo33_s2) i(Vuni34_s2) i(Vuno34_s2) i(Vupi34_s2) i(Vupo34_s2) i(Vuni35_s2) i(Vuno35_s2) i(Vupi35_s2) i(Vupo35_s2) i(Vuni36_s2) i(Vuno36_s2) i(Vupi36_s2) i(Vupo36_s2) i(Vuni37_s2) i(Vuno37_s2) i(Vupi37_s2) i(Vupo37_s2) i(Vuni38_s2) i(Vuno38_s2) i(Vupi38_s2) i(Vupo38_s2) i(Vuni39_s2) i(Vuno39_s2) i(Vupi39_s2) i(Vupo39_s2) i(Vuni0_s3) i(Vuno0_s3) i(Vupi0_s3) i(Vupo0_s3) i(Vuni1_s3) i(Vuno1_s3) i(Vupi1_s3) i(Vupo1_s3) i(Vuni2_s3) i(Vuno2_s3) i(Vupi2_s3) i(Vupo2_s3) i(Vuni3_s3) i(Vuno3_s3) i(Vupi3_s3) i(Vupo3_s3) i(Vuni4_s3) i(Vuno4_s3) i(Vupi4_s3) i(Vupo4_s3) i(Vuni5_s3) i(Vuno5_s3) i(Vupi5_s3) i(Vupo5_s3) i(Vuni6_s3) i(Vuno6_s3) i(Vupi6_s3) i(Vupo6_s3) i(Vuni7_s3) i(Vuno7_s3) i(Vupi7_s3) i(Vupo7_s3) i(Vuni8_s3) i(Vuno8_s3) i(Vupi8_s3) i(Vupo8_s3) i(Vuni9_s3) i(Vuno9_s3) i(Vupi9_s3) i(Vupo9_s3) i(Vuni10_s3) i(Vuno10_s3) i(Vupi10_s3) i(Vupo10_s3) i(Vuni11_s3) i(Vuno11_s3) i(Vupi11_s3) i(Vupo11_s3) i(Vuni12_s3) i(Vuno12_s3) i(Vupi12_s3) i(Vupo12_s3) i(Vuni13_s3) i(Vuno13_s3) i(Vupi13_s3) i(Vupo13_s3) i(Vuni14_s3) i(Vuno14_s3) i(Vupi14_s3) i(Vupo14_s3) i(Vuni15_s3) i(Vuno15_s3) i(Vupi15_s3) i(Vupo15_s3) i(Vuni16_s3) i(Vuno16_s3) i(Vupi16_s3) i(Vupo16_s3) i(Vuni17_s3) i(Vuno17_s3) i(Vupi17_s3) i(Vupo17_s3) i(Vuni18_s3) i(Vuno18_s3) i(Vupi18_s3) i(Vupo18_s3) i(Vuni19_s3) i(Vuno19_s3) i(Vupi19_s3) i(Vupo19_s3) i(Vuni20_s3) i(Vuno20_s3) i(Vupi20_s3) i(Vupo20_s3) i(Vuni21_s3) i(Vuno21_s3) i(Vupi21_s3) i(Vupo21_s3) i(Vuni22_s3) i(Vuno22_s3) i(Vupi22_s3) i(Vupo22_s3) i(Vuni23_s3) i(Vuno23_s3) i(Vupi23_s3) i(Vupo23_s3) i(Vuni24_s3) i(Vuno24_s3) i(Vupi24_s3) i(Vupo24_s3) i(Vuni25_s3) i(Vuno25_s3) i(Vupi25_s3) i(Vupo25_s3) i(Vuni26_s3) i(Vuno26_s3) i(Vupi26_s3) i(Vupo26_s3) i(Vuni27_s3) i(Vuno27_s3) i(Vupi27_s3) i(Vupo27_s3) i(Vuni28_s3) i(Vuno28_s3) i(Vupi28_s3) i(Vupo28_s3) i(Vuni29_s3) i(Vuno29_s3) i(Vupi29_s3) i(Vupo29_s3) i(Vuni30_s3) i(Vuno30_s3) i(Vupi30_s3) i(Vupo30_s3) i(Vuni31_s3) i(Vuno31_s3) i(Vupi31_s3) i(Vupo31_s3) i(Vuni32_s3) i(Vuno32_s3) i(Vupi32_s3) i(Vupo32_s3) i(Vuni33_s3) i(Vuno33_s3) i(Vupi33_s3) i(Vupo33_s3) i(Vuni34_s3) i(Vuno34_s3) i(Vupi34_s3) i(Vupo34_s3) i(Vuni35_s3) i(Vuno35_s3) i(Vupi35_s3) i(Vupo35_s3) i(Vuni36_s3) i(Vuno36_s3) i(Vupi36_s3) i(Vupo36_s3) i(Vuni37_s3) i(Vuno37_s3) i(Vupi37_s3) i(Vupo37_s3) i(Vuni38_s3) i(Vuno38_s3) i(Vupi38_s3) i(Vupo38_s3) i(Vuni39_s3) i(Vuno39_s3) i(Vupi39_s3) i(Vupo39_s3) i(Vuni0_c) i(Vuno0_c) i(Vupi0_c) i(Vupo0_c) i(Vuni1_c) i(Vuno1_c) i(Vupi1_c) i(Vupo1_c) i(Vuni2_c) i(Vuno2_c) i(Vupi2_c) i(Vupo2_c) i(Vuni3_c) i(Vuno3_c) i(Vupi3_c) i(Vupo3_c) i(Vuni4_c) i(Vuno4_c) i(Vupi4_c) i(Vupo4_c) i(Vuni5_c) i(Vuno5_c) i(Vupi5_c) i(Vupo5_c) i(Vuni6_c) i(Vuno6_c) i(Vupi6_c) i(Vupo6_c) i(Vuni7_c) i(Vuno7_c) i(Vupi7_c) i(Vupo7_c) i(Vuni8_c) i(Vuno8_c) i(Vupi8_c) i(Vupo8_c) i(Vuni9_c) i(Vuno9_c) i(Vupi9_c) i(Vupo9_c) i(Vuni10_c) i(Vuno10_c) i(Vupi10_c) i(Vupo10_c) i(Vuni11_c) i(Vuno11_c) i(Vupi11_c) i(Vupo11_c) i(Vuni12_c) i(Vuno12_c) i(Vupi12_c) i(Vupo12_c) i(Vuni13_c) i(Vuno13_c) i(Vupi13_c) i(Vupo13_c) i(Vuni14_c) i(Vuno14_c) i(Vupi14_c) i(Vupo14_c) i(Vuni15_c) i(Vuno15_c) i(Vupi15_c) i(Vupo15_c) i(Vuni16_c) i(Vuno16_c) i(Vupi16_c) i(Vupo16_c) i(Vuni17_c) i(Vuno17_c) i(Vupi17_c) i(Vupo17_c) i(Vuni18_c) i(Vuno18_c) i(Vupi18_c) i(Vupo18_c) i(Vuni19_c) i(Vuno19_c) i(Vupi19_c) i(Vupo19_c) i(Vuni20_c) i(Vuno20_c) i(Vupi20_c) i(Vupo20_c) i(Vuni21_c) i(Vuno21_c) i(Vupi21_c) i(Vupo21_c) i(Vuni22_c) i(Vuno22_c) i(Vupi22_c) i(Vupo22_c) i(Vuni23_c) i(Vuno23_c) i(Vupi23_c) i(Vupo23_c) i(Vuni24_c) i(Vuno24_c) i(Vupi24_c) i(Vupo24_c) i(Vuni25_c) i(Vuno25_c) i(Vupi25_c) i(Vupo25_c) i(Vuni26_c) i(Vuno26_c) i(Vupi26_c) i(Vupo26_c) i(Vuni27_c) i(Vuno27_c) i(Vupi27_c) i(Vupo27_c) i(Vuni28_c) i(Vuno28_c) i(Vupi28_c) i(Vupo28_c) i(Vuni29_c) i(Vuno29_c) i(Vupi29_c) i(Vupo29_c) i(Vuni30_c) i(Vuno30_c) i(Vupi30_c) i(Vupo30_c) i(Vuni31_c) i(Vuno31_c) i(Vupi31_c) i(Vupo31_c) i(Vuni32_c) i(Vuno32_c) i(Vupi32_c) i(Vupo32_c) i(Vuni33_c) i(Vuno33_c) i(Vupi33_c) i(Vupo33_c) i(Vuni34_c) i(Vuno34_c) i(Vupi34_c) i(Vupo34_c) i(Vuni35_c) i(Vuno35_c) i(Vupi35_c) i(Vupo35_c) i(Vuni36_c) i(Vuno36_c) i(Vupi36_c) i(Vupo36_c) i(Vuni37_c) i(Vuno37_c) i(Vupi37_c) i(Vupo37_c) i(Vuni38_c) i(Vuno38_c) i(Vupi38_c) i(Vupo38_c) i(Vuni39_c) i(Vuno39_c) i(Vupi39_c) i(Vupo39_c) i(Vuni0_bs) i(Vuno0_bs) i(Vupi0_bs) i(Vupo0_bs) i(Vuni1_bs) i(Vuno1_bs) i(Vupi1_bs) i(Vupo1_bs) i(Vuni2_bs) i(Vuno2_bs) i(Vupi2_bs) i(Vupo2_bs) i(Vuni3_bs) i(Vuno3_bs) i(Vupi3_bs) i(Vupo3_bs) i(Vuni4_bs) i(Vuno4_bs) i(Vupi4_bs) i(Vupo4_bs) i(Vuni5_bs) i(Vuno5_bs) i(Vupi5_bs) i(Vupo5_bs) i(Vuni6_bs) i(Vuno6_bs) i(Vupi6_bs) i(Vupo6_bs) i(Vuni7_bs) i(Vuno7_bs) i(Vupi7_bs) i(Vupo7_bs) i(Vuni8_bs) i(Vuno8_bs) i(Vupi8_bs) i(Vupo8_bs) i(Vuni9_bs) i(Vuno9_bs) i(Vupi9_bs) i(Vupo9_bs) i(Vuni10_bs) i(Vuno10_bs) i(Vupi10_bs) i(Vupo10_bs) i(Vuni11_bs) i(Vuno11_bs) i(Vupi11_bs) i(Vupo11_bs) i(Vuni12_bs) i(Vuno12_bs) i(Vupi12_bs) i(Vupo12_bs) i(Vuni13_bs) i(Vuno13_bs) i(Vupi13_bs) i(Vupo13_bs) i(Vuni14_bs) i(Vuno14_bs) i(Vupi14_bs) i(Vupo14_bs) i(Vuni15_bs) i(Vuno15_bs) i(Vupi15_bs) i(Vupo15_bs) i(Vuni16_bs) i(Vuno16_bs) i(Vupi16_bs) i(Vupo16_bs) i(Vuni17_bs) i(Vuno17_bs) i(Vupi17_bs) i(Vupo17_bs) i(Vuni18_bs) i(Vuno18_bs) i(Vupi18_bs) i(Vupo18_bs) i(Vuni19_bs) i(Vuno19_bs) i(Vupi19_bs) i(Vupo19_bs) i(Vuni20_bs) i(Vuno20_bs) i(Vupi20_bs) i(Vupo20_bs) i(Vuni21_bs) i(Vuno21_bs) i(Vupi21_bs) i(Vupo21_bs) i(Vuni22_bs) i(Vuno22_bs) i(Vupi22_bs) i(Vupo22_bs) i(Vuni23_bs) i(Vuno23_bs) i(Vupi23_bs) i(Vupo23_bs) i(Vuni24_bs) i(Vuno24_bs) i(Vupi24_bs) i(Vupo24_bs) i(Vuni25_bs) i(Vuno25_bs) i(Vupi25_bs) i(Vupo25_bs) i(Vuni26_bs) i(Vuno26_bs) i(Vupi26_bs) i(Vupo26_bs) i(Vuni27_bs) i(Vuno27_bs) i(Vupi27_bs) i(Vupo27_bs) i(Vuni28_bs) i(Vuno28_bs) i(Vupi28_bs) i(Vupo28_bs) i(Vuni29_bs) i(Vuno29_bs) i(Vupi29_bs) i(Vupo29_bs) i(Vuni30_bs) i(Vuno30_bs) i(Vupi30_bs) i(Vupo30_bs) i(Vuni31_bs) i(Vuno31_bs) i(Vupi31_bs) i(Vupo31_bs) i(Vuni32_bs) i(Vuno32_bs) i(Vupi32_bs) i(Vupo32_bs) i(Vuni33_bs) i(Vuno33_bs) i(Vupi33_bs) i(Vupo33_bs) i(Vuni34_bs) i(Vuno34_bs) i(Vupi34_bs) i(Vupo34_bs) i(Vuni35_bs) i(Vuno35_bs) i(Vupi35_bs) i(Vupo35_bs) i(Vuni36_bs) i(Vuno36_bs) i(Vupi36_bs) i(Vupo36_bs) i(Vuni37_bs) i(Vuno37_bs) i(Vupi37_bs) i(Vupo37_bs) i(Vuni38_bs) i(Vuno38_bs) i(Vupi38_bs) i(Vupo38_bs) i(Vuni39_bs) i(Vuno39_bs) i(Vupi39_bs) i(Vupo39_bs) i(Vuni0_bc) i(Vuno0_bc) i(Vupi0_bc) i(Vupo0_bc) i(Vuni1_bc) i(Vuno1_bc) i(Vupi1_bc) i(Vupo1_bc) i(Vuni2_bc) i(Vuno2_bc) i(Vupi2_bc) i(Vupo2_bc) i(Vuni3_bc) i(Vuno3_bc) i(Vupi3_bc) i(Vupo3_bc) i(Vuni4_bc) i(Vuno4_bc) i(Vupi4_bc) i(Vupo4_bc) i(Vuni5_bc) i(Vuno5_bc) i(Vupi5_bc) i(Vupo5_bc) i(Vuni6_bc) i(Vuno6_bc) i(Vupi6_bc) i(Vupo6_bc) i(Vuni7_bc) i(Vuno7_bc) i(Vupi7_bc) i(Vupo7_bc) i(Vuni8_bc) i(Vuno8_bc) i(Vupi8_bc) i(Vupo8_bc) i(Vuni9_bc) i(Vuno9_bc) i(Vupi9_bc) i(Vupo9_bc) i(Vuni10_bc) i(Vuno10_bc) i(Vupi10_bc) i(Vupo10_bc) i(Vuni11_bc) i(Vuno11_bc) i(Vupi11_bc) i(Vupo11_bc) i(Vuni12_bc) i(Vuno12_bc) i(Vupi12_bc) i(Vupo12_bc) i(Vuni13_bc) i(Vuno13_bc) i(Vupi13_bc) i(Vupo13_bc) i(Vuni14_bc) i(Vuno14_bc) i(Vupi14_bc) i(Vupo14_bc) i(Vuni15_bc) i(Vuno15_bc) i(Vupi15_bc) i(Vupo15_bc) i(Vuni16_bc) i(Vuno16_bc) i(Vupi16_bc) i(Vupo16_bc) i(Vuni17_bc) i(Vuno17_bc) i(Vupi17_bc) i(Vupo17_bc) i(Vuni18_bc) i(Vuno18_bc) i(Vupi18_bc) i(Vupo18_bc) i(Vuni19_bc) i(Vuno19_bc) i(Vupi19_bc) i(Vupo19_bc) i(Vuni20_bc) i(Vuno20_bc) i(Vupi20_bc) i(Vupo20_bc) i(Vuni21_bc) i(Vuno21_bc) i(Vupi21_bc) i(Vupo21_bc) i(Vuni22_bc) i(Vuno22_bc) i(Vupi22_bc) i(Vupo22_bc) i(Vuni23_bc) i(Vuno23_bc) i(Vupi23_bc) i(Vupo23_bc) i(Vuni24_bc) i(Vuno24_bc) i(Vupi24_bc) i(Vupo24_bc) i(Vuni25_bc) i(Vuno25_bc) i(Vupi25_bc) i(Vupo25_bc) i(Vuni26_bc) i(Vuno26_bc) i(Vupi26_bc) i(Vupo26_bc) i(Vuni27_bc) i(Vuno27_bc) i(Vupi27_bc) i(Vupo27_bc) i(Vuni28_bc) i(Vuno28_bc) i(Vupi28_bc) i(Vupo28_bc) i(Vuni29_bc) i(Vuno29_bc) i(Vupi29_bc) i(Vupo29_bc) i(Vuni30_bc) i(Vuno30_bc) i(Vupi30_bc) i(Vupo30_bc) i(Vuni31_bc) i(Vuno31_bc) i(Vupi31_bc) i(Vupo31_bc) i(Vuni32_bc) i(Vuno32_bc) i(Vupi32_bc) i(Vupo32_bc) i(Vuni33_bc) i(Vuno33_bc) i(Vupi33_bc) i(Vupo33_bc) i(Vuni34_bc) i(Vuno34_bc) i(Vupi34_bc) i(Vupo34_bc) i(Vuni35_bc) i(Vuno35_bc) i(Vupi35_bc) i(Vupo35_bc) i(Vuni36_bc) i(Vuno36_bc) i(Vupi36_bc) i(Vupo36_bc) i(Vuni37_bc) i(Vuno37_bc) i(Vupi37_bc) i(Vupo37_bc) i(Vuni38_bc) i(Vuno38_bc) i(Vupi38_bc) i(Vupo38_bc) i(Vuni39_bc) i(Vuno39_bc) i(Vupi39_bc) i(Vupo39_bc) i(Vuni0_bn) i(Vuno0_bn) i(Vupi0_bn) i(Vupo0_bn) i(Vuni1_bn) i(Vuno1_bn) i(Vupi1_bn) i(Vupo1_bn) i(Vuni2_bn) i(Vuno2_bn) i(Vupi2_bn) i(Vupo2_bn) i(Vuni3_bn) i(Vuno3_bn) i(Vupi3_bn) i(Vupo3_bn) i(Vuni4_bn) i(Vuno4_bn) i(Vupi4_bn) i(Vupo4_bn) i(Vuni5_bn) i(Vuno5_bn) i(Vupi5_bn) i(Vupo5_bn) i(Vuni6_bn) i(Vuno6_bn) i(Vupi6_bn) i(Vupo6_bn) i(Vuni7_bn) i(Vuno7_bn) i(Vupi7_bn) i(Vupo7_bn) i(Vuni8_bn) i(Vuno8_bn) i(Vupi8_bn) i(Vupo8_bn) i(Vuni9_bn) i(Vuno9_bn) i(Vupi9_bn) i(Vupo9_bn) i(Vuni10_bn) i(Vuno10_bn) i(Vupi10_bn) i(Vupo10_bn) i(Vuni11_bn) i(Vuno11_bn) i(Vupi11_bn) i(Vupo11_bn) i(Vuni12_bn) i(Vuno12_bn) i(Vupi12_bn) i(Vupo12_bn) i(Vuni13_bn) i(Vuno13_bn) i(Vupi13_bn) i(Vupo13_bn) i(Vuni14_bn) i(Vuno14_bn) i(Vupi14_bn) i(Vupo14_bn) i(Vuni15_bn) i(Vuno15_bn) i(Vupi15_bn) i(Vupo15_bn) i(Vuni16_bn) i(Vuno16_bn) i(Vupi16_bn) i(Vupo16_bn) i(Vuni17_bn) i(Vuno17_bn) i(Vupi17_bn) i(Vupo17_bn) i(Vuni18_bn) i(Vuno18_bn) i(Vupi18_bn) i(Vupo18_bn) i(Vuni19_bn) i(Vuno19_bn) i(Vupi19_bn) i(Vupo19_bn) i(Vuni20_bn) i(Vuno20_bn) i(Vupi20_bn) i(Vupo20_bn) i(Vuni21_bn) i(Vuno21_bn) i(Vupi21_bn) i(Vupo21_bn) i(Vuni22_bn) i(Vuno22_bn) i(Vupi22_bn) i(Vupo22_bn) i(Vuni23_bn) i(Vuno23_bn) i(Vupi23_bn) i(Vupo23_bn) i(Vuni24_bn) i(Vuno24_bn) i(Vupi24_bn) i(Vupo24_bn) i(Vuni25_bn) i(Vuno25_bn) i(Vupi25_bn) i(Vupo25_bn) i(Vuni26_bn) i(Vuno26_bn) i(Vupi26_bn) i(Vupo26_bn) i(Vuni27_bn) i(Vuno27_bn) i(Vupi27_bn) i(Vupo27_bn) i(Vuni28_bn) i(Vuno28_bn) i(Vupi28_bn) i(Vupo28_bn) i(Vuni29_bn) i(Vuno29_bn) i(Vupi29_bn) i(Vupo29_bn) i(Vuni30_bn) i(Vuno30_bn) i(Vupi30_bn) i(Vupo30_bn) i(Vuni31_bn) i(Vuno31_bn) i(Vupi31_bn) i(Vupo31_bn) i(Vuni32_bn) i(Vuno32_bn) i(Vupi32_bn) i(Vupo32_bn) i(Vuni33_bn) i(Vuno33_bn) i(Vupi33_bn) i(Vupo33_bn) i(Vuni34_bn) i(Vuno34_bn) i(Vupi34_bn) i(Vupo34_bn) i(Vuni35_bn) i(Vuno35_bn) i(Vupi35_bn) i(Vupo35_bn) i(Vuni36_bn) i(Vuno36_bn) i(Vupi36_bn) i(Vupo36_bn) i(Vuni37_bn) i(Vuno37_bn) i(Vupi37_bn) i(Vupo37_bn) i(Vuni38_bn) i(Vuno38_bn) i(Vupi38_bn) i(Vupo38_bn) i(Vuni39_bn) i(Vuno39_bn) i(Vupi39_bn) i(Vupo39_bn)
.endc
.end
