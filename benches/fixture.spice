* supplies, ramped from supply_from times their level where a bench powers up
.param supply_from=1 supply_rise=1n
vdd vdd 0 pwl(0 {vdd*supply_from} {supply_rise} {vdd})
* core_off is when the core supply is removed, never unless a bench sets it
.param core_off=1
vcore vdd_core 0 pwl(0 {vdd_core*supply_from} {supply_rise} {vdd_core} {core_off} {vdd_core} {core_off + 100n} 0)

* references and load
vref vref_src 0 {0.75 + 0}
rref vref_src vref 2
iref 0 ibias 50u
rshunt ibias 0 10meg
cload out 0 2p
rload out term 1k
vterm term 0 {1.5 + 0}

* probe source impedance
rsrc probe_src probe 100
