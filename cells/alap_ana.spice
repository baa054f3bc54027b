.include alap_macro.spice

* the closed macro that a chip places: the drawn straps join each pair of alap_macro's open pins
.subckt alap_ana PROBE VREF IBIAS OUT VDD VDD_CORE VSS BIAS_EN_C WAKE_C SEL_PROBE_C SEL_TAP_C DIV_EN_C
xmac PROBE VREF IBIAS OUT VDD VDD_CORE VSS BIAS_EN_C WAKE_C SEL_PROBE_C SEL_TAP_C DIV_EN_C x x x OUT z z bnz bnz bnx bnx bpz bpz bpx bpx alap_macro
.ends alap_ana
