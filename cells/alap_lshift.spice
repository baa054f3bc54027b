.subckt alap_lshift IN OUT OUTB VDD VDD_CORE VSS

* input inverter
XMI1 inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lv: full drive at 1.08 v, where hv has 0.4 v overdrive
XMI2 inb IN VDD_CORE VDD_CORE sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x nmos for mobility

* latch
XMN1 xb IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 3x mp1 current at ss_cold with 1.08 v gate
XMN2 x inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as mn1
XMP1 xb x VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 $ long l keeps the ratio to mn1 over corners
XMP2 x xb VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 $ as mp1

* power-down default
* with VDD_CORE absent both pull-downs are off, and mw1 raises xb, which turns mw2 on and
* drops x. the pull-down is gated by xb rather than tied on, because a gate on VDD would
* couple x up on a fast VDD ramp and would draw current while IN is high.
XMW1 xb VSS VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1 $ always on, 1.5 uA against mn1 while IN is high
XMW2 x xb VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 $ below mp2 (27 against 43 uA at tt), conducts only while xb is high
XMC1 VDD xb VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ mos cap, about 18 ff, keeps xb with VDD on a fast ramp

* outputs
XMO1 OUT xb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ 50 ff load in under 1 ns
XMO2 OUT xb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ about equal rise and fall
XMO3 OUTB x VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ as mo1
XMO4 OUTB x VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ as mo2

.ends alap_lshift
