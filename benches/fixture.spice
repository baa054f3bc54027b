* supplies
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* references and load
vref vref_src 0 {0.75 + 0}
rref vref_src vref 1
iref 0 ibias 50u
rshunt ibias 0 10meg
cload out 0 2p
rload out term 1k
vterm term 0 {1.5 + 0}

* probe source impedance
rsrc probe_src probe 100
