.subckt vco_amp outp outn iref itail vdd vss

* SET CURRENT
XMN0 iref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; weak inversion at 50 uA, sets the rectifier bias
XMN1 set iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 50 uA
XMP1 set set vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; mirror input
XMP2 itail set vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; 6 x, full tail near 8 mA through the tank's 32 x mirror for start-up gain at ss and 125 C

* RECTIFIER
* Rectified current is taken straight from the tail reference, so the swing sets the tail.
* The tail gate carries no filter capacitor. The swing grows by e in about 0.1 ns at ff and
* -40 C, and a 1 pF filter let it overshoot to 1.14 V, so the tail mirror's own gate capacitance
* is left as the only filter and the 2f ripple on it is accepted.
XCRp outp rectp cap_cmim w=6u l=6u
XRRp rectp iref vss rppd w=0.5u l=38u ; 20 kohm
XMRp itail rectp vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; holds 0.8 V peak differential at tt and ff
XCRn outn rectn cap_cmim w=6u l=6u
XRRn rectn iref vss rppd w=0.5u l=38u ; 20 kohm
XMRn itail rectn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; holds 0.8 V peak differential at tt and ff

* WIRE LOADS
Cw_set set vss 5f
Cw_itail itail vss 10f
.ends
