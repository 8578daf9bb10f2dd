.subckt pfd ref fb rst up upb dn dnb lock_ok vdd vss

* UP FLOP
* A two-stage true single-phase flop with its data tied high. upre is precharged while ref is
* low and cleared by clr, and upn falls on the rising edge of ref. The ref device sits next to
* upn so the stack node cannot share charge onto upn while ref is low. Both dynamic nodes get
* weak keepers, because at ff, 125 C and 1.14 V a reference parked high let upre leak up within
* a microsecond and fire false UP pulses. The keeper's ref device is the short one, so the
* charge it releases when ref falls cannot pull upre below ground.
XUP1 upa clr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; cuts the precharge off during reset
XUP2 upre ref upa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharges upre within a few hundred ps
XUP3 upre clr vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; clears upre and XCUR within 40 ps, no contention with XUP1 off
XUP4 upn upre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ends the UP pulse once upre is cleared
XUP5 upn ref ups vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stack pulls upn down fast and beats the keeper
XUP6 ups upre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; second of the stack, as wide as XUP5 so neither slows the fall
XUP7 upn up vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, holds upn high if ref stops low
XUP18 upre ref upk vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; keeper, off while upre precharges
XUP19 upk upn vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long for a weak keeper, holds upre low if ref stops high

* UP OUTPUTS
XUP8 up upn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the pump dump switch gate, about 45 fF
XUP9 up upn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half of XUP8, so up rises and falls at one rate
XUP10 upx upn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 0.5u wider than XDN10 because up also drives the lock stage
XUP11 upx upn vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u  ; half of XUP10, so upx rises and falls at one rate
XUP12 upb upx vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the pump steering switch gate
XUP13 upb upx vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half of XUP12, so upb rises and falls at one rate
XUP14 upb up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; skew pair, half the drivers so it aligns the edges without fighting them
XUP15 upb up vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; skew pair
XUP16 up upb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; skew pair
XUP17 up upb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; skew pair

* DN FLOP
XDN1 dna clr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matches XUP1 so both flops leave reset together
XDN2 dnre fb dna vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matches XUP2 so dnre precharges as fast as upre
XDN3 dnre clr vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; matches XUP3 so both flops clear together
XDN4 dnn dnre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XUP4 so DN ends with UP
XDN5 dnn fb dns vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XUP5 so fb sets dn with the delay that ref sets up
XDN6 dns dnre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; second of the stack, as wide as XDN5 so neither slows the fall
XDN7 dnn dn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, holds dnn high if fb stops low
XDN18 dnre fb dnk vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches XUP18
XDN19 dnk dnn vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches XUP19, holds dnre low if fb stops high

* DN OUTPUTS
XDN8 dn dnn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the pump steering switch gate
XDN9 dn dnn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half of XDN8, so dn rises and falls at one rate
XDN10 dnx dnn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.5u narrower than XUP10, as dn carries no lock stage
XDN11 dnx dnn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of XDN10, so dnx rises and falls at one rate
XDN12 dnb dnx vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the pump dump switch gate
XDN13 dnb dnx vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half of XDN12, so dnb rises and falls at one rate
XDN14 dnb dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; skew pair, half the drivers so it aligns the edges without fighting them
XDN15 dnb dn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; skew pair
XDN16 dn dnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; skew pair
XDN17 dn dnb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; skew pair

* DELAYED RESET
* A minimum PMOS charging XCRD holds both outputs high for about 0.42 ns at ff, 0.59 ns at tt and
* 0.86 ns at ss, well above the 150 ps that keeps the pump out of its dead zone. A long-channel
* device here would couple enough of the rise of rstn onto rd1 to lift it 60 mV over vdd at ff.
* The fall of clr only rearms the flops, so its pull-down stack is weak and takes about 0.2 ns.
* The clear devices then turn off slowly enough that their channel charge drains to vss instead
* of pushing upre and dnre below ground.
XRS1 rstn up vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  ; light load on up, rstn rises only to rearm
XRS2 rstn dn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  ; light load on dn
XRS3 rstn up rss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load on up
XRS4 rss dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load on dn
XRS15 rss upb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; holds rss while up is low
XRS16 vss dnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; the load of XRS15 on dnb
XRS5 rd1 rstn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, sets the delay with XCRD
XRS6 rd1 rstn vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; slow, rd1 falls only to rearm
XRS7 rd2 rd1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; short, rd1 sets the delay
XRS8 rd2 rd1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; short, rd1 sets the delay
XRS9 clr rd2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; drives the four reset gates, the clear devices at 1.2u
XRS10 clr rd2 rsa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three in series for a slow fall
XRS11 clr armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, switches only at release
XRS12 rsa armed rsb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three in series
XRS13 clr rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; asserts the reset at once
XRS14 rsb rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three in series

* RESET RELEASE
* rst asserts the reset at once through rstb. Its release passes a static flop clocked on the
* falling edge of ref, so both flops are armed about 4 ns before the next rising edge of ref
* wherever the sequencer lets go. armed stays low until the flop passes the release. Both latches
* are pass gates with weak keepers, so no node of the flop floats while rst is held for
* microseconds. The flop has its own ref inverter so the lock stages keep their timing.
XRT1 rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, rst is slow
XRT2 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRT3 refc ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load on ref
XRT4 refc ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; light load on ref
XRT5 rm1 ref rstb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; master, open while ref is high
XRT6 rm1 refc rstb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; master, open while ref is high
XRT9 rm2 rm1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum
XRT10 rm2 rm1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRT11 rm1 rm2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, the pass gate overrides it
XRT12 rm1 rm2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper
XRT15 rs1 refc rm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; slave, open while ref is low
XRT16 rs1 ref rm2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; slave, open while ref is low
XRT19 armed rs1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum
XRT20 armed rs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRT21 rs1 armed vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, the pass gate overrides it
XRT22 rs1 armed vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper

