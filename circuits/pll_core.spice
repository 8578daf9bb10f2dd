.subckt pll_core ref en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 gate_en fdiv lock_ok tune_ok vtune ck0 ck90 ck180 ck270 vdd vss

* BIAS
xbias en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias

* PHASE DETECTOR, PUMP, FILTER
xpfd ref fdiv up upb dn dnb lock_ok vdd vss pfd
xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok vdd vss pump
xfilter vctrl vtune vdd vss loop_filter

* OSCILLATOR
xcoil vdd outp outn vdd vss coil
xtank outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss vco_tank
xamp outp outn ibg_vco itail vdd vss vco_amp

* QUADRATURE DIVIDER
xdiv2 outp outn ibg_cml ip in qp qn vdd vss div2_quad

* FEEDBACK DIVIDER
xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vdd vss mmd

* OUTPUT PHASES
xcvt0 ip in ck0_raw vdd vss cml2cmos
xcvt90 qp qn ck90_raw vdd vss cml2cmos
xcvt180 in ip ck180_raw vdd vss cml2cmos
xcvt270 qn qp ck270_raw vdd vss cml2cmos
xgate0 ck0_raw gate_en ck0 vdd vss out_gate
xgate90 ck90_raw gate_en ck90 vdd vss out_gate
xgate180 ck180_raw gate_en ck180 vdd vss out_gate
xgate270 ck270_raw gate_en ck270 vdd vss out_gate

* WIRE LOADS
Cw_vtune vtune vss 20f
Cw_fdiv fdiv vss 10f
Cw_ref ref vss 10f
.ends pll_core
