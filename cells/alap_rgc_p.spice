.subckt alap_rgc_p GP Z CG BOOST VRP VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB

* copy of MP_X and its cascode
XMPZ dpz GP VDD VDD sg13_hv_pmos w=80u l=0.5u ng=8 $ 1:1 copy of MP_X, same l
XMPCZ Z CG dpz VDD sg13_hv_pmos w=80u l=0.5u ng=8 $ same as the x-side cascode

* booster, nmos-input folded cascode holding dpz at VRP
XBT bt NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 $ 20 uA tail
XB1 bf2 dpz bt VSS sg13_hv_nmos w=10u l=0.5u $ sense on the output side, so it inverts
XB2 bf1 VRP bt VSS sg13_hv_nmos w=10u l=0.5u
XBS1 bf1 PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ 20 uA, 10 uA left for the cascode
XBS2 bf2 PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2
XBC1 bm PCAS bf1 VDD sg13_hv_pmos w=4u l=0.5u $ 2.5 uA/um, the pcas density
XBC2 BOOST PCAS bf2 VDD sg13_hv_pmos w=4u l=0.5u
XBN1 be1 bm VSS VSS sg13_hv_nmos w=2u l=1u $ 10 uA low-voltage cascode mirror
XBN2 be2 bm VSS VSS sg13_hv_nmos w=2u l=1u
XBNC1 bm NCAS be1 VSS sg13_hv_nmos w=2u l=0.5u $ 5 uA/um, the ncas density
XBNC2 BOOST NCAS be2 VSS sg13_hv_nmos w=2u l=0.5u

* power-down
XSP1 BOOST BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.5u $ minimum, off while active
XSN1 bm BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

* wire loads
XCW1 dpz VSS cparasitic c=5f
XCW2 BOOST VSS cparasitic c=5f
.ends alap_rgc_p
