.subckt alap_insel PROBE Y VDD VSS SEL_PROBE SEL_PROBEB SEL_TAP SEL_TAPB DIV_EN BIAS_ENB

* probe switch
XM1 PROBE SEL_PROBE Y VSS sg13_hv_nmos w=30u l=0.45u ng=6 $ 90 ohm at ss_cold, widest pole
XM2 PROBE SEL_PROBEB Y VDD sg13_hv_pmos w=2u l=0.4u $ barely conducts below 1.3 V, kept small

* tap switch
XM3 tap SEL_TAP Y VSS sg13_hv_nmos w=2u l=0.45u $ static, sees 15 kohm of divider
XM4 tap SEL_TAPB Y VDD sg13_hv_pmos w=2u l=0.4u $ as xm3

* divider, 7 of 20 equal units below the tap
XR1 VDD top1 VSS rppd w=4u l=50.65u $ 3.3 kohm, 0.11% sigma per unit
XR2 top1 top2 VSS rppd w=4u l=50.65u
XR3 top2 top3 VSS rppd w=4u l=50.65u
XR4 top3 top4 VSS rppd w=4u l=50.65u
XR5 top4 top5 VSS rppd w=4u l=50.65u
XR6 top5 top6 VSS rppd w=4u l=50.65u
XR7 top6 top7 VSS rppd w=4u l=50.65u
XR8 top7 top8 VSS rppd w=4u l=50.65u
XR9 top8 top9 VSS rppd w=4u l=50.65u
XR10 top9 top10 VSS rppd w=4u l=50.65u
XR11 top10 top11 VSS rppd w=4u l=50.65u
XR12 top11 top12 VSS rppd w=4u l=50.65u
XR13 top12 tap VSS rppd w=4u l=50.65u
XR14 tap bottom1 VSS rppd w=4u l=50.65u
XR15 bottom1 bottom2 VSS rppd w=4u l=50.65u
XR16 bottom2 bottom3 VSS rppd w=4u l=50.65u
XR17 bottom3 bottom4 VSS rppd w=4u l=50.65u
XR18 bottom4 bottom5 VSS rppd w=4u l=50.65u
XR19 bottom5 bottom6 VSS rppd w=4u l=50.65u
XR20 bottom6 foot VSS rppd w=4u l=50.65u

* the foot switch raises the tap by about 0.03 mV per ohm
XM5 foot DIV_EN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 $ 25 ohm at ss_hot

* power-down hold
XM6 Y BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum, every selector is off while it conducts

.ends alap_insel
