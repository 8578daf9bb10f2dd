.subckt loop_filter vctrl vtune vdd vss

* ZERO BRANCH
XR1 vctrl nz vss rppd w=2u l=110.4u  ; R1 14.3 kohm at tt
XC1 nz vss cap_cmim w=70.2u l=70.2u m=10  ; C1 74.0 pF at tt

* RIPPLE CAP
XC2 vctrl vss cap_cmim w=34.6u l=34.6u  ; C2 1.80 pF at tt, 1.85 pF with the pump and wire on vctrl

* THIRD POLE
XR3 vctrl vtune vss rppd w=2u l=154.5u  ; R3 20.0 kohm at tt
XC3 vtune vss cap_cmim w=28.5u l=28.5u  ; C3 1.22 pF at tt, 1.4 pF with the wire and the vtune pin

* WIRE LOADS
Cw_vctrl vctrl vss 20f
Cw_vtune vtune vss 30f
Cw_nz nz vss 5f
.ends
