.subckt div2_quad inp inn ibias ip in qp qn vdd vss

* BIAS
XM1 ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit of the tail mirror
XRt vdd vcb vss rppd w=0.5u l=20u ; clock bias at 0.75 vdd keeps the tail out of triode at the clock crossing
XRb vcb vss vss rppd w=0.5u l=60u
XCb vcb vss cap_cmim w=10u l=10u ; holds vcb against the second harmonic

* CLOCK COUPLING
XCp inp ckp cap_cmim w=12u l=12u ; passes most of the tank swing to the clock gates
XCn inn ckn cap_cmim w=12u l=12u
XRp vcb ckp vss rppd w=0.5u l=40u
XRn vcb ckn vss rppd w=0.5u l=40u

* M LATCH
XRmp vdd ip vss rppd w=4.0u l=5.0u ; 340 ohm, I*R near 0.5 V at 1.5 mA
XRmn vdd in vss rppd w=4.0u l=5.0u
XMm1 in qn stm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; low current density, full steer with 0.3 V in
XMm2 ip qp stm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMm3 in ip shm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; hold loop gain near two at ss
XMm4 ip in shm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMm5 stm ckp tlm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; wide, so the tail node stays up at the clock crossing
XMm6 shm ckn tlm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMm7 tlm ibias vss vss sg13_lv_nmos w=120u l=0.26u ng=30 as=24p ad=22.8p ps=140u pd=131.4u ; 30 fingers of the bias diode

* S LATCH
XRsp vdd qp vss rppd w=4.0u l=5.0u ; 340 ohm, I*R near 0.5 V at 1.5 mA
XRsn vdd qn vss rppd w=4.0u l=5.0u
XMs1 qn ip sts vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; low current density, full steer with 0.3 V in
XMs2 qp in sts vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMs3 qn qp shs vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; hold loop gain near two at ss
XMs4 qp qn shs vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMs5 sts ckn tls vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; wide, so the tail node stays up at the clock crossing
XMs6 shs ckp tls vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMs7 tls ibias vss vss sg13_lv_nmos w=120u l=0.26u ng=30 as=24p ad=22.8p ps=140u pd=131.4u ; 30 fingers of the bias diode

* Q DUMMY LOAD
* I also clocks the first cell of the feedback divider and its retime converter. Q carries
* the same gates, so that the two phases see the same load.
XMd1 vss qp vss vss sg13_lv_nmos w=23u l=0.13u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u ; stands for the clock input of the first cell, trimmed on the quadrature bench
XMd2 vss qn vss vss sg13_lv_nmos w=23u l=0.13u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u
XCd1 qp dga cap_cmim w=6u l=6u ; input of the retime converter
XCd2 qn dgb cap_cmim w=6u l=6u
XRd1 dga dxa vss rppd w=0.5u l=40u
XRd2 dgb dxb vss rppd w=0.5u l=40u
XMd3 dxa dga vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd4 dxa dga vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMd5 dxb dgb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd6 dxb dgb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCd3 dxa vss cap_cmim w=2u l=2u ; gate of the converter output stage
XCd4 dxb vss cap_cmim w=2u l=2u

* WIRE LOADS
Cw_ip ip vss 4f
Cw_in in vss 4f
Cw_qp qp vss 4f
Cw_qn qn vss 4f
Cw_ckp ckp vss 3f
Cw_ckn ckn vss 3f
.ends div2_quad
