* SKY130 topology study, twiddle Monte Carlo, tt_mm, tt (27 C, 1.8 V)
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=130
.include benches_mc.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* corner tt
option temp=27
alter vdd dc=1.8
op
wrdata work/tt_mc.txt i(Via0) i(Voa0) i(Via1) i(Voa1) i(Via2) i(Voa2) i(Via3) i(Voa3) i(Via4) i(Voa4) i(Via5) i(Voa5) i(Via6) i(Voa6) i(Via7) i(Voa7) i(Via8) i(Voa8) i(Via9) i(Voa9) i(Via10) i(Voa10) i(Via11) i(Voa11) i(Via12) i(Voa12) i(Via13) i(Voa13) i(Via14) i(Voa14) i(Via15) i(Voa15) i(Via16) i(Voa16) i(Via17) i(Voa17) i(Via18) i(Voa18) i(Via19) i(Voa19) i(Via20) i(Voa20) i(Via21) i(Voa21) i(Via22) i(Voa22) i(Via23) i(Voa23) i(Via24) i(Voa24) i(Via25) i(Voa25) i(Via26) i(Voa26) i(Via27) i(Voa27) i(Via28) i(Voa28) i(Via29) i(Voa29) i(Via30) i(Voa30) i(Via31) i(Voa31) i(Via32) i(Voa32) i(Via33) i(Voa33) i(Via34) i(Voa34) i(Via35) i(Voa35) i(Via36) i(Voa36) i(Via37) i(Voa37) i(Via38) i(Voa38) i(Via39) i(Voa39) i(Vis0) i(Vos0) i(Vis1) i(Vos1) i(Vis2) i(Vos2) i(Vis3) i(Vos3) i(Vis4) i(Vos4) i(Vis5) i(Vos5) i(Vis6) i(Vos6) i(Vis7) i(Vos7) i(Vis8) i(Vos8) i(Vis9) i(Vos9) i(Vis10) i(Vos10) i(Vis11) i(Vos11) i(Vis12) i(Vos12) i(Vis13) i(Vos13) i(Vis14) i(Vos14) i(Vis15) i(Vos15) i(Vis16) i(Vos16) i(Vis17) i(Vos17) i(Vis18) i(Vos18) i(Vis19) i(Vos19) i(Vis20) i(Vos20) i(Vis21) i(Vos21) i(Vis22) i(Vos22) i(Vis23) i(Vos23) i(Vis24) i(Vos24) i(Vis25) i(Vos25) i(Vis26) i(Vos26) i(Vis27) i(Vos27) i(Vis28) i(Vos28) i(Vis29) i(Vos29) i(Vis30) i(Vos30) i(Vis31) i(Vos31) i(Vis32) i(Vos32) i(Vis33) i(Vos33) i(Vis34) i(Vos34) i(Vis35) i(Vos35) i(Vis36) i(Vos36) i(Vis37) i(Vos37) i(Vis38) i(Vos38) i(Vis39) i(Vos39) i(Vim0) i(Vom0) i(Vim1) i(Vom1) i(Vim2) i(Vom2) i(Vim3) i(Vom3) i(Vim4) i(Vom4) i(Vim5) i(Vom5) i(Vim6) i(Vom6) i(Vim7) i(Vom7) i(Vim8) i(Vom8) i(Vim9) i(Vom9) i(Vim10) i(Vom10) i(Vim11) i(Vom11) i(Vim12) i(Vom12) i(Vim13) i(Vom13) i(Vim14) i(Vom14) i(Vim15) i(Vom15) i(Vim16) i(Vom16) i(Vim17) i(Vom17) i(Vim18) i(Vom18) i(Vim19) i(Vom19) i(Vim20) i(Vom20) i(Vim21) i(Vom21) i(Vim22) i(Vom22) i(Vim23) i(Vom23) i(Vim24) i(Vom24) i(Vim25) i(Vom25) i(Vim26) i(Vom26) i(Vim27) i(Vom27) i(Vim28) i(Vom28) i(Vim29) i(Vom29) i(Vim30) i(Vom30) i(Vim31) i(Vom31) i(Vim32) i(Vom32) i(Vim33) i(Vom33) i(Vim34) i(Vom34) i(Vim35) i(Vom35) i(Vim36) i(Vom36) i(Vim37) i(Vom37) i(Vim38) i(Vom38) i(Vim39) i(Vom39) i(Vib0) i(Vob0) i(Vib1) i(Vob1) i(Vib2) i(Vob2) i(Vib3) i(Vob3) i(Vib4) i(Vob4) i(Vib5) i(Vob5) i(Vib6) i(Vob6) i(Vib7) i(Vob7) i(Vib8) i(Vob8) i(Vib9) i(Vob9) i(Vib10) i(Vob10) i(Vib11) i(Vob11) i(Vib12) i(Vob12) i(Vib13) i(Vob13) i(Vib14) i(Vob14) i(Vib15) i(Vob15) i(Vib16) i(Vob16) i(Vib17) i(Vob17) i(Vib18) i(Vob18) i(Vib19) i(Vob19) i(Vib20) i(Vob20) i(Vib21) i(Vob21) i(Vib22) i(Vob22) i(Vib23) i(Vob23) i(Vib24) i(Vob24) i(Vib25) i(Vob25) i(Vib26) i(Vob26) i(Vib27) i(Vob27) i(Vib28) i(Vob28) i(Vib29) i(Vob29) i(Vib30) i(Vob30) i(Vib31) i(Vob31) i(Vib32) i(Vob32) i(Vib33) i(Vob33) i(Vib34) i(Vob34) i(Vib35) i(Vob35) i(Vib36) i(Vob36) i(Vib37) i(Vob37) i(Vib38) i(Vob38) i(Vib39) i(Vob39) i(Vil0) i(Vol0) i(Vil1) i(Vol1) i(Vil2) i(Vol2) i(Vil3) i(Vol3) i(Vil4) i(Vol4) i(Vil5) i(Vol5) i(Vil6) i(Vol6) i(Vil7) i(Vol7) i(Vil8) i(Vol8) i(Vil9) i(Vol9) i(Vil10) i(Vol10) i(Vil11) i(Vol11) i(Vil12) i(Vol12) i(Vil13) i(Vol13) i(Vil14) i(Vol14) i(Vil15) i(Vol15) i(Vil16) i(Vol16) i(Vil17) i(Vol17) i(Vil18) i(Vol18) i(Vil19) i(Vol19) i(Vil20) i(Vol20) i(Vil21) i(Vol21) i(Vil22) i(Vol22) i(Vil23) i(Vol23) i(Vil24) i(Vol24) i(Vil25) i(Vol25) i(Vil26) i(Vol26) i(Vil27) i(Vol27) i(Vil28) i(Vol28) i(Vil29) i(Vol29) i(Vil30) i(Vol30) i(Vil31) i(Vol31) i(Vil32) i(Vol32) i(Vil33) i(Vol33) i(Vil34) i(Vol34) i(Vil35) i(Vol35) i(Vil36) i(Vol36) i(Vil37) i(Vol37) i(Vil38) i(Vol38) i(Vil39) i(Vol39) i(Vip0) i(Vop0) i(Vip1) i(Vop1) i(Vip2) i(Vop2) i(Vip3) i(Vop3) i(Vip4) i(Vop4) i(Vip5) i(Vop5) i(Vip6) i(Vop6) i(Vip7) i(Vop7) i(Vip8) i(Vop8) i(Vip9) i(Vop9) i(Vip10) i(Vop10) i(Vip11) i(Vop11) i(Vip12) i(Vop12) i(Vip13) i(Vop13) i(Vip14) i(Vop14) i(Vip15) i(Vop15) i(Vip16) i(Vop16) i(Vip17) i(Vop17) i(Vip18) i(Vop18) i(Vip19) i(Vop19) i(Vip20) i(Vop20) i(Vip21) i(Vop21) i(Vip22) i(Vop22) i(Vip23) i(Vop23) i(Vip24) i(Vop24) i(Vip25) i(Vop25) i(Vip26) i(Vop26) i(Vip27) i(Vop27) i(Vip28) i(Vop28) i(Vip29) i(Vop29) i(Vip30) i(Vop30) i(Vip31) i(Vop31) i(Vip32) i(Vop32) i(Vip33) i(Vop33) i(Vip34) i(Vop34) i(Vip35) i(Vop35) i(Vip36) i(Vop36) i(Vip37) i(Vop37) i(Vip38) i(Vop38) i(Vip39) i(Vop39) i(Vin0) i(Von0) i(Vin1) i(Von1) i(Vin2) i(Von2) i(Vin3) i(Von3) i(Vin4) i(Von4) i(Vin5) i(Von5) i(Vin6) i(Von6) i(Vin7) i(Von7) i(Vin8) i(Von8) i(Vin9) i(Von9) i(Vin10) i(Von10) i(Vin11) i(Von11) i(Vin12) i(Von12) i(Vin13) i(Von13) i(Vin14) i(Von14) i(Vin15) i(Von15) i(Vin16) i(Von16) i(Vin17) i(Von17) i(Vin18) i(Von18) i(Vin19) i(Von19) i(Vin20) i(Von20) i(Vin21) i(Von21) i(Vin22) i(Von22) i(Vin23) i(Von23) i(Vin24) i(Von24) i(Vin25) i(Von25) i(Vin26) i(Von26) i(Vin27) i(Von27) i(Vin28) i(Von28) i(Vin29) i(Von29) i(Vin30) i(Von30) i(Vin31) i(Von31) i(Vin32) i(Von32) i(Vin33) i(Von33) i(Vin34) i(Von34) i(Vin35) i(Von35) i(Vin36) i(Von36) i(Vin37) i(Von37) i(Vin38) i(Von38) i(Vin39) i(Von39)
destroy all
.endc
.end
