.subckt mmd_cml23 inp inn p modin modout outp outn ibias vdd vss

* BIAS
XM1 ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit of the tail mirror
* Vref sits half a swing below vdd, taken as the mean of the two output phases.
XRr1 outp vref vss rppd w=0.5u l=80u ; 40 kohm, light load on the outputs
XRr2 outn vref vss rppd w=0.5u l=80u
XCr vref vss cap_cmim w=6u l=6u ; filters the 1.5 GHz ripple

* CLOCK COUPLING
* The clock gates sit at 0.86 vdd, above the common mode of the divider outputs, so narrow
* clock devices carry the tail and the divider sees a light load.
XRv1 vdd vck vss rppd w=0.5u l=10u
XRv2 vck vss vss rppd w=0.5u l=62u
XCv vck vss cap_cmim w=6u l=6u
XCkp inp ckp cap_cmim w=7u l=7u ; three times the clock gates
XCkn inn ckn cap_cmim w=7u l=7u
XRkp vck ckp vss rppd w=0.5u l=40u
XRkn vck ckn vss rppd w=0.5u l=40u

* PRESCALER MASTER, D = NOR(Q1, Q2)
* A single level against vref forms the NOR, because a second series level does not fit at 1.14 V.
XRap vdd ap vss rppd w=1.0u l=4.0u ; swing I*R near 0.45 V
XRan vdd an vss rppd w=1.0u l=4.0u
XMa1 an outp sta vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; steers the tail with a quarter swing over vref
XMa2 an modout sta vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMa9 ap vref sta vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMa3 an ap sha vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMa4 ap an sha vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMa5 sta ckn tla vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; narrow, its gate sits high
XMa6 sha ckp tla vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMa7 tla ibias vss vss sg13_lv_nmos w=18u l=0.26u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u ; 9 units of the bias diode

* PRESCALER SLAVE
XRbp vdd outp vss rppd w=1.0u l=4.0u ; swing I*R near 0.45 V
XRbn vdd outn vss rppd w=1.0u l=4.0u
XMb1 outp ap stb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMb2 outn an stb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMb3 outn outp shb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMb4 outp outn shb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMb5 stb ckp tlb vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; narrow, its gate sits high
XMb6 shb ckn tlb vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMb7 tlb ibias vss vss sg13_lv_nmos w=18u l=0.26u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u ; 9 units of the bias diode

* END-OF-CYCLE MASTER, D = Q1
XRcp vdd cp vss rppd w=1.0u l=4.0u ; swing I*R near 0.45 V
XRcn vdd cn vss rppd w=1.0u l=4.0u
XMc1 cn outp stc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMc2 cp outn stc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMc3 cn cp shc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMc4 cp cn shc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMc5 stc ckn tlc vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; narrow, its gate sits high
XMc6 shc ckp tlc vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMc7 tlc ibias vss vss sg13_lv_nmos w=18u l=0.26u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u ; 9 units of the bias diode

* END-OF-CYCLE SLAVE, Q2 = c modin p
* modin is taken in the slave, half an input period later than in the master, because it
* comes from the next cell through a converter and a TSPC flop. p is taken here too, rather
* than in the NOR, where a switch drop would eat the margin over vref, so modout carries p.
* That is harmless because the first cell has no cell before it.
XRdp vdd modout vss rppd w=1.0u l=4.0u ; swing I*R near 0.45 V
XRdn vdd q2n vss rppd w=1.0u l=4.0u
XMd1 q2n cp swd vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMd8 swd modin swp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; switch, small drop at the tail current
XMd9 swp p std vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMd2 modout cn std vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMd3 q2n modout shd vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMd4 modout q2n shd vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMd5 std ckp tld vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; narrow, its gate sits high
XMd6 shd ckn tld vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMd7 tld ibias vss vss sg13_lv_nmos w=18u l=0.26u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u ; 9 units of the bias diode

* WIRE LOADS
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_modout modout vss 3f
Cw_q2n q2n vss 3f
.ends mmd_cml23
