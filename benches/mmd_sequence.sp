mmd_sequence: multi-modulus divider with p played after each fdiv edge as the loop logic does
.param fin=3.15g

* SUPPLY AND BIAS
vsup vdd 0 pwl(0 0 1n {vdd}) ; ramped, so the operating point starts from zero
ibias vdd ibias 50u

* CLOCK
.include mmd_clock.inc

* DIVIDER
xmmd ip in p0 p1 p2 p3 ibias fdiv vdd 0 mmd
cfdiv fdiv 0 15f ; phase detector and wire

* MODULUS PLAYER
* The moduli come in the order of mmd_moduli.txt, one step per rising edge of fdiv. The path
* from fdiv to p is the one of the loop logic: an input buffer, 10 ps in the logic, a 20 ps
* bridge and a kit buffer on each p pin, about 135 ps in all at typical.
xfdivbuf fdiv_buf fdiv vdd 0 sg13g2_buf_1
vlow low 0 0
ain [fdiv_buf low] [fdiv_d low_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aplay [low_d] fdiv_d null [q3 q2 q1 q0] player
.model player d_state(clk_delay=10p reset_delay=10p state_file="mmd_moduli.txt" reset_state=0)
aout [q3 q2 q1 q0] [pd3 pd2 pd1 pd0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
xpbuf0 p0 pd0 vdd 0 sg13g2_buf_2
xpbuf1 p1 pd1 vdd 0 sg13g2_buf_2
xpbuf2 p2 pd2 vdd 0 sg13g2_buf_2
xpbuf3 p3 pd3 vdd 0 sg13g2_buf_2
cp0 p0 0 4f
cp1 p1 0 4f
cp2 p2 0 4f
cp3 p3 0 4f

.tran 5p {stop} 0 5p

.control
set num_threads=1
run
meas tran supply_current avg i(vsup) from=20n to={stop}
meas tran supply avg v(vdd) from=20n to={stop}
let mmd_power_mw = -supply_current*supply*1e3
echo "mmd_power_mw = $&mmd_power_mw"
wrdata mmd_sequence.dat v(fdiv) v(ip) v(in) v(p0) v(p1) v(p2) v(p3) v(xmmd.mod1d) v(xmmd.q1p) v(xmmd.q1n)
.endc
.end
