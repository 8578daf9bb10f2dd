mmd_sequence: multi-modulus divider with p stepped through 16..31 just after each fdiv edge
.param fin=3.15g amp=0.2

* SUPPLY AND BIAS
vsup vdd 0 pwl(0 0 1n {vdd}) ; ramped, so the operating point starts from zero
ibias vdd ibias 50u

* CLOCK
* Thevenin model of a div2_quad output: 0.2 V amplitude a side around vdd - 0.22 V behind
* the 420 ohm load resistor of the divider.
vckp sckp 0 sin({vdd-0.22} {amp} {fin} 0 0 0)
vckn sckn 0 sin({vdd-0.22} {amp} {fin} 0 0 180)
rckp sckp ip 420
rckn sckn in 420

* DIVIDER
xmmd ip in p0 p1 p2 p3 ibias fdiv vdd 0 mmd
cfdiv fdiv 0 20f ; phase detector, loop logic clock and wire

* MODULUS SEQUENCE
* A 4-bit ripple counter clocked by fdiv steps p through 0..15, so every modulus from 16 to 31
* appears once and several bits change together. Each bit settles 150 ps after the one before,
* so p3 moves 0.6 ns after fdiv, later than the loop logic and its buffers would move it.
aclk [fdiv] [dfdiv] clkin
.model clkin adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
ab0 qb0 dfdiv null null q0 qb0 bit
ab1 qb1 qb0 null null q1 qb1 bit
ab2 qb2 qb1 null null q2 qb2 bit
ab3 qb3 qb2 null null q3 qb3 bit
.model bit d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p)
adrv [q0 q1 q2 q3] [d0 d1 d2 d3] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
rp0 d0 p0 200
rp1 d1 p1 200
rp2 d2 p2 200
rp3 d3 p3 200

.tran 5p 140n 0 5p

.control
set num_threads=1
run
meas tran supply_current avg i(vsup) from=20n to=140n
meas tran supply avg v(vdd) from=20n to=140n
let mmd_power_mw = -supply_current*supply*1e3
echo "mmd_power_mw = $&mmd_power_mw"
wrdata mmd_sequence.dat v(fdiv) v(ip) v(in) v(p0) v(p1) v(p2) v(p3)
.endc
.end
