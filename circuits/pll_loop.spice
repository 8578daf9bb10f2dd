.subckt pll_loop ref pfd_rst bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 fdiv lock_ok tune_ok vtune ip in qp qn vdd vss

* BIAS
xbias bias_en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias

* PHASE DETECTOR, PUMP, FILTER
xpfd ref fdiv pfd_rst up upb dn dnb lock_ok vdd vss pfd
xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 pump_en preset vmid vctrl tune_ok vdd vss pump
xfilter vctrl vtune vdd vss loop_filter

* OSCILLATOR
xcoil vdd outp outn vdd vss coil
xtank outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss vco_tank
xamp outp outn ibg_vco itail vdd vss vco_amp

* QUADRATURE DIVIDER
xdiv2 outp outn ibg_cml ip in qp qn vdd vss div2_quad

* FEEDBACK DIVIDER
xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vdd vss mmd

* Q DUMMY LOAD
* The Q pair carries the load that the I pair drives into the MMD, its first cell and the
* retime converter, so both phases see the same capacitance. The dummy cell divides by 2
* with p and modin low, and its outputs go nowhere. It shares ibg_mmd with the live cell,
* whose bias output carries both tails.
xq_cell qp qn vss vss q_modout q_outp q_outn ibg_mmd vdd vss mmd_cml23
xq_cvt qp qn q_clkr q_clkr_opp vdd vss cml2cmos

* WIRE LOADS
Cw_vtune vtune vss 20f
Cw_fdiv fdiv vss 10f
Cw_ref ref vss 10f
.ends pll_loop
