bias power-up from zero state
* SUPPLY AND ENABLE
VDD vdd 0 dc {vdd} ac 1 pwl(0 0 50n {vdd})
VSS vss 0 0
Ren vdd en 10k
Cen en 0 20f

XB en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias

* LOADS
Vcp ibg_cp 0 0.3
Vvco ibg_vco 0 0.35
Vcml ibg_cml 0 0.6
Vmmd ibg_mmd 0 0.6
Cmid vmid 0 2p
* the tank's decoupling on the varactor group biases
Cvar0 vvar0 0 8p
Cvar1 vvar1 0 8p
Cvar2 vvar2 0 8p
Imid vmid 0 pwl(0 0 2.2u 0 2.22u 30u 2.6u 30u 2.62u -30u 3u -30u)

.control
set num_threads=1

* GROUP BIAS FINAL VALUES
* The biases creep on through the pseudo-resistors for up to 0.7 ms, so their final value is the
* operating point with en high, where the fast-start pulse has ended.
op
let tap0_offset_pct = (v(vvar0)/v(xb.sv0) - 1)*100
let tap1_offset_pct = (v(vvar1)/v(xb.sv1) - 1)*100
let tap2_offset_pct = (v(vvar2)/v(xb.sv2) - 1)*100
let vvar0_dc = v(vvar0)
let vvar1_dc = v(vvar1)
let vvar2_dc = v(vvar2)
set dc0 = "$&vvar0_dc"
set dc1 = "$&vvar1_dc"
set dc2 = "$&vvar2_dc"
print tap0_offset_pct
print tap1_offset_pct
print tap2_offset_pct
print vvar0_dc
print vvar1_dc
print vvar2_dc

* POWER-UP
tran 0.1n 3u uic
let stop = time[length(time)-1]
if stop < 2.999e-6
  echo "error: power-up record ends early"
end
let icp = i(Vcp)
let ivco = i(Vvco)
let icml = i(Vcml)
let immd = i(Vmmd)
meas tran icp_final avg icp from=1.8u to=2u
meas tran ivco_final avg ivco from=1.8u to=2u
meas tran icml_final avg icml from=1.8u to=2u
meas tran immd_final avg immd from=1.8u to=2u
meas tran vmid_final avg v(vmid) from=1.8u to=2u
meas tran idd_final avg i(VDD) from=1.8u to=2u
meas tran vdd_final avg v(vdd) from=1.8u to=2u
let half = vdd_final/2
meas tran en_up when v(en)=$&half rise=1
let err = abs(ivco/ivco_final - 1)
let late = time gt 50n
let bad = (err gt 0.01) * late
let bias_settle_ns = (vecmax(time*bad) - 50n)*1e9

* FAST START AND GROUP SETTLING
* Settled means every group within 0.5 % of its operating point from then to the end of the record.
meas tran fast_start_end when v(xb.fs)=$&half fall=1
let fast_start_ns = (fast_start_end - en_up)*1e9
let err0 = abs(v(vvar0)/$dc0 - 1)
let err1 = abs(v(vvar1)/$dc1 - 1)
let err2 = abs(v(vvar2)/$dc2 - 1)
let vvar_err = err0*(err0 ge err1)*(err0 ge err2) + err1*(err1 gt err0)*(err1 ge err2) + err2*(err2 gt err0)*(err2 gt err1)
let vvar_bad = vvar_err gt 0.005
let vvar_settle_ns = (vecmax(time*vvar_bad) - en_up)*1e9
let at_1us = en_up + 1u
meas tran vvar_err_1us find vvar_err at=$&at_1us
meas tran vvar_err_end find vvar_err at=2.99u
let vvar_err_1us_pct = vvar_err_1us*100
let vvar_err_end_pct = vvar_err_end*100

let bias_power_mw = -idd_final*vdd_final*1e3
meas tran vmid_sink avg v(vmid) from=2.5u to=2.6u
meas tran vmid_source avg v(vmid) from=2.9u to=3u
let vmid_sink_shift_mv = (vmid_sink - vmid_final)*1e3
let vmid_source_shift_mv = (vmid_source - vmid_final)*1e3
let ibg_cp_ua = icp_final*1e6
let ibg_vco_ua = ivco_final*1e6
let ibg_cml_ua = icml_final*1e6
let ibg_mmd_ua = immd_final*1e6
print bias_settle_ns
print bias_power_mw
print ibg_cp_ua
print ibg_vco_ua
print ibg_cml_ua
print ibg_mmd_ua
print vmid_final
print vmid_sink_shift_mv
print vmid_source_shift_mv
print fast_start_ns
print vvar_settle_ns
print vvar_err_1us_pct
print vvar_err_end_pct
wrdata bias_wave.txt ivco v(vmid) v(vvar0) v(vvar1) v(vvar2) v(xb.fs) v(xb.dl)

* RIPPLE AND NOISE CORNER
* Supply ripple into the group biases at the settled bias point with en held high. Its -3 dB
* point is the pseudo-resistor's corner with the 8 pF.
alter VDD dc = $&vdd_final
op
ac dec 20 10 100meg
let low0 = vdb(vvar0)[0] - 3
let low1 = vdb(vvar1)[0] - 3
let low2 = vdb(vvar2)[0] - 3
meas ac vvar0_corner_hz when vdb(vvar0)=$&low0 fall=1
meas ac vvar1_corner_hz when vdb(vvar1)=$&low1 fall=1
meas ac vvar2_corner_hz when vdb(vvar2)=$&low2 fall=1
meas ac vvar0_ripple_1m_db find vdb(vvar0) at=1meg
meas ac vvar2_ripple_1m_db find vdb(vvar2) at=1meg
.endc
.end
