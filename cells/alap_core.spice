.include alap_vfollow.spice
.include alap_rgc_n.spice
.include alap_rgc_p.spice

.subckt alap_core Y X Z VDD VSS NBIAS PBIAS NCAS PCAS VRN VRP BIAS_EN BIAS_ENB
xvf Y X X gp gn cgp cgn VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB alap_vfollow
xrn gn Z cgn cgn VRN VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB alap_rgc_n
xrp gp Z cgp cgp VRP VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB alap_rgc_p
.ends alap_core
