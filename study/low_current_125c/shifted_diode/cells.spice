* The input device's drain sits above its gate by the shift of an unequal pair (B of 4 to 8 units at
* a sixteenth of the current of A). The cascodes MCI and MCO share the input pin as gate, so the output
* drain x follows the input drain d. lf and lb of the _shift variants open the loop at the gate of MI.

.subckt lc_nmirror in out ibias VDD VSS
* SIGNAL PAIR AND CASCODES
XMI1   d     g     VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMI2   d     g     VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMO1   x     g     VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMO2   x     g     VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMCI1  in    in    d     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
XMCI2  in    in    d     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
XMCO1  out   in    x     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
XMCO2  out   in    x     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
* SHIFT AMPLIFIER, UNEQUAL PAIR
XNA1   ad    in    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB1   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB2   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB3   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB4   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB5   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB6   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB7   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB8   bd    g     s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
* BIAS
XMT    s     ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=2
XBN    ibias ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=1
* OUTPUT MIRRORS
XPDA   ad    ad    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=4
XPLA   g     ad    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XPDB   bd    bd    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XPMB   c     bd    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=4
XNDB   c     c     VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNLB   g     c     VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* INPUT CLAMP AND FEEDFORWARD
XCL    in    in    in    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCFF   in    g     cap_cmim w=18.26u l=18.26u
.ends lc_nmirror

.subckt lc_pmirror in out ibias VDD VSS
* SIGNAL PAIR AND CASCODES
XMI1   d     g     VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMI2   d     g     VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMO1   x     g     VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMO2   x     g     VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCI1  in    in    d     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCI2  in    in    d     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCO1  out   in    x     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCO2  out   in    x     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
* SHIFT AMPLIFIER, UNEQUAL PAIR
XPA1   ad    in    s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB1   bd    g     s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB2   bd    g     s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB3   bd    g     s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB4   bd    g     s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
* BIAS
XMT    s     bp    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=2
XBP    bp    bp    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XBM    bp    ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=1
XBN    ibias ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=1
* OUTPUT MIRRORS
XNDA   ad    ad    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=4
XNLA   g     ad    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNDB   bd    bd    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNMB   c     bd    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=4
XPDB   c     c     VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XPLB   g     c     VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
* INPUT CLAMP AND FEEDFORWARD
XCL    in    in    in    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCFF   in    g     cap_cmim w=18.26u l=18.26u
.ends lc_pmirror

.subckt lc_nmirror_shift in out ibias VDD VSS lf lb
* SIGNAL PAIR AND CASCODES
XMI1   d     lf    VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMI2   d     lf    VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMO1   x     lb    VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMO2   x     lb    VSS   VSS  sg13_lv_nmos w=0.7u l=12u ng=1 m=1
XMCI1  in    in    d     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
XMCI2  in    in    d     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
XMCO1  out   in    x     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
XMCO2  out   in    x     VSS  sg13_lv_nmos w=1.4u l=12u ng=1 m=1
* SHIFT AMPLIFIER, UNEQUAL PAIR
XNA1   ad    in    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB1   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB2   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB3   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB4   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB5   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB6   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB7   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
XNB8   bd    lb    s     VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
* BIAS
XMT    s     ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=2
XBN    ibias ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=1
* OUTPUT MIRRORS
XPDA   ad    ad    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=4
XPLA   lb    ad    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XPDB   bd    bd    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XPMB   c     bd    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=4
XNDB   c     c     VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNLB   lb    c     VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* INPUT CLAMP AND FEEDFORWARD
XCL    in    in    in    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCFF   in    lb    cap_cmim w=18.26u l=18.26u
.ends lc_nmirror_shift

.subckt lc_pmirror_shift in out ibias VDD VSS lf lb
* SIGNAL PAIR AND CASCODES
XMI1   d     lf    VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMI2   d     lf    VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMO1   x     lb    VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMO2   x     lb    VDD   VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCI1  in    in    d     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCI2  in    in    d     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCO1  out   in    x     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
XMCO2  out   in    x     VDD  sg13_lv_pmos w=1.5u l=2u ng=1 m=1
* SHIFT AMPLIFIER, UNEQUAL PAIR
XPA1   ad    in    s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB1   bd    lb    s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB2   bd    lb    s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB3   bd    lb    s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XPB4   bd    lb    s     VDD  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
* BIAS
XMT    s     bp    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=2
XBP    bp    bp    VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XBM    bp    ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=1
XBN    ibias ibias VSS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=1
* OUTPUT MIRRORS
XNDA   ad    ad    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=4
XNLA   lb    ad    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNDB   bd    bd    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNMB   c     bd    VSS   VSS  sg13_lv_nmos w=0.5u l=1u ng=1 m=4
XPDB   c     c     VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
XPLB   lb    c     VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 m=1
* INPUT CLAMP AND FEEDFORWARD
XCL    in    in    in    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCFF   in    lb    cap_cmim w=18.26u l=18.26u
.ends lc_pmirror_shift
