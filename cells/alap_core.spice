.include alap_vfollow.spice
.include alap_rgc_n.spice
.include alap_rgc_p.spice

* loop breaks come out in pairs, joined one level up: XFB and X close the follower loop,
* each booster output B* drives the cascode gate C* of the same name
.subckt alap_core Y X XFB Z VDD VSS NBIAS PBIAS NCAS PCAS VRN VRP BIAS_EN BIAS_ENB
+ BNZ CNZ BNX CNX BPZ CPZ BPX CPX
xvf Y XFB X gp gn CPX CNX dpx dnx VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB alap_vfollow
xrn gn Z CNZ BNZ dnx BNX VRN VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB alap_rgc_n
xrp gp Z CPZ BPZ dpx BPX VRP VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB alap_rgc_p

* dominant pole of the current-feedback loop
XRZ Z zc VSS rppd w=2u l=5.6u $ 725 ohm, a zero near 220 MHz for phase at the crossing, below the lowest rf so the loop gain still falls
XCZ zc VSS cap_cmim w=25.7u l=25.7u $ 1.0 pF, sets the current-feedback crossing near 120 MHz at tt
.ends alap_core
