.subckt alap_diamond Z OUT VDD VSS NBIAS PBIAS BIAS_EN BIAS_ENB

* input followers
XM1 VDD Z pgate pgate sg13_hv_nmos w=80u l=0.45u ng=8 $ 3.75 uA/um for low vgs
XISO1 pgate VDD VSS isolbox w=17.7u l=18.8u $ drawn p-well around xm1 and its ring
XM2 VSS Z ngate ngate sg13_hv_pmos w=160u l=0.4u ng=16 $ 1.9 uA/um, density of xm6
XM3 pgate NBIAS VSS VSS sg13_hv_nmos w=60u l=1u ng=30 $ 300 uA, 2u fingers as the nbias unit
XM4 ngate PBIAS VDD VDD sg13_hv_pmos w=120u l=1u ng=30 $ 300 uA, 4u fingers as the pbias unit

* output followers
XM5 VDD ngate OUT OUT sg13_hv_nmos w=300u l=0.45u ng=30 $ 3.75x xm1, 1 mA with no load current
XISO2 OUT VDD VSS isolbox w=17.7u l=41.46u $ drawn p-well around xm5, 0.42 pF on OUT at rest
XM6 VSS pgate OUT OUT sg13_hv_pmos w=600u l=0.4u ng=60 $ 3.75x xm2

* power-down
XM7 ngate BIAS_ENB VSS VSS sg13_hv_nmos w=2u l=0.45u $ holds the output gates off against leakage at ff_hot
XM8 pgate BIAS_EN VDD VDD sg13_hv_pmos w=2u l=0.4u

.ends alap_diamond
