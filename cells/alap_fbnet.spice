.subckt alap_fbnet OUT X VREF VSS

* rf, out to x
XR1 OUT f1 VSS rsil w=4u l=70.5u $ 125 ohm with both heads, 0.08% sigma
XR2 f1 f2 VSS rsil w=4u l=70.5u
XR3 f2 f3 VSS rsil w=4u l=70.5u
XR4 f3 f4 VSS rsil w=4u l=70.5u
XR5 f4 f5 VSS rsil w=4u l=70.5u
XR6 f5 f6 VSS rsil w=4u l=70.5u
XR7 f6 f7 VSS rsil w=4u l=70.5u
XR8 f7 X VSS rsil w=4u l=70.5u

* rg, x to vref
XR9 X g1 VSS rsil w=4u l=70.5u
XR10 g1 g2 VSS rsil w=4u l=70.5u
XR11 g2 g3 VSS rsil w=4u l=70.5u
XR12 g3 g4 VSS rsil w=4u l=70.5u
XR13 g4 g5 VSS rsil w=4u l=70.5u
XR14 g5 g6 VSS rsil w=4u l=70.5u
XR15 g6 g7 VSS rsil w=4u l=70.5u
XR16 g7 VREF VSS rsil w=4u l=70.5u

.ends alap_fbnet
