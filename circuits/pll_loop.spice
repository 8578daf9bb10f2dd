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
* The Q pair drives copies of the input stages that the I pair drives in the MMD: the first
* cell's clock pair and the retime converter's preamp, biased as they are. Capacitors stand in
* for what lies beyond their drains (the latches' clock gates, the coupling capacitor into the
* first inverter). These lines follow mmd_cml23 and cml2cmos and must change with them.
XMqb ibg_mmd ibg_mmd vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes half of ibg_mmd, as the live cell's own unit does
XMqk1 q_ckn qp q_tk vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; the cell's clock pair
XMqk2 q_ckp qn q_tk vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMqk3 q_tk ibg_mmd vss vss sg13_lv_nmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 800 uA, as in the cell
XRqk1 q_vtop q_ckp vss rppd w=1.0u l=2.2u
XRqk2 q_vtop q_ckn vss rppd w=1.0u l=2.2u
XRqkc vdd q_vtop vss rppd w=2.0u l=3.4u
XCqkp q_ckp vss cap_cmim w=7u l=7u ; four 16 um latch clock gates, about 72 fF
XCqkn q_ckn vss cap_cmim w=7u l=7u
XRqc1 q_ckp q_vck vss rppd w=0.5u l=40u ; the replica's common-mode tap
XRqc2 q_ckn q_vck vss rppd w=0.5u l=40u
XCqv q_vck vss cap_cmim w=4u l=4u
XMqp1 q_da qn q_sp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; the retime converter's preamp
XMqp2 q_db qp q_sp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRqla vdd q_da vss rppd w=1u l=3.75u
XRqlb vdd q_db vss rppd w=1u l=3.75u
XRqt q_sp vss vss rppd w=2u l=1.3u
XCqa q_da vss cap_cmim w=6.5u l=6.5u ; coupling capacitor in series with the first inverter, about 63 fF
XCqb q_db vss cap_cmim w=6.5u l=6.5u

* WIRE LOADS
Cw_vtune vtune vss 20f
Cw_fdiv fdiv vss 10f
Cw_ref ref vss 10f
Cw_q_ckp q_ckp vss 4f
Cw_q_ckn q_ckn vss 4f
Cw_q_da q_da vss 2f
Cw_q_db q_db vss 2f
.ends pll_loop
