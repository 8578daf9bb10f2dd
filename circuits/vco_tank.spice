.subckt vco_tank outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss

* CROSS-COUPLED PAIR
XM1 outp outn tail vss sg13_lv_nmos w=144u l=0.13u ng=48 as=28.26p ad=27.36p ps=168.8u pd=162.2u ; wide for gm/Id at full tail, start-up gain above 2 at ss and 125 C
XM2 outn outp tail vss sg13_lv_nmos w=144u l=0.13u ng=48 as=28.26p ad=27.36p ps=168.8u pd=162.2u ; wide for gm/Id at full tail, start-up gain above 2 at ss and 125 C

* TAIL MIRROR
XM3 tail itail vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u ; 32 x the itail reference, short for a fast amplitude loop
XM4 itail itail vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; mirror input, about 240 uA at full tail

* VARACTOR GROUPS
* The gate resistors keep every gate node near 1 ns, so a vtune step settles within a few ns.
XCV0p outp gate0p cap_cmim w=13.3u l=13.3u ; twice the varactor's largest C, so the gate swings about 0.3 V and stays under 1.32 V
XRV0p gate0p vvar0 vss rppd w=0.5u l=4.6u ; 2.5 kohm
XMV0p vtune gate0p vtune vss sg13_lv_nmos w=32u l=0.25u ng=32 rfmode=1 as=6.4p ad=6.1p ps=46.9u pd=44.2u ; low group, holds Kvco from vtune 0.25 to 0.5 V
XCV0n outn gate0n cap_cmim w=13.3u l=13.3u ; twice the varactor's largest C, so the gate swings about 0.3 V and stays under 1.32 V
XRV0n gate0n vvar0 vss rppd w=0.5u l=4.6u ; 2.5 kohm
XMV0n vtune gate0n vtune vss sg13_lv_nmos w=32u l=0.25u ng=32 rfmode=1 as=6.4p ad=6.1p ps=46.9u pd=44.2u ; low group, holds Kvco from vtune 0.25 to 0.5 V
XCV1p outp gate1p cap_cmim w=4.8u l=4.8u ; twice the varactor's largest C
XRV1p gate1p vvar1 vss rppd w=0.5u l=19.5u ; 10 kohm
XMV1p vtune gate1p vtune vss sg13_lv_nmos w=4u l=0.25u ng=4 rfmode=1 as=1.06p ad=0.76p ps=7.06u pd=4.76u ; small middle group, fills the step between the others
XCV1n outn gate1n cap_cmim w=4.8u l=4.8u ; twice the varactor's largest C
XRV1n gate1n vvar1 vss rppd w=0.5u l=19.5u ; 10 kohm
XMV1n vtune gate1n vtune vss sg13_lv_nmos w=4u l=0.25u ng=4 rfmode=1 as=1.06p ad=0.76p ps=7.06u pd=4.76u ; small middle group, fills the step between the others
XCV2p outp gate2p cap_cmim w=13.7u l=13.7u ; twice the varactor's largest C, so the gate swings about 0.3 V and stays under 1.32 V
XRV2p gate2p vvar2 vss rppd w=0.5u l=4.6u ; 2.5 kohm
XMV2p vtune gate2p vtune vss sg13_lv_nmos w=32u l=0.25u ng=32 rfmode=1 as=6.4p ad=6.1p ps=46.9u pd=44.2u ; top group, covers vtune 0.5 to 0.75 V
XCV2n outn gate2n cap_cmim w=13.7u l=13.7u ; twice the varactor's largest C, so the gate swings about 0.3 V and stays under 1.32 V
XRV2n gate2n vvar2 vss rppd w=0.5u l=4.6u ; 2.5 kohm
XMV2n vtune gate2n vtune vss sg13_lv_nmos w=32u l=0.25u ng=32 rfmode=1 as=6.4p ad=6.1p ps=46.9u pd=44.2u ; top group, covers vtune 0.5 to 0.75 V

* GROUP BIAS DECOUPLING
XCD0 vvar0 vss cap_cmim w=73u l=73u ; 8 pF, corner 1.2 to 4.1 kHz with the bias output's megohms
XCD1 vvar1 vss cap_cmim w=73u l=73u ; 8 pF, as XCD0
XCD2 vvar2 vss cap_cmim w=73u l=73u ; 8 pF, as XCD0

* SWITCHED BANK
* The upper bits are smaller than the area ratio gives. They are sized from the measured steps,
* because with their switches they changed the frequency 9 to 23 % more than binary.
* Every bit is about 11.7 % larger in area than a bank centred for the three sign-off corners
* alone, because passives at the corner opposite the transistors move the whole range by 280
* to 360 MHz, and band 15 must still reach 6.0 GHz and band 0 6.3 GHz there.
XCB0p outp bank0p cap_cmim w=4.07u l=4.07u ; LSB, 41 MHz a step at mid band at tt
XRB0p bank0p vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XCB0n outn bank0n cap_cmim w=4.07u l=4.07u ; LSB, 41 MHz a step at mid band at tt
XRB0n bank0n vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XMB0 bank0p band0 bank0n vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; on-state Q near 25
XCB1p outp bank1p cap_cmim w=5.62u l=5.62u ; 2 x LSB in step, scaled with the LSB
XRB1p bank1p vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XCB1n outn bank1n cap_cmim w=5.62u l=5.62u ; 2 x LSB in step, scaled with the LSB
XRB1n bank1n vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XMB1 bank1p band1 bank1n vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; scaled with its capacitor
XCB2p outp bank2p cap_cmim w=7.83u l=7.83u ; 4 x LSB in step, scaled with the LSB
XRB2p bank2p vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XCB2n outn bank2n cap_cmim w=7.83u l=7.83u ; 4 x LSB in step, scaled with the LSB
XRB2n bank2n vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XMB2 bank2p band2 bank2n vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; scaled with its capacitor
XCB3p outp bank3p cap_cmim w=11.02u l=11.02u ; 8 x LSB in step, scaled with the LSB
XRB3p bank3p vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XCB3n outn bank3n cap_cmim w=11.02u l=11.02u ; 8 x LSB in step, scaled with the LSB
XRB3n bank3n vss vss rppd w=0.5u l=77u ; 40 kohm, holds the open bank at ground
XMB3 bank3p band3 bank3n vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u ; scaled with its capacitor

* FIXED CAPACITANCE
XCF outp outn cap_cmim w=13.46u l=13.46u ; centres the bands on 6.15 GHz at tt with the divider's input on the tank, which leaves both passive crossings about 13 MHz past their limits

* WIRE LOADS
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_vtune vtune vss 5f
Cw_tail tail vss 5f
.ends
