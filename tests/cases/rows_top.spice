.include rows_leaf.spice

* two copies of the leaf and the passives of the top
.subckt rows_top A B Y VDD VSS NBIAS
xfirst A mid NBIAS VDD VSS rows_leaf
xsecond mid Y NBIAS VDD VSS rows_leaf
XR1 Y b_end VSS rppd w=2u l=6.2u $ 800 ohm
XC1 b_end VSS cap_cmim w=23u l=23u
XISO1 mid VDD VSS isolbox w=14u l=42u
XMSW B NBIAS Vss VSS sg13_hv_nmos w=1u l=0.45u
.ends rows_top
