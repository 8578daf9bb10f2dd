pfd and pump charge per cycle against phase offset around zero

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* The feedback period is 10 ps longer than the reference, so the phase error steps from
* -0.3 ns (feedback leading) by 10 ps a cycle through zero.
.param period=8n step=10p
Vref ref_src 0 pulse(0 {vdd} 1n 60p 60p {period/2-60p} {period})
Vfb fb_src 0 pulse(0 {vdd} 0.7n 60p 60p {period/2-60p} {period+step})
Rref ref_src ref_in 200
Rfb fb_src fb_in 200
XBREF ref ref_in vdd vss sg13g2_buf_2
XBFB fb fb_in vdd vss sg13g2_buf_2

* BIAS STAND-IN
* A current source with 10 Mohm output resistance and 1 kohm of routing stands in for the bias block.
Ibias vdd nbias 25u
Rbias_out vdd nbias 10meg
Rbias nbias iref 1k
Vvmid vmid_src 0 0.5
Rvmid vmid_src vmid 2k

* TRIM 8, ENABLED, NO PRESET, PFD RELEASED
Vt3 trim3 0 {vdd}
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt4 trim4 0 1k
Ven en 0 {vdd}
Rpre preset 0 1k
Rrst rst 0 1k

* BLOCKS, vctrl held
XPFD ref fb rst up upb dn dnb lock_ok vdd vss pfd
XCP up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en preset vmid vcp tune_ok vdd vss pump
Vmeter vcp vctrl 0
Vctrl vctrl 0 0.6

.control
* 5 ps steps at most, because 20 ps left about 0.6 fC rms of scatter per cycle at ff
tran 2p 489n 0 5p

* charge per cycle, offset sink removed, against phase error
let n = 0
let kmax = 59
let phase = -0.3e-9 + 10e-12*vector(60)
let charge = phase*0
while n <= kmax
  let t0 = 0.5n + n*8n
  let t1 = t0 + 8n
  meas tran qc integ i(Vmeter) from=$&t0 to=$&t1
  let charge[n] = qc
  let n = n + 1
end
* nominal offset sink put back
let offset = charge + 12.5e-6*8e-9
* slopes by least squares over eleven cycles, because single cycles scatter by about 1 fC
* The lead window starts at the second cycle, because the first one starts the PFD from its DC
* state and alone turned the lead slope negative.
let xs = phase[1,11]
let ys = offset[1,11]
let lo = mean((xs - mean(xs))*(ys - mean(ys)))/mean((xs - mean(xs))^2)
let xs = phase[25,35]
let ys = offset[25,35]
let mid = mean((xs - mean(xs))*(ys - mean(ys)))/mean((xs - mean(xs))^2)
let xs = phase[49,59]
let ys = offset[49,59]
let hi = mean((xs - mean(xs))*(ys - mean(ys)))/mean((xs - mean(xs))^2)
let gain_lead = lo*1e6
let gain_zero = mid*1e6
let gain_lag = hi*1e6
echo "gain_lead_ua = $&gain_lead"
echo "gain_zero_ua = $&gain_zero"
echo "gain_lag_ua = $&gain_lag"
let dz = gain_zero/((gain_lead + gain_lag)/2)
echo "gain_ratio_zero = $&dz"
let n = 0
while n <= kmax
  let ph = phase[n]*1e12
  let qf = charge[n]*1e15
  echo "phase_ps $&ph charge_fc $&qf"
  let n = n + 1
end
.endc
.end
