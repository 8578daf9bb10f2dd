mmd: multi-modulus divider clocked by the loaded div2_quad, p stepped after each fdiv edge
.param fin=3.15g pdelay=1.11n

* SUPPLIES AND BIAS
* The MMD has a supply of its own, so its power can be read alone.
vsup vdd 0 pwl(0 0 1n {vdd})
vdiv vdd_div 0 pwl(0 0 1n {vdd})
vlog vlog_source 0 pwl(0 0 1n {vdd})
* The logic supply comes through 1 ohm and a decoupling capacitor. With an ideal source ngspice
* stopped with too small a time step on its branch when the p buffers switched.
rlog vlog_source vdd_log 1
clog vdd_log 0 20p
ibias vdd ibias 50u
idiv vdd_div ibias_div 50u

* TANK
* The tank swings 0.8 V peak differential around vdd. Each side comes through 50 ohm.
vtp stp 0 sin({vdd} 0.4 {2*fin} 0 0 0)
vtn stn 0 sin({vdd} 0.4 {2*fin} 0 0 180)
rtp stp tp 50
rtn stn tn 50

* DIVIDE-BY-2 AND ITS LOADS
* I drives the MMD and the ck0 and ck180 converters, Q the ck90 and ck270 converters.
xdiv tp tn ibias_div ip in qp qn vdd_div 0 div2_quad
xcvt0 ip in ck0 ck0_opp vdd_div 0 cml2cmos
xcvt180 in ip ck180 ck180_opp vdd_div 0 cml2cmos
xcvt90 qp qn ck90 ck90_opp vdd_div 0 cml2cmos
xcvt270 qn qp ck270 ck270_opp vdd_div 0 cml2cmos
cck0 ck0 0 10f
cck180 ck180 0 10f
cck90 ck90 0 10f
cck270 ck270 0 10f
cwip ip 0 8f
cwin in 0 8f
cwqp qp 0 8f
cwqn qn 0 8f

* DIVIDER
xmmd ip in p0 p1 p2 p3 ibias fdiv vdd 0 mmd
cfdiv fdiv 0 15f

* MODULUS PLAYER
* One step of mmd_moduli.txt per rising edge of fdiv. The state is held back by pdelay, so p
* reaches the MMD late in its window, as the loop logic may deliver it.
xfdivbuf fdiv_buf fdiv vdd_log 0 sg13g2_buf_1
vlow low 0 0
ain [fdiv_buf low] [fdiv_d low_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aplay [low_d] fdiv_d null [q3 q2 q1 q0] player
.model player d_state(clk_delay={pdelay} reset_delay=10p state_file="mmd_moduli.txt" reset_state=0)
aout [q3 q2 q1 q0] [pd3 pd2 pd1 pd0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
xpbuf0 p0 pd0 vdd_log 0 sg13g2_buf_2
xpbuf1 p1 pd1 vdd_log 0 sg13g2_buf_2
xpbuf2 p2 pd2 vdd_log 0 sg13g2_buf_2
xpbuf3 p3 pd3 vdd_log 0 sg13g2_buf_2
cp0 p0 0 4f
cp1 p1 0 4f
cp2 p2 0 4f
cp3 p3 0 4f

.tran 2p {stop} 0 4p

.control
set num_threads=1
run
meas tran supply_current avg i(vsup) from={start} to={stop}
meas tran supply avg v(vdd) from={start} to={stop}
let mmd_power_mw = -supply_current*supply*1e3
echo "mmd_power_mw = $&mmd_power_mw"
wrdata mmd.dat v(fdiv) v(ip) v(in) v(p0) v(p1) v(p2) v(p3) v(xmmd.mod1d) v(xmmd.clk1) v(xmmd.mod3) v(xmmd.xcell0.en) v(xmmd.q1p) v(xmmd.q1n)
.endc
.end
