.subckt alap_vfollow Y XFB X GP GN CGP CGN DPX DNX VDD VSS NBIAS PBIAS NCAS PCAS BIAS_EN BIAS_ENB

* input pair, pmos for headroom at 1.0 V input
XMT tail PBIAS VDD VDD sg13_hv_pmos w=160u l=1u ng=40 $ 400 uA tail, 4u fingers like the pbias unit
XM1 f1 XFB tail tail sg13_hv_pmos w=85u l=0.5u ng=10 $ feedback side, 2.4 uA/um; longer costs the falling step more than it gains in offset
* 85 um, not 100: the wider pair lifted the follower's gain above 1 near 150 MHz at ss_hot, which the model's single pole can't take
XM2 f2 Y tail tail sg13_hv_pmos w=85u l=0.5u ng=10 $ output side

* folded cascode
XMS1 f1 NBIAS VSS VSS sg13_hv_nmos w=144u l=2u ng=30 $ 330 uA, l=2u halves their share of the offset; 130 uA left keeps the fold poles fast against the drawn wiring
XMS2 f2 NBIAS VSS VSS sg13_hv_nmos w=144u l=2u ng=30
XMC1 n1 NCAS f1 VSS sg13_hv_nmos w=80u l=0.5u ng=8 $ 130 uA at 1.6 uA/um, the ncas density; wide for a low vdsat under GN
XMC2 GN NCAS f2 VSS sg13_hv_nmos w=80u l=0.5u ng=8
XMP1 e1 p1 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 $ low-voltage cascode mirror, short for a low vdsat with the gate area of 30/0.75
XMP2 e2 p1 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4
XMPC1 p1 PCAS e1 VDD sg13_hv_pmos w=80u l=0.5u ng=8 $ 1.6 uA/um, the pcas density
XMPC2 GP PCAS e2 VDD sg13_hv_pmos w=80u l=0.5u ng=8

* class-ab control, output branch and the mirror branch
XMA GN vabp GP VDD sg13_hv_pmos w=40u l=0.5u ng=4 $ about 65 uA each at rest; wide, so GP follows GN closely above the follower's crossing
XMB GP vabn GN VSS sg13_hv_nmos w=20u l=0.5u ng=2 $ half of ma for the nmos mobility
XMB1 p1 vabn n1 VSS sg13_hv_nmos w=20u l=0.5u ng=2 $ as mb for the whole branch current, so n1 sits about 55 mV below GN; wider slows the mirror path into GP
* no pmos twin of ma here: p1 sits above GP, and one took the whole current in triode

* class-ab references
XMRP1 rp1 rp1 VDD VDD sg13_hv_pmos w=9.2u l=1u ng=2 $ MP_X/8.7, for about 250 uA at rest; more gm_o steadies the follower's phase, but MP_X keeps 100 mV at ss_hot only up to about 270 uA
XMRP2 vabp vabp rp1 VDD sg13_hv_pmos w=20u l=0.5u ng=2 $ MA/2
XMRPS vabp NBIAS VSS VSS sg13_hv_nmos w=6u l=1u ng=3 $ 30 uA
XMRN1 rn1 rn1 VSS VSS sg13_hv_nmos w=7.4u l=1u ng=2 $ MN_X/8.7
XMRN2 vabn vabn rn1 VSS sg13_hv_nmos w=10u l=0.5u $ MB/2
XMRNS vabn PBIAS VDD VDD sg13_hv_pmos w=12u l=1u ng=3 $ 30 uA

* class-ab output, cascoded like the copies in the current followers
XMPX DPX GP VDD VDD sg13_hv_pmos w=80u l=1u ng=16 $ MP_X, about 250 uA at rest at tt; 80 um so its vsg leaves room for the mirror and cascode above GP
XMPCX X CGP DPX VDD sg13_hv_pmos w=80u l=0.5u ng=8 $ equal to the copy's cascode, so dpx tracks dpz
XMNCX X CGN DNX VSS sg13_hv_nmos w=80u l=0.5u ng=8 $ equal to the copy's cascode, so dnx tracks dnz
XMNX DNX GN VSS VSS sg13_hv_nmos w=64u l=1u ng=16 $ MN_X, same as its copy; 64 um raises GN over the fold sink and cascode at ff_hot

* miller compensation
* no nulling resistor: it raises the x impedance and costs the current-feedback loop more than the zero does
XCCN GN X cap_cmim w=40.4u l=40.4u $ 2.45 pF, sets the follower's crossing near 90 MHz, where its own lag keeps the y-to-x gain flat
* none from GP to X: GP follows VDD and X does not, and the ripple current through such a capacitor reaches the pad as i times rf

* power-down
XSP1 GP BIAS_EN VDD VDD sg13_hv_pmos w=2u l=0.5u $ small, off while active
XSP2 p1 BIAS_EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XSP3 vabp BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XSN1 GN BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ nmos half the pmos width for the same pull
XSN2 vabn BIAS_ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends alap_vfollow
