div_quad: div2_quad driven like the tank and loaded by its real next stages
.param fin=6.15g amp=0.4

* SUPPLIES AND BIAS
* The divider has its own supply source so that its power is read alone.
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
ibias vdd_div ibias 50u
imod vdd ibias_mod 50u

* TANK
* 0.8 V peak differential around vdd, as the centre-tapped tank gives, behind 50 ohm a side.
vtp stp 0 sin({vdd} {amp} {fin} 0 0 0)
vtn stn 0 sin({vdd} {amp} {fin} 0 0 180)
rtp stp inp 50
rtn stn inn 50

* DIVIDER
xdiv inp inn ibias ip in qp qn vdd_div 0 div2_quad

* LOADS ON I
* First cell of the feedback divider (held at divide-by-2) and the retime converter, as in the
* mmd level, and the ck0 and ck180 converters.
xcell ip in 0 0 mod0 q1p q1n ibias_mod vdd 0 mmd_cml23
xcvtr ip in clkr vdd 0 cml2cmos
xcvt0 ip in ck0 vdd 0 cml2cmos
xcvt180 in ip ck180 vdd 0 cml2cmos
cl0 ck0 0 10f
cl180 ck180 0 10f
clr clkr 0 8f

* LOADS ON Q
xcvt90 qp qn ck90 vdd 0 cml2cmos
xcvt270 qn qp ck270 vdd 0 cml2cmos
cl90 ck90 0 10f
cl270 ck270 0 10f

* WIRE TO THE LOADS
cwip ip 0 8f
cwin in 0 8f
cwqp qp 0 8f
cwqn qn 0 8f

.ic v(ip)={vdd} v(in)={vdd-0.4}
.tran 3p 6n 0 3p

.control
set num_threads=1
run
meas tran div_current avg i(vdiv) from=3n to=6n
let div_power_mw = -div_current*v(vdd_div)[0]*1e3
echo "div_power_mw = $&div_power_mw"
wrdata div_quad.dat v(ip) v(in) v(qp) v(qn) v(ck0) v(ck90)
.endc
.end
