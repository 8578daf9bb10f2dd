.subckt mmd_cml23 inp inn p modin modout outp outn ibias vdd vss

* BIAS
* The clock sits low, so the clock pairs reach the edge of saturation at their peaks and the
* latch tails sit near 0.1 V in triode. The tails' mirror unit therefore takes its current
* through a replica of a clock device whose gate is at the clock's common mode, so the unit's
* drain sits where the tails' drains do. The clock buffer's tail keeps the plain unit, because
* its current sets the clock's common mode and a replica would feed back on it.
XM1 ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit of the clock buffer's mirror, 50 uA
XMu pb ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp1 pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; long, so the copy holds 50 uA whatever the replica's drain
XMp2 ibl pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRc1 ckp vck vss rppd w=0.5u l=40u ; 20 kohm, light load on the clock
XRc2 ckn vck vss rppd w=0.5u l=40u
XCv vck vss cap_cmim w=4u l=4u ; filters the 6 GHz ripple of the common mode
XMr ibl vck xr vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a clock device at the density of a balanced pair
XMl xr ibl vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit of the latch tails, 50 uA
* Vref sits half a swing below vdd, taken as the mean of the two output phases.
XRr1 outp vref vss rppd w=0.5u l=80u ; 40 kohm, light load on the outputs
XRr2 outn vref vss rppd w=0.5u l=80u
XCr vref vss cap_cmim w=6u l=6u ; filters the 1.5 GHz ripple

* CLOCK BUFFER
* The I buffer is DC-coupled to a pair of its own here. Its loads hang from a common-mode
* resistor, so the clock reaches the latches about 0.35 V below vdd at its peaks, and the I
* buffer and its Q dummy see two 8 um gates.
XMk1 ckn inp tk vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; small, it loads the I buffer and its Q dummy
XMk2 ckp inn tk vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMk3 tk ibias vss vss sg13_lv_nmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 16 units, 800 uA
XRk1 vtop ckp vss rppd w=1.0u l=2.2u ; about 0.4 V swing into the four clock gates at 3 GHz
XRk2 vtop ckn vss rppd w=1.0u l=2.2u
XRkc vdd vtop vss rppd w=2.0u l=3.4u ; common-mode shift of about 0.35 V at tt

* SWALLOW ENABLE
* en = modin p in CMOS, so the swallow leg of the end-of-cycle master has one switch. The stack
* node is held at vdd while p is low. Left floating it took about 0.9 V from enb while modin was
* high, and modin's falling edge then kicked it to -0.24 V, 1.5 V across XMg1 at ff.
XMg1 enb modin xg vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fast both ways, so en keeps the phase of modin
XMg2 xg p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; p is static, so only its width counts, against the stack's delay
XMg7 xg p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds xg only while p is low
XMg3 enb modin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds enb against the kicks of modin
XMg4 enb p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg5 en enb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMg6 en enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; drives the 8 um switch, the bypass and XCe
* The driven edges of modin, p and en overshot the rails by 60 to 80 mV at ff, through the
* Miller charge of the gates they drive. Capacitance on each node holds them inside, and on xg
* it takes up the charge of the p edges.
XCm modin vss cap_cmim w=2u l=2u ; about 6 fF, costs modin about 20 ps at ss
XCp p vss cap_cmim w=2u l=2u
XCe en vss cap_cmim w=2.5u l=2.5u ; about 9 fF
XCg xg vss cap_cmim w=4u l=4u ; about 24 fF

* PRESCALER MASTER, D = NOR(Q1, Q2)
XRap vdd ap vss rppd w=1.0u l=4u ; 1.1 kohm, swing I*R near 0.45 V
XRan vdd an vss rppd w=1.0u l=4u
XMa1 an outp sta vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; steers the tail with a quarter swing over vref
XMa2 an modout sta vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMa9 ap vref sta vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMa3 an ap sha vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMa4 ap an sha vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMa5 sta ckn tla vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 16 um: the low overdrive keeps the tail node off ground with the clock this low
XMa6 sha ckp tla vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMa7 tla ibl vss vss sg13_lv_nmos w=36u l=0.26u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; 9 units, about 500 uA at tt: the tails sit about 10 mV above the replica's drain, where a unit carries 11 % more

* PRESCALER SLAVE
XRbp vdd outp vss rppd w=1.0u l=4u ; 1.1 kohm, swing I*R near 0.45 V
XRbn vdd outn vss rppd w=1.0u l=4u
XMb1 outp ap stb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMb2 outn an stb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMb3 outn outp shb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMb4 outp outn shb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMb5 stb ckp tlb vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMb6 shb ckn tlb vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMb7 tlb ibl vss vss sg13_lv_nmos w=36u l=0.26u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u

* END-OF-CYCLE MASTER, D = Q1 en
* en is taken in the master, so it may move at any time except near the end of a master phase
* with Q1 high. A slave taking it stayed transparent to en while c was high and swallowed twice
* when en rose inside that phase at ss. With en low the bypass device carries the tail, so the
* leg's source node stays as high as on the other legs.
XRcp vdd cp vss rppd w=1.0u l=4u ; 1.1 kohm, swing I*R near 0.45 V
XRcn vdd cn vss rppd w=1.0u l=4u
XMc1 cn outp swc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMc8 swc en stc vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; full gate drive, about 40 mV at the tail current
XMc2 cp outn stc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMc9 cp enb stc vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; bypass with en low
XMc3 cn cp shc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMc4 cp cn shc vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMc5 stc ckn tlc vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMc6 shc ckp tlc vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMc7 tlc ibl vss vss sg13_lv_nmos w=36u l=0.26u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u

* END-OF-CYCLE SLAVE, Q2 = c
XRdp vdd modout vss rppd w=1.0u l=4u ; 1.1 kohm, swing I*R near 0.45 V
XRdn vdd q2n vss rppd w=1.0u l=4u
XMd1 q2n cp std vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMd2 modout cn std vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMd3 q2n modout shd vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; holds for half a 3 GHz period
XMd4 modout q2n shd vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMd5 std ckp tld vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMd6 shd ckn tld vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMd7 tld ibl vss vss sg13_lv_nmos w=36u l=0.26u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u

* WIRE LOADS
Cw_ckp ckp vss 4f
Cw_ckn ckn vss 4f
Cw_vtop vtop vss 2f
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_modout modout vss 3f
Cw_q2n q2n vss 3f
Cw_en en vss 1f
Cw_enb enb vss 1f
.ends mmd_cml23
