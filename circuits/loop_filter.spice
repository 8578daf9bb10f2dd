.subckt loop_filter vctrl vtune vdd vss

* ZERO BRANCH
XR1 vctrl nz vss rppd w=2u l=92.7u  ; R1 12.01 kohm at tt
XC1 nz vss cap_cmim w=74.75u l=74.75u m=11  ; C1 92.3 pF at tt, eleven units each under the kit's largest MIM

* RIPPLE CAP
XC2 vctrl vss cap_cmim w=38.8u l=38.8u  ; C2 2.26 pF at tt, 2.31 pF with the pump and wire on vctrl

* THIRD POLE
* C3 leaves room for the oscillator's vtune pin, 0.38 pF measured at vtune 0.5 V and tt.
XR3 vctrl vtune vss rppd w=2u l=129.7u  ; R3 16.79 kohm at tt
XC3 vtune vss cap_cmim w=29.6u l=29.6u  ; C3 1.31 pF at tt, 1.75 pF with the wire and the vtune pin

* WIRE LOADS
Cw_vctrl vctrl vss 20f
Cw_vtune vtune vss 30f
Cw_nz nz vss 5f
.ends
