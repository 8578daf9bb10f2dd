pfd with a slow reference edge, off-centre duty, slow feedback and a stopped reference

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* The reference passes a kit AND-OR gate and a single-strength buffer into 20 fF of wire, so it
* reaches the PFD slower than in the other benches. en low parks it low, hold high parks it high.
.param period=8n lag=1n duty=0.5 fbper=8n tstop=1u tstuck=1u
Vref ref_src 0 pulse(0 {vdd} 1n 60p 60p {duty*period-60p} {period})
Vfb fb_src 0 pulse(0 {vdd} {1n+lag} 60p 60p {fbper/2-60p} {fbper})
Ven en_src 0 pwl(0 {vdd} {tstop} {vdd} {tstop+60p} 0)
Vhold hold_src 0 pwl(0 0 {tstop+tstuck} 0 {tstop+tstuck+60p} {vdd})
Rref ref_src ref_a 200
Ren en_src en 200
Rhold hold_src hold 200
Rfb fb_src fb_in 200
XGREF ref_in ref_a en hold vdd vss sg13g2_a21o_1
XBREF ref ref_in vdd vss sg13g2_buf_1
Cw_ref_bench ref 0 20f
XBFB fb fb_in vdd vss sg13g2_buf_2

* PFD WITH PUMP SWITCH GATE LOADS
XPFD ref fb up upb dn dnb lock_ok vdd vss pfd
Cup up 0 30f
Cupb upb 0 30f
Cdn dn 0 30f
Cdnb dnb 0 30f

.control
* DUTY AND PHASE
foreach dutyv 0.45 0.55
  foreach lagv 0.2n 1n -0.5n
    alterparam duty = $dutyv
    alterparam lag = $lagv
    reset
    tran 4p 41.5n 0 20p
    let vd = v(vdd)[0]
    let half = vd/2
    meas tran tr4 when v(ref)=$&half rise=4
    meas tran tf4 when v(ref)=$&half fall=4
    let tsample = tr4 + 8n - 0.05n
    meas tran dn_at_rise find v(dn) at=$&tr4
    meas tran up_at_fall find v(up) at=$&tf4
    meas tran lk find v(lock_ok) at=$&tsample
    let rule = (dn_at_rise lt vd/2) and (up_at_fall lt vd/2)
    let seen = lk gt vd/2
    let agree = 1 - abs(rule - seen)
    let dutyn = $dutyv
    let lagn = $lagv
    set tag = d55
    if dutyn < 0.5
      set tag = d45
    end
    set lagtag = lag_0p2
    if lagn > 0.5e-9
      set lagtag = lag_1p0
    end
    if lagn < 0
      set lagtag = lead_0p5
    end
    echo "lock_ok_{$tag}_{$lagtag} = $&seen"
    echo "lock_agrees_{$tag}_{$lagtag} = $&agree"
  end
end

* FEEDBACK 10 % SLOW
alterparam duty = 0.5
alterparam lag = 0
alterparam fbper = 8.8n
reset
tran 4p 180n 0 20p
let vd = v(vdd)[0]
let half = vd/2
meas tran up_mean avg v(up) from=20n to=180n
meas tran dn_mean avg v(dn) from=20n to=180n
let n = 0
let highs = 0
while n < 18
  let t = 20.95n + n*8n
  meas tran lkn find v(lock_ok) at=$&t
  if lkn > half
    let highs = highs + 1
  end
  let n = n + 1
end
let upduty = up_mean/vd
let dnduty = dn_mean/vd
echo "slow_fb_up_duty = $&upduty"
echo "slow_fb_dn_duty = $&dnduty"
echo "slow_fb_lock_ok_cycles_of_18 = $&highs"

* REFERENCE STOPPED
* Reference parked low from 100 ns and high from 1.1 us, feedback still running. Neither dynamic
* flop node may drift into a false UP, and DN must stay asserted.
alterparam fbper = 8n
alterparam lag = 1n
alterparam tstop = 100n
alterparam tstuck = 1u
reset
tran 10p 2.1u 0 50p
let vd = v(vdd)[0]
meas tran up_max_ref_low max v(up) from=200n to=1.1u
meas tran dn_min_ref_low min v(dn) from=200n to=1.1u
meas tran up_max_ref_high max v(up) from=1.2u to=2.1u
meas tran dn_min_ref_high min v(dn) from=1.2u to=2.1u
let a = up_max_ref_low/vd
let b = dn_min_ref_low/vd
let c = up_max_ref_high/vd
let d = dn_min_ref_high/vd
echo "stopped_low_up_max_of_vdd = $&a"
echo "stopped_low_dn_min_of_vdd = $&b"
echo "stopped_high_up_max_of_vdd = $&c"
echo "stopped_high_dn_min_of_vdd = $&d"
.endc
.end
