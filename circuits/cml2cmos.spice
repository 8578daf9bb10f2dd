.subckt cml2cmos inp inn out vdd vss

* Four inverting stages from each input side. The first two are AC-coupled and self-biased,
* so each sits at its own trip point and its output averages there; cross-coupled inverters
* between the two sides at each of those levels add the other side's signal, which raises
* the differential gain and lowers the common-mode gain. The last two are DC-coupled and
* take the signal, by then about 0.35 V peak at ss, to the rails. out follows inp.

* INPUT COUPLING
XCa inp ga cap_cmim w=6u l=6u ; three times the first stage's input
XCb inn gb cap_cmim w=6u l=6u

* FIRST STAGE, SELF-BIASED
XRa ga xa vss rppd w=0.5u l=40u ; 20 kohm
XRb gb xb vss rppd w=0.5u l=40u
XM1 xa ga vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gain near 2.5 at 3 GHz, ss and 125 C
XM2 xa ga vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; trip point near mid-supply
XM3 xb gb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 xb gb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5 xa xb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a sixth of the stage, so the pair never latches
XM6 xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 xb xa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SECOND STAGE, SELF-BIASED
* AC-coupled again, because a DC-coupled chain multiplies the trip-point differences of its
* stages by their DC gain and moved the output's duty to 38% at ss.
XCc xa ha cap_cmim w=5u l=5u
XCd xb hb cap_cmim w=5u l=5u
XRc ha ya vss rppd w=0.5u l=40u ; 20 kohm
XRd hb yb vss rppd w=0.5u l=40u
XM9 ya ha vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 ya ha vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM11 yb hb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 yb hb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM13 ya yb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM14 ya yb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM15 yb ya vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM16 yb ya vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* OUTPUT
* Small third stage, so the second sees a light load; the B side repeats the A side with its
* output unused, so both sides of the cross-coupled levels are loaded alike.
XM17 za ya vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM18 za ya vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM19 zb yb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM20 zb yb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM21 out za vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the gate's or flop's clock input
XM22 out za vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM23 outb zb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM24 outb zb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
Cw_xa xa vss 1f
Cw_xb xb vss 1f
Cw_ya ya vss 1f
Cw_yb yb vss 1f
Cw_za za vss 1f
Cw_zb zb vss 1f
Cw_out out vss 2f
Cw_outb outb vss 2f
.ends cml2cmos
