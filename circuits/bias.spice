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
XMWK s vss en en sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 0.6 uA
XQ3 s a vss vss npn13G2 Nx=1 selft=0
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
XRV2A vdd sv2 vss rppd w=2u l=7.13u ; vvar2 = 0.96 vdd at 44 uA
XRV1A sv2 sv1 vss rppd w=2u l=61.6u ; vvar1 = 0.614 vdd
XRV0A sv1 sv0 vss rppd w=2u l=23.4u ; vvar0 = 0.4825 vdd
XRV0B sv0 vss vss rppd w=2u l=85.9u ; 5.5 kohm at the taps, so the bypass settles them in 0.1 us

* The long PMOS in triode carry no DC and give each output several megohms, so with the
* tank's decoupling capacitors the string's noise and supply ripple roll off below 3 kHz.
XMR2A sv2 vss r2a vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u ; about 2.9 Mohm each at tt
XMR2B r2a vss r2b vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u
XMR2C r2b vss r2c vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u
XMR2D r2c vss vvar2 vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u
XMR1A sv1 vss r1a vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u ; about 7 Mohm each at tt
XMR1B r1a vss vvar1 vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u
XMR0 sv0 vss vvar0 vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u ; about 16 Mohm at tt

* FAST START
* Through the megohms the decoupled biases would take up to 0.3 ms to settle, far beyond the
* bias wait before the band search. A pulse of about 0.5 us after en rises shorts them to the string.
XMENI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDL en vss dl vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.1p ad=0.1p ps=1.6u pd=1.6u ; about 2.6 Mohm
XCDL dl vss cap_cmim w=12.9u l=12.9u ; 0.25 pF, pulse about 0.45 us at tt
XMDR dl enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the delay while en is low
XMP1P fs dl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1N fs dl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2P fsb fs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2N fsb fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2P sv2 fsb vvar2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long enough to leak little at 125 C
XMS1P sv1 fsb vvar1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1N sv1 fs vvar1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0P sv0 fsb vvar0 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0N sv0 fs vvar0 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_dl dl vss 5f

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
