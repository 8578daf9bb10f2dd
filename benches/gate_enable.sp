gate_enable: out_gate with en toggled at sixteen phases of ck
.param fck=3.15g tper={1/fck} step={5.03125/fck}

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
* A cml2cmos output, as a 48 % duty square wave with 30 ps edges behind 100 ohm.
vck sck 0 pulse(0 {vdd} 0.2n 30p 30p {0.48*tper-30p} {tper})
rck sck ck 100

* ENABLE
* en toggles every 5 1/32 clock periods, so over 32 toggles each edge of en meets 16 phases of ck.
ven sen 0 pulse(0 {vdd} 2n 50p 50p {step-50p} {2*step})
ren sen en 100

* GATE AND LOAD
xgate ck en q vdd 0 out_gate
cq q 0 40f

.tran 2p 60n 0 2p

.control
set num_threads=1
run
meas tran supply_current avg i(vsup) from=5n to=60n
meas tran supply avg v(vdd) from=5n to=60n
let gate_power_mw = -supply_current*supply*1e3
echo "gate_power_mw = $&gate_power_mw"
wrdata gate_enable.dat v(q) v(ck) v(en)
.endc
.end