* LOCK CHECK
* Three pass-gate latches with weak keepers. The first holds dn from the rising edge of ref, the
* second takes NOR(dn held, up) while ref is high and holds it from the falling edge, the third
* passes that on from the falling edge and holds it across the next rising edge. Every node is
* driven by a gate or a keeper.
* The first latch reads dnn, a gate ahead of dn, and closes two inverter delays after ref rises,
* so a feedback edge that leads ref by more than about 0.1 ns at ff and 0.17 ns at ss counts as
* DN high even though dn itself is still rising. Its keeper has a low trip point and is the
* weakest, so a rising dheld wins before the latch closes.
XLK1 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clocks three latches
XLK2 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clocks three latches
XLK27 refd refb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; delays the close of the first latch
XLK28 refd refb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XLK3 dnd dnn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; fast, so DN reaches dheld before the latch closes
XLK6 dnd dnn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half of XLK3
XLK4 dheld refd dnd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; passes a rising DN, closes after the rising edge of ref
XLK5 dheld refb dnd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half of XLK4, closes on the rising edge of ref
XLK19 dhb dheld vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; four times XLK20 for a low trip point
XLK20 dhb dheld vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, keeper loop only
XLK21 dheld dhb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weakest keeper, the pass gate overrides it at once
XLK22 dheld dhb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper
XLK7 lkc dheld vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; two in series, wide for setup
XLK8 lnor up lkc vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; two in series, and the load on up that XUP10 allows for
XLK11 lnor dheld vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, pull-down is not timing
XLK12 lnor up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; light load on up
XLK9 lnext refb lnor vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; closes on the falling edge of ref
XLK10 lnext ref lnor vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; closes on the falling edge of ref
XLK13 lnb lnext vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the third latch
XLK16 lnb lnext vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives the third latch
XLK23 lnext lnb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, the pass gate overrides it
XLK24 lnext lnb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper
XLK14 lockb ref lnb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; opens on the falling edge of ref
XLK15 lockb refb lnb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens on the falling edge of ref
XLK17 lock_ok lockb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the wire to the logic
XLK18 lock_ok lockb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the wire to the logic
XLK25 lockb lock_ok vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, the pass gate overrides it
XLK26 lockb lock_ok vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper

* NODE CAPACITORS
* MIM capacitors on the nodes that a switching gate would otherwise push beyond the rails: the
* precharge stacks while clr is high, the dynamic nodes when the precharge device turns off, and
* the latch nodes when their pass gates close.
XCUA upa vss cap_cmim w=2u l=2u  ; 6 fF, upa stays under vdd + 50 mV at ff while clr is high
XCDA dna vss cap_cmim w=2u l=2u  ; as XCUA
XCUR upre vss cap_cmim w=2u l=2u  ; 6 fF against the precharge device's charge at each ref edge
XCDR dnre vss cap_cmim w=2u l=2u  ; as XCUR
XCRD rd1 vss cap_cmim w=1.8u l=1.8u  ; 5.1 fF, sets the reset pulse with XRS5
XCM rm1 vss cap_cmim w=2u l=2u  ; 6 fF, the master closes with a wider PMOS than NMOS
XCS rs1 vss cap_cmim w=1.5u l=1.5u  ; 3.4 fF, the slave's gate also loads rs1
XCLN lnext vss cap_cmim w=1.5u l=1.5u  ; 3.4 fF, the second and third latches have time to spare
XCLB lockb vss cap_cmim w=1.5u l=1.5u  ; as XCLN
XCRB refb vss cap_cmim w=1.5u l=1.5u  ; slows refb so ref's fast edge does not lift it over vdd
XCRC refc vss cap_cmim w=1.5u l=1.5u  ; as XCRB
XCFB fb vss cap_cmim w=2u l=2u  ; brings fb near the load of ref, and holds its overshoot

* WIRE LOADS
Cw_up up vss 12f
Cw_upb upb vss 10f
Cw_dn dn vss 12f
Cw_dnb dnb vss 10f
Cw_upn upn vss 1f
Cw_dnn dnn vss 1f
Cw_upre upre vss 0.5f
Cw_dnre dnre vss 0.5f
Cw_upx upx vss 0.5f
Cw_dnx dnx vss 0.5f
Cw_rstn rstn vss 1f
Cw_rd1 rd1 vss 0.5f
Cw_rd2 rd2 vss 0.5f
Cw_clr clr vss 3f
Cw_rst rst vss 2f
Cw_rstb rstb vss 1f
Cw_refc refc vss 1f
Cw_rm1 rm1 vss 0.5f
Cw_rm2 rm2 vss 0.5f
Cw_armed armed vss 1f
Cw_rs1 rs1 vss 0.5f
Cw_rsa rsa vss 0.5f
Cw_rsb rsb vss 0.5f
Cw_ref ref vss 4f
Cw_fb fb vss 2f
Cw_refb refb vss 3f
Cw_refd refd vss 0.5f
Cw_dnd dnd vss 0.5f
Cw_dheld dheld vss 0.5f
Cw_lnor lnor vss 0.5f
Cw_lnext lnext vss 0.5f
Cw_lnb lnb vss 0.5f
Cw_lockb lockb vss 0.5f
Cw_lock_ok lock_ok vss 10f
.ends
