.subckt alap_bias IBIAS VDD VSS BIAS_EN BIAS_ENB WAKE WAKEB NBIAS PBIAS NCAS PCAS VRN VRP

* soft wake edges
* the clamps open over a few ns, so their charge goes back to the replicas rather than into the lines
XRW1 WAKE wake_soft VSS rhigh w=0.5u l=37u $ 100 kohm, about 5 ns with the clamp gates
XRW2 WAKEB wakeb_soft VSS rhigh w=0.5u l=37u $ as xrw1

* reference diode
XM1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=5 $ 5 uA/um in 2 um fingers, as the loads use

* nbias join
XM2 IBIAS BIAS_EN nbias_join VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ about 1 ns with the 1.5 pF line
XM3 nbias_join wakeb_soft NBIAS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ same as the clamp, so their charge cancels
XM4 NBIAS BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ pull-down, empties the line in tens of ns

* pbias
XM5 pbias_sink IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 $ 20 uA
XM6 PBIAS BIAS_ENB pbias_sink VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ drain side, so no degeneration
XM7 PBIAS PBIAS VDD VDD sg13_hv_pmos w=8.6u l=1u ng=2 $ 2.5 uA/um, widened for the sink's 8% at 2.2 V vds
XM8 PBIAS BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ pull-up

* ncas
XM9 NCAS PBIAS VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ 20 uA
XM10 NCAS NCAS ncas_source VSS sg13_hv_nmos w=2u l=0.5u ng=1 $ 10 uA/um, about six times the cascodes' density
* the cascodes' sources then sit xr1's drop plus a vgs difference that grows with their vdsat, and only
* the smaller first part follows rppd's corner; the sinks and the cascodes keep 100 mV at ff with either passives
XR1 ncas_source VSS VSS rppd w=1u l=60u $ 0.3 V at 20 uA
XM11 NCAS BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ pull-down

* pcas
XR2 VDD pcas_source VSS rppd w=1u l=35u $ 0.2 V at the sink's 21.6 uA
XM12 PCAS PCAS pcas_source VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ 10.8 uA/um, as xm10; well on vdd
XM13 pcas_sink IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 $ 20 uA
XM14 pcas_sink BIAS_EN PCAS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drain side
XM15 PCAS BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ pull-up

* vrn and vrp divider
XR3 VDD VRP VSS rppd w=1u l=62.5u $ vrp 0.147 vdd below VDD, for 100 mV of margin on MP_X at ss_hot
XR4 VRP divider_upper VSS rppd w=1u l=150u $ three units
XM16 divider_upper BIAS_EN divider_lower VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ opens the string in power-down
XM17 divider_upper BIAS_ENB divider_lower VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ under 1% of the string
XR5 divider_lower VRN VSS rppd w=1u l=150u $ three units
XR6 VRN VSS VSS rppd w=1u l=62.5u $ as xr3

* replica gate line
XM18 IBIAS wake_soft ibias_copy VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ charges the replica gates in about 1 ns
XM19 ibias_copy wakeb_late VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ late and weak, so the replicas fade only after the clamps are open

* pbias replica
XM20 pbias_copy ibias_copy VSS VSS sg13_hv_nmos w=32u l=1u ng=16 $ 8x the pbias sink
XM21 pbias_copy pbias_copy VDD VDD sg13_hv_pmos w=68.8u l=1u ng=16 $ 8x the pbias diode
XM22 pbias_copy wake_late VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 $ parks the replica sources off, late so it never pulls a line through a closing clamp
XM23 pbias_copy wakeb_soft PBIAS VDD sg13_hv_pmos w=8u l=0.4u ng=2 $ clamp, near the replica's 1/gm
XM24 PBIAS wake_soft PBIAS VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ half the clamp, cancels its charge

* nbias replica
XM25 nbias_copy pbias_copy VDD VDD sg13_hv_pmos w=79u l=1u ng=20 $ 200 uA, less 1.5% for its vds of 2.4 V
XM26 nbias_copy nbias_copy VSS VSS sg13_hv_nmos w=40u l=1u ng=20 $ 4x the reference diode
XM27 nbias_copy wakeb_late VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ weak pull-down, late as xm22
XM28 nbias_copy wake_soft NBIAS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ clamp, same as xm3

* ncas replica
XM29 ncas_copy pbias_copy VDD VDD sg13_hv_pmos w=32u l=1u ng=8 $ 4x
XM30 ncas_copy ncas_copy ncas_copy_source VSS sg13_hv_nmos w=8u l=0.5u ng=4 $ 4x
XR7 ncas_copy_source VSS VSS rppd w=1u l=60u $ four of the generator unit
XR8 ncas_copy_source VSS VSS rppd w=1u l=60u $ as xr7
XR9 ncas_copy_source VSS VSS rppd w=1u l=60u $ as xr7
XR10 ncas_copy_source VSS VSS rppd w=1u l=60u $ as xr7
XM31 ncas_copy wakeb_late VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ weak pull-down, late as xm22
XM32 ncas_copy wake_soft NCAS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ clamp, its charge offsets the p half
XM33 ncas_copy wakeb_soft NCAS VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ clamp, p half

* pcas replica
XR11 VDD pcas_copy_source VSS rppd w=1u l=35u $ four of the generator unit
XR12 VDD pcas_copy_source VSS rppd w=1u l=35u $ as xr11
XR13 VDD pcas_copy_source VSS rppd w=1u l=35u $ as xr11
XR14 VDD pcas_copy_source VSS rppd w=1u l=35u $ as xr11
XM34 pcas_copy pcas_copy pcas_copy_source VDD sg13_hv_pmos w=8u l=0.5u ng=4 $ 4x
XM35 pcas_copy ibias_copy VSS VSS sg13_hv_nmos w=16u l=1u ng=8 $ 4x
XM36 pcas_copy wake_late VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 $ weak pull-up, late as xm22
XM37 pcas_copy wake_soft PCAS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ clamp, its charge offsets the p half
XM38 pcas_copy wakeb_soft PCAS VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ clamp, p half

* late wake for the replicas' parking devices
XM39 wake_late wakeb_soft VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ fast on
XM40 wake_late wakeb_soft VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ slow off, after the clamps
XM41 wakeb_late wake_soft VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast on
XM42 wakeb_late wake_soft VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 $ slow off, after the clamps

* divider replica
XR15 VDD vrp_copy VSS rppd w=4u l=62.5u $ 4x the divider, same ratio
XR16 vrp_copy copy_upper VSS rppd w=4u l=150u $ 4x
XM43 copy_upper wake_late copy_lower VSS sg13_hv_nmos w=8u l=0.45u ng=4 $ 4x
XM44 copy_upper wakeb_late copy_lower VDD sg13_hv_pmos w=16u l=0.4u ng=4 $ 4x
XR17 copy_lower vrn_copy VSS rppd w=4u l=150u $ 4x
XR18 vrn_copy VSS VSS rppd w=4u l=62.5u $ 4x
XM45 vrp_copy wakeb_soft VRP VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ clamp, small for the 0.5 pF line
XM46 VRP wake_soft VRP VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ half the clamp
XM47 vrn_copy wake_soft VRN VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ clamp, small for the 0.5 pF line
XM48 VRN wakeb_soft VRN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ half the clamp

* line decoupling
* the sinks' drains couple into nbias during a step, and the clamps' release kicks both lines
XCD1 NBIAS VSS cap_cmim w=36u l=36u $ 2 pF, holds nbias to its rail
XCD2 PBIAS VDD cap_cmim w=36u l=36u $ 2 pF, holds pbias to VDD, which also helps supply rejection
.ends
