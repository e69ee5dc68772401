* case-3 sources and twiddle copies, needs param vdd from the corner deck
Vdd vdd 0 {vdd}
Vob vob 0 0.9
* step copies, 10 ns edges at 1 us
I1 vdd x1 PULSE(10n 100n 1u 10n 10n 1 2)
I2 vdd x2 PULSE(100n 1u 1u 10n 10n 1 2)
I3 vdd x3 PULSE(1u 100n 1u 10n 10n 1 2)
I4 vdd x4 PULSE(900n 1u 1u 10n 10n 1 2)
Xs1 x1 g1 vdd vob tw
Xs2 x2 g2 vdd vob tw
Xs3 x3 g3 vdd vob tw
Xs4 x4 g4 vdd vob tw
* AC copies at 10 nA, 100 nA and 1 uA
* closed loop
Ic1 vdd xc1 dc 10n ac 1
Ic2 vdd xc2 dc 100n ac 1
Ic3 vdd xc3 dc 1u ac 1
Xc1 xc1 gc1 vdd vob tw
Xc2 xc2 gc2 vdd vob tw
Xc3 xc3 gc3 vdd vob tw
* loop broken at the follower gate
Il1 vdd xl1 dc 10n
Il2 vdd xl2 dc 100n
Il3 vdd xl3 dc 1u
Xl1 xl1 gl1 vdd vob tw lbk=1e12 cbk=1 acinj=1
Xl2 xl2 gl2 vdd vob tw lbk=1e12 cbk=1 acinj=1
Xl3 xl3 gl3 vdd vob tw lbk=1e12 cbk=1 acinj=1
