.subckt alap_rgc_n GN Z CG BOOST DX BOOSTX VRN VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB

* copy of MN_X and its cascode
XMNZ dnz GN VSS VSS sg13_hv_nmos w=64u l=1u ng=16 $ 1:1 copy of MN_X, same l
XMNCZ Z CG dnz VSS sg13_hv_nmos w=80u l=0.5u ng=8 $ same as the x-side cascode

* copy booster, pmos-input folded cascode holding dnz at VRN
XBT bt PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ 20 uA tail
XB1 bf2 dnz bt bt sg13_hv_pmos w=5u l=1u $ sense on the output side, so it inverts; small gm keeps the loop near 100 MHz
XB2 bf1 VRN bt bt sg13_hv_pmos w=5u l=1u
XBS1 bf1 NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 $ 20 uA, 10 uA left for the cascode
XBS2 bf2 NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XBC1 bm NCAS bf1 VSS sg13_hv_nmos w=5u l=0.5u $ 1.8 uA/um, the ncas density
XBC2 BOOST NCAS bf2 VSS sg13_hv_nmos w=5u l=0.5u
XBP1 be1 bm VDD VDD sg13_hv_pmos w=4u l=1u $ 10 uA low-voltage cascode mirror
XBP2 be2 bm VDD VDD sg13_hv_pmos w=4u l=1u
XBPC1 bm PCAS be1 VDD sg13_hv_pmos w=5u l=0.5u $ 1.8 uA/um, the pcas density
XBPC2 BOOST PCAS be2 VDD sg13_hv_pmos w=5u l=0.5u

* x-side booster, the same stage holding MN_X's drain at VRN
XXT xt PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ as xbt
XX1 xf2 DX xt xt sg13_hv_pmos w=5u l=1u $ as xb1
XX2 xf1 VRN xt xt sg13_hv_pmos w=5u l=1u
XXS1 xf1 NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 $ as xbs1
XXS2 xf2 NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XXC1 xm NCAS xf1 VSS sg13_hv_nmos w=5u l=0.5u $ as xbc1
XXC2 BOOSTX NCAS xf2 VSS sg13_hv_nmos w=5u l=0.5u
XXP1 xe1 xm VDD VDD sg13_hv_pmos w=4u l=1u $ as xbp1
XXP2 xe2 xm VDD VDD sg13_hv_pmos w=4u l=1u
XXPC1 xm PCAS xe1 VDD sg13_hv_pmos w=5u l=0.5u $ as xbpc1
XXPC2 BOOSTX PCAS xe2 VDD sg13_hv_pmos w=5u l=0.5u

* power-down
XSN1 BOOST BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum, off while active
XSN2 Z BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ z drives the diamond's gates
XSN3 BOOSTX BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XSP1 bm BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XSP2 xm BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends alap_rgc_n
