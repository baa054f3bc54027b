.subckt rows_leaf IN OUT BIAS VDD VSS
XMT tail BIAS VDD VDD sg13_hv_pmos w=40u l=1u ng=4 $ four 10u fingers
XM1 OUT IN tail tail sg13_hv_pmos w=25u
+ l=0.5u
XMS OUT BIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=3
XCW1 OUT VSS cparasitic c=5f
.ends rows_leaf
