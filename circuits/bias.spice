.subckt bias en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss

* BANDGAP CORE
XMPA a pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA, long for matching
XMPB b pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA, long for matching
XQ1 a a vss vss npn13G2 Nx=1 selft=0 ; self-heating off at 25 uA, its thermal node gave NaN
XQ2 e2 e2 vss vss npn13G2 Nx=8 selft=0 ; 8 x emitter, 54 mV of delta VBE
XR0 b e2 vss rppd w=1u l=21.5u ; 5.6 kohm
XR1A a vss vss rppd w=0.5u l=95.2u ; 49 kohm, 25 uA at 27 C
XR1B b vss vss rppd w=0.5u l=95.2u ; 49 kohm, 25 uA at 27 C
XCC pg vdd cap_cmim w=20u l=20u ; 0.6 pF

* CORE AMPLIFIER
XMNA pg a tailc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for low offset
XMNB d b tailc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for low offset
XMPLA pg d vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPLB d d vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNT tailc nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA
XMPC nb pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* START-UP AND ENABLE
* With the bipolars off both core nodes look like R1 alone and the amplifier sees no error.
* Q3 senses Q1's own current, so the kick holds until the core leaves that state.
* Q3 works into a diode and a mirror, not into the weak pull-up, because deep saturation
* stopped its VBIC model at a breakpoint of the whole-core transient at -40 C.
XMWK s vss en en sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.1 to 2.4 uA
XQ3 c3 a vss vss npn13G2 Nx=1 selft=0 ; copies Q1, 5.6 to 14 uA
XMQL c3 c3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide for a small drop, so Q3 stays out of saturation
XMQM m3 c3 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of Q3, to save current
XMQN m3 m3 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQO s m3 vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four times XMQN, so s is pulled down by all of Q3's current
Cw_s s vss 10f
XMST pg s vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls pg down until Q1 conducts
XMEN pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT CURRENTS
XMOCP ibg_cp pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA
XMOVCO ibg_vco pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 50 uA
XMOCML ibg_cml pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 50 uA
XMOMMD ibg_mmd pg vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 100 uA, the first MMD cell and its Q dummy

* VMID
XMPS mref pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA
XRS mref vss vss rppd w=0.5u l=39.8u ; vmid 0.5 V, the centre of the lock window

* VARACTOR BIAS
* Every group bias is a fixed share of vdd, so the groups move together over corners and keep the
* local Kvco flat. The top group stays below vdd, so its gate oxide stays under 1.32 V at ff.
XRV2A vdd sv2 vss rppd w=4u l=7.13u ; vvar2 = 0.96 vdd, 100 uA at tt
XRV1A sv2 sv1 vss rppd w=4u l=61.6u ; vvar1 = 0.614 vdd
XRV0A sv1 sv0 vss rppd w=4u l=23.4u ; vvar0 = 0.4825 vdd
XRV0B sv0 svg vss rppd w=4u l=62.5u ; 2.9 kohm at the taps, so the pulse settles them to 0.5 % within 0.4 us
XRV0C svg vss vss rppd w=4u l=23.4u ; gate tap of the vvar1 pseudo-resistor, 0.1315 vdd

* PSEUDO-RESISTORS
* Each long PMOS carries no DC and sees 0.48 vdd from source to gate, so all three give the same
* resistance, 17 Mohm at ss to 5 Mohm at ff. With the tank's 8 pF that puts the noise corner at
* 1.2 to 4.1 kHz. The gates sit on taps rather than vss to keep the oxide near 0.58 V, because
* gate tunnelling at 1.15 V pulled vvar2 0.7 % low. Each well sits on its tap, because a
* switch's junction to a vdd well leaked 0.23 nA into vvar0 at ss and held it 1.3 % high.
XMR2 sv2 sv0 vvar2 sv2 sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u
XMR1 sv1 svg vvar1 sv1 sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u
XMR0 sv0 vss vvar0 sv0 sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u

* FAST START
* Through the megohms the decoupled biases would take up to 0.7 ms to settle, far beyond the
* bias wait before the band search. A pulse after en rises shorts them to the string. Its length
* is set by rppd and cap_cmim, 0.54 us at tt and 0.43 to 0.68 us over corners.
XMENI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDL en dl vss rppd w=0.5u l=640u ; 330 kohm
XCDL dl vss cap_cmim w=40.8u l=40.8u ; 2.5 pF
XMDR dl enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the delay while en is low
XMP1P fs dl vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; threshold near 0.45 vdd, long so the slow ramp draws little
XMP1N fs dl vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2P fsb fs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2N fsb fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2P sv2 fsb vvar2 sv2 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long, because its gate turns it off by only 0.04 vdd
XMS1P sv1 fsb vvar1 sv1 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short, for 0.5 % within 0.4 us at ss and -40 C
XMS1N sv1 fs vvar1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0P sv0 fsb vvar0 sv0 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0N sv0 fs vvar0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_dl dl vss 10f
Cw_sv sv0 vss 20f

* VMID BUFFER
XMBP bd mref bt vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; 100 uA tail, drives 30 uA within 40 mV
XMBN vmid vmid bt vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; 100 uA tail, drives 30 uA within 40 mV
XMBLD bd bd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBLO vmid bd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBT bt nb vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 100 uA

* WIRE LOADS
Cw_pg pg vss 10f
Cw_vmid vmid vss 10f
.ends
