.include alap_core.spice
.include alap_bias.spice
.include alap_insel.spice
.include alap_diamond.spice
.include alap_fbnet.spice
.include alap_lshift.spice

* the drawn analog macro with every net that a bench cuts or drives brought out, joined in alap_ana:
* X, XFB and FBX (the feedback network's X end), OUT and FBOUT (rf's pad end), Z and ZD (the diamond's input),
* and each booster output B* with the cascode gate C* of the same name
.subckt alap_macro PROBE VREF IBIAS OUT VDD VDD_CORE VSS BIAS_EN_C WAKE_C SEL_PROBE_C SEL_TAP_C DIV_EN_C
+ X XFB FBX FBOUT Z ZD BNZ CNZ BNX CNX BPZ CPZ BPX CPX

* level shifters
xls1 BIAS_EN_C bias_en bias_enb VDD VDD_CORE VSS alap_lshift
xls2 WAKE_C wake wakeb VDD VDD_CORE VSS alap_lshift
xls3 SEL_PROBE_C sel_probe sel_probeb VDD VDD_CORE VSS alap_lshift
xls4 SEL_TAP_C sel_tap sel_tapb VDD VDD_CORE VSS alap_lshift
xls5 DIV_EN_C div_en div_enb VDD VDD_CORE VSS alap_lshift

* signal path
xbias IBIAS VDD VSS bias_en bias_enb wake wakeb nbias pbias ncas pcas vrn vrp alap_bias
xinsel PROBE y VDD VSS sel_probe sel_probeb sel_tap sel_tapb div_en bias_enb alap_insel
xcore y X XFB Z VDD VSS nbias pbias ncas pcas vrn vrp bias_en bias_enb BNZ CNZ BNX CNX BPZ CPZ BPX CPX alap_core
xdia ZD OUT VDD VSS nbias pbias bias_en bias_enb alap_diamond
xfb FBOUT FBX VREF VSS alap_fbnet
.ends alap_macro
