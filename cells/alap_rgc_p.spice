.subckt alap_rgc_p GP Z CG BOOST DX BOOSTX VRP VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB

* copy of MP_X and its cascode
XMPZ dpz GP VDD VDD sg13_hv_pmos w=80u l=1u ng=16 $ 1:1 copy of MP_X, same l
XMPCZ Z CG dpz VDD sg13_hv_pmos w=80u l=0.5u ng=8 $ same as the x-side cascode

* copy booster, nmos-input folded cascode holding dpz at VRP
XBT bt NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 $ 20 uA tail
XB1 bf2 dpz bt VSS sg13_hv_nmos w=5u l=1u $ sense on the output side, so it inverts; small gm keeps the loop near 140 MHz
XB2 bf1 VRP bt VSS sg13_hv_nmos w=5u l=1u
XBS1 bf1 PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ 20 uA, 10 uA left for the cascode
XBS2 bf2 PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2
XBC1 bm PCAS bf1 VDD sg13_hv_pmos w=5u l=0.5u $ 1.8 uA/um, the pcas density
XBC2 BOOST PCAS bf2 VDD sg13_hv_pmos w=5u l=0.5u
XBN1 be1 bm VSS VSS sg13_hv_nmos w=2u l=1u $ 10 uA low-voltage cascode mirror
XBN2 be2 bm VSS VSS sg13_hv_nmos w=2u l=1u
XBNC1 bm NCAS be1 VSS sg13_hv_nmos w=5u l=0.5u $ 1.8 uA/um, the ncas density
XBNC2 BOOST NCAS be2 VSS sg13_hv_nmos w=5u l=0.5u

* x-side booster, the same stage holding MP_X's drain at VRP
XXT xt NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 $ as xbt
XX1 xf2 DX xt VSS sg13_hv_nmos w=5u l=1u $ as xb1
XX2 xf1 VRP xt VSS sg13_hv_nmos w=5u l=1u
XXS1 xf1 PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ as xbs1
XXS2 xf2 PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2
XXC1 xm PCAS xf1 VDD sg13_hv_pmos w=5u l=0.5u $ as xbc1
XXC2 BOOSTX PCAS xf2 VDD sg13_hv_pmos w=5u l=0.5u
XXN1 xe1 xm VSS VSS sg13_hv_nmos w=2u l=1u $ as xbn1
XXN2 xe2 xm VSS VSS sg13_hv_nmos w=2u l=1u
XXNC1 xm NCAS xe1 VSS sg13_hv_nmos w=5u l=0.5u $ as xbnc1
XXNC2 BOOSTX NCAS xe2 VSS sg13_hv_nmos w=5u l=0.5u

* vrp held to VDD above a few MHz
* the divider alone leaves vrp on its gate load to VSS, and at 100 MHz it carried half the ripple, which the two boosters answered unequally
XCR VRP VDD cap_cmim w=18u l=18u $ 0.5 pF

* power-down
XSP1 BOOST BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.5u $ minimum, off while active
XSP2 BOOSTX BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XSN1 bm BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XSN2 xm BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends alap_rgc_p
