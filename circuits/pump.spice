.subckt pump up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok vdd vss

* REFERENCE AND TRIM DAC
* The DAC runs at Icp/4, one unit (1.5625 uA) per trim LSB and eight for the 50 uA base. XMDC, gated
* from vmid, holds the DAC drains near the iref pin voltage, because the lv NMOS units otherwise copy
* 16 % high at the PMOS diode voltage.
XMREF iref iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 25 uA over 16 units
XMBASE ndac iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 12.5 uA, Icp 50 uA at code 0
XMT0 nt0 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 6.25 uA of Icp
XMT1 nt1 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 12.5 uA of Icp
XMT2 nt2 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 25 uA of Icp
XMT3 nt3 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 50 uA of Icp
XMT4 nt4 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; MSB, 100 uA of Icp
XST0 ndac trim0 nt0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drop under 5 mV at 25 uA
XST1 ndac trim1 nt1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same switch on every bit
XST2 ndac trim2 nt2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same switch on every bit
XST3 ndac trim3 nt3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same switch on every bit
XST4 ndac trim4 nt4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same switch on every bit
XMEN vp en ncas vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; carries up to 61 uA
XMDC ncas vmid ndac vss sg13_lv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u  ; holds ndac near the iref pin voltage, wide for vmid at 0.5 V

* PMOS MIRROR
* The UP source runs at low density for headroom near vdd, and at 0.5 um length because its drain
* capacitance follows vctrl through every UP pulse and takes charge that should reach the filter.
XMOFF vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks the PMOS mirror off while en is low
XMPD vp vp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; Icp/4, diode of the PMOS mirror
XMPU su vp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; Icp, wide for headroom, short to keep su light
XMPF vn vp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; Icp/4 into the NMOS side

* NMOS MIRROR
* The sinks are cascoded, because a plain lv NMOS changes its current by 15 to 30 % over vctrl 0.25 to 0.95 V.
XMCBP vcn vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; Icp/32 for the cascode bias
XMCBN vcn vcn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sets the sinks' drains near 150 mV
XMNDC vn vcn nr vss sg13_lv_nmos w=8u l=0.5u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; cascode at the density of XMDNC
XMND nr vn vss vss sg13_lv_nmos w=8.35u l=1u ng=1 m=2 as=2.84p ad=2.84p ps=17.38u pd=17.38u  ; Icp/4, 4 % wide to cancel the higher Vds of XMPF
XMDN nd vn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; Icp
XMDNC sd vcnd nd vss sg13_lv_nmos w=8u l=0.5u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; cascode, 8 units like XMDN, so nd sits at the voltage of nr
XMCBPD vcnd vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as XMCBP, the DN cascode's own bias
XMCBND vcnd vcnd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XMCBN, so vcnd sits at vcn

* OFFSET SINK
* The Icp/8 sink runs all the time, so its own noise reaches the filter unchopped. It has its own
* branch: a PMOS copy at 2 Icp into sixteen long units, of which the sink is one more, so the
* feeder and diode noise reach it at a sixteenth. Noise shared with the UP source cancels in
* lock, because the UP pulse then carries exactly the sink's charge. The units run at a high
* overdrive for low gm and are not degenerated, because an rppd small enough for vctrl 0.2 V
* added more noise than it took off the device. The sink reaches vctrl through the floor's
* switch XFSN/XFSP, which costs it at most 0.4 % inside the lock window.
XMPO vo vp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=32 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2 Icp into the offset diode
XMOD1 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; one of sixteen, Icp/8 each
XMOD2 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD3 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD4 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD5 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD6 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD7 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD8 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD9 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD10 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD11 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD12 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD13 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD14 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD15 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOD16 vo vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMOF od vo vss vss sg13_lv_nmos w=20u l=16u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 320 um2 against flicker, W/L 1.25 for low gm

* STEERING SWITCHES
* The UP switches sit in their own well tied to su, which keeps them on at vctrl 0.2 V.
XSUV vctrl upb su su sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 20 mV at 244 uA
XSUD dump up su su sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; as wide as XSUV so su stays put when UP steers
XSDV vctrl dn sd vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; under 20 mV at 244 uA
XSDD dump dnb sd vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; as wide as XSDV so sd stays put when DN steers

* DUMP BUFFER
* Two 5-transistor followers share the output so the input range covers 0.2 to 1.0 V.
XBN1 bna vctrl btn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; NMOS pair, covers vctrl above 0.4 V
XBN2 dump dump btn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XBN1, a matched pair sets dump equal to vctrl
XBP3 bna bna vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; mirror load
XBP4 dump bna vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as XBP3, a matched mirror sets dump equal to vctrl
XBNT btn vn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; Icp/2
XBP6 bpa vctrl btp btp sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; well at source for headroom
XBP7 dump dump btp btp sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as XBP6, a matched pair sets dump equal to vctrl
XBN8 bpa bpa vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; mirror load
XBN9 dump bpa vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XBN8, a matched mirror sets dump equal to vctrl
XBPT btp vp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; Icp/2
XCD dump vss cap_cmim w=51.6u l=51.6u  ; 4 pF holds dump through the UP pulse

