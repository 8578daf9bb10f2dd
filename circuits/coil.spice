.subckt coil ct outp outn vdd vss

* WINDINGS
Lp outp windp 0.3333n ; half winding, 2 x 0.3333 nH x (1 + k) = 1.0 nH differential
Ln windn outn 0.3333n ; dot at the centre-tap end, so differential current aids
Kpn Lp Ln 0.5 ; coupling of the two halves of a symmetric coil
Rp windp ct 1.59 tc1=3e-3 ; top metal, Q 11 at 6.15 GHz and 27 C
Rn windn ct 1.59 tc1=3e-3 ; top metal, Q 11 at 6.15 GHz and 27 C

* OXIDE AND SUBSTRATE
Coxp outp subp 25f ; oxide under half the coil
Rsubp subp vss 400 ; substrate spreading resistance
Coxn outn subn 25f ; oxide under half the coil
Rsubn subn vss 400 ; substrate spreading resistance
Cturn outp outn 4f ; interwinding capacitance
.ends
