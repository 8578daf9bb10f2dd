.subckt cml2cmos inp inn out outb vdd vss

* PREAMP
XMp1 da inn sp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; gain about 1.3 at 3 GHz and ss, light load on the divider
XMp2 db inp sp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRla vdd da vss rppd w=1u l=3.75u ; 1.0 kohm, with the larger tail a faster edge into the bigger first stage
XRlb vdd db vss rppd w=1u l=3.75u
XRt sp vss vss rppd w=2u l=1.3u ; tail, about 1 mA at ss, set by the input common mode

* INPUT COUPLING
XCa da ga cap_cmim w=13u l=13u ; four times the first stage's input
XCb db gb cap_cmim w=13u l=13u

* FIRST STAGE, SELF-BIASED
XRa ga xa vss rppd w=0.5u l=20u ; 10 kohm, so the larger coupling settles as fast as before
XRb gb xb vss rppd w=0.5u l=20u
XM1 xa ga vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; twice the area of a 6 um device, its threshold sets the edge
XM2 xa ga vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; trip point near mid-supply
XM3 xb gb vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM4 xb gb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XM5 xa xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a sixth of the stage, so the pair never latches
XM6 xa xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 xb xa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 xb xa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT
XM21 out xa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the gate's or flop's clock input
XM22 out xa vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; twice minimum length, because the kit draws its length mismatch once a device
XM23 outb xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opposite phase, the same as the A side
XM24 outb xb vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WIRE LOADS
Cw_da da vss 2f
Cw_db db vss 2f
Cw_xa xa vss 1f
Cw_xb xb vss 1f
Cw_out out vss 2f
Cw_outb outb vss 2f
.ends cml2cmos
