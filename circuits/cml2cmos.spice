.subckt cml2cmos inp inn out vdd vss

* INPUT COUPLING
XCa inp ga cap_cmim w=6u l=6u ; three times the inverter input
XCb inn gb cap_cmim w=6u l=6u

* SELF-BIASED INVERTERS
* Each input inverter sits at its own trip point through its feedback resistor, so the
* output switches at the crossings of the coupled CML swing whatever its common mode.
XRa ga xa vss rppd w=0.5u l=40u ; 20 kohm, settles in a few ns from power-up
XRb gb xb vss rppd w=0.5u l=40u
XM1 xa ga vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; full swing at ss from 0.3 V in, also after a swallowed cycle of the first divider cell
XM2 xa ga vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; trip point near mid-supply
XM3 xb gb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 xb gb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* OUTPUT
* The inverter on xb drives nothing and keeps the two inputs equally loaded.
XM5 out xa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the flop or gate clock
XM6 out xa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same ratio as the input inverter
XM7 outb xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 outb xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
Cw_xa xa vss 1f
Cw_xb xb vss 1f
Cw_out out vss 2f
.ends cml2cmos