* PRESET
XMPR vctrl preset vmid vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; about 0.5 kohm, small next to R1

* TUNING WINDOW
* Both thresholds sit at least 15 mV inside the pump's output range (UP and DN within 10 % of
* their current) at every corner, crossing and trim code. The top of that range follows vdd, so
* the high threshold is 0.795 vdd. The bottom is the floor, so the low threshold is half of
* vmid, 0.25 V from the bandgap, with the floor 0.45 vmid under it.
XRT vdd vhi vss rppd w=0.5u l=79.95u  ; 41 kohm, 0.205 of the string
XRB vhi vss vss rppd w=0.5u l=310.05u  ; 159 kohm, 6 uA through the string
XRL vmid vlo vss rppd w=0.5u l=195u  ; 100 kohm, 2.5 uA from the vmid buffer
XRLB vlo vfl vss rppd w=0.5u l=19.5u  ; 10 kohm, the floor 0.1 vlo under the tune_ok threshold
XRLF vfl vss vss rppd w=0.5u l=175.5u  ; 90 kohm, the rest of the lower half

* low comparator, tune_ok is valid while en is high
XCLT clt vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; Icp/32
XCL1 cla vctrl clt clt sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; PMOS pair, works at 0.2 V input
XCL2 clo vlo clt clt sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XCL1, a matched pair puts the trip point at vlo
XCL3 cla cla vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mirror load, long for gain
XCL4 clo cla vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XCL3, a matched mirror puts the trip point at vlo
XCL5 below_lo clo vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; second stage, swamps the Icp/32 load
XCL6 below_lo vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; Icp/32 load

* high comparator
XCHT cht iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 3.1 uA
XCH1 cha vhi cht vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NMOS pair, works at 1.0 V input
XCH2 cho vctrl cht vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XCH1, a matched pair puts the trip point at vhi
XCH3 cha cha vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load
XCH4 cho cha vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XCH3, a matched mirror puts the trip point at vhi
XCH5 above_hi cho vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; beats the load at 1.14 V
XCH6 above_hi iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 3.1 uA load

XTW tune_ok below_lo above_hi vdd vss sg13g2_nor2_1

* FLOOR
* Under vfl (0.9 vlo, about 0.23 V) the floor comparator cuts the DN cascode's gate and opens
* the offset sink's switch, so only UP can move vctrl and vtune stays where every varactor holds
* 1.32 V. vfl sits 25 mV under the tune_ok threshold, so tune_ok is low while the loop rests on
* the floor. The cut is fast and the sinks return slowly through XFI1, which keeps the limit
* cycle on the floor within about 60 mV. The comparator takes about 5 ns, so one 2 ns DN pulse
* at code 31 that starts on the floor still takes vctrl down to about 0.09 V for a few ns at
* ff, but vtune behind R3 and C3 only to about 0.195 V.
XCFT cft vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; Icp/8, four times the low comparator for speed
XCF1 cfa vctrl cft cft sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XCL1
XCF2 cfo vfl cft cft sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XCL2, trip point at vfl
XCF3 cfa cfa vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XCL3
XCF4 cfo cfa vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XCL4
XCF5 below_floor cfo vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; swamps the Icp/8 load
XCF6 below_floor vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; Icp/8 load
XCFE below_floor en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the floor on while en is low
XFI1 floor_b below_floor vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, so the sinks come back slowly
XFI2 floor_b below_floor vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cuts the sinks at once
XFI3 floor floor_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFI4 floor floor_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFD vcnd floor vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; cuts the DN cascode against its Icp/32 bias
XFSN vctrl floor_b od vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; offset sink switch, wide so the sink keeps its headroom at vctrl 0.25 V
XFSP vctrl floor od vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; passes the sink at the top of the range

* WIRE LOADS
Cw_iref iref vss 10f
Cw_ndac ndac vss 5f
Cw_ncas ncas vss 2f
Cw_vp vp vss 10f
Cw_vn vn vss 10f
Cw_vcn vcn vss 3f
Cw_vo vo vss 20f
Cw_su su vss 5f
Cw_sd sd vss 5f
Cw_dump dump vss 5f
Cw_vctrl vctrl vss 15f
Cw_vmid vmid vss 10f
Cw_vhi vhi vss 2f
Cw_vlo vlo vss 2f
Cw_vfl vfl vss 2f
Cw_vcnd vcnd vss 3f
Cw_below_floor below_floor vss 2f
Cw_floor floor vss 3f
Cw_floor_b floor_b vss 3f
Cw_od od vss 2f
Cw_tune_ok tune_ok vss 5f
.ends
