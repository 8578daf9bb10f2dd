pfd with a slow reference edge, off-centre duty, slow feedback and a stopped reference

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* The reference passes a kit AND-OR gate and a single-strength buffer into 20 fF of wire, so it
* reaches the PFD slower than in the other benches. en low parks it low, hold high parks it high.
.param period=8n lag=1n duty=0.5 fbper=8n tstop=1u tstuck=1u trel=0.2n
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

* RESET FROM THE SEQUENCER
* Held from the start and let go at trel. The release cases below place trel across the cycle.
Vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+60p} 0)
Rrst rst_src rst_in 200
XBRST rst rst_in vdd vss sg13g2_buf_1

* PFD WITH PUMP SWITCH GATE LOADS
XPFD ref fb rst up upb dn dnb lock_ok vdd vss pfd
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

* RESET RELEASE ACROSS THE CYCLE
* rst is let go at eight points of the fourth reference cycle (six drawn with a fixed seed, one
* 40 ps after a falling edge and one 0.2 ns before a rising edge), with the feedback 0.4 ns late
* and 0.4 ns early. The first UP and DN pulses after the release must differ in width by the
* phase error seen at the PFD pins, between the first rising ref and fb edges after the release.
* The slow reference path of this deck gives the PFD a static offset of its own, so the first
* pulse pair is judged against the third, which sees the same placed error.
alterparam fbper = 8n
alterparam tstop = 1u
alterparam tstuck = 1u
alterparam duty = 0.5
set worst_error = 0
set worst_offset = 0
set worst_pairing = 1
set worst_held = 0
set worst_retime = 0
foreach lagv 0.4n -0.4n
  foreach frac 0.179 0.64 0.467 0.371 0.355 0.791 0.505 0.975
    let trel = 25n + $frac*8n
    set trelv = "$&trel"
    alterparam lag = $lagv
    alterparam trel = $trelv
    reset
    tran 4p 60n 0 20p
    let vd = v(vdd)[0]
    let half = vd/2
    meas tran held_up max v(up) from=0 to=$trelv
    meas tran held_dn max v(dn) from=0 to=$trelv
    meas tran tclr when v(xpfd.clr)=$&half fall=1 from=$trelv
    let tback = tclr - 4.5n
    meas tran tfall when v(ref)=$&half fall=1 from=$&tback
    meas tran tref when v(ref)=$&half rise=1 from=$&tclr
    meas tran tfb when v(fb)=$&half rise=1 from=$&tclr
    meas tran tupr when v(up)=$&half rise=1 from=$&tclr
    meas tran tupf when v(up)=$&half fall=1 from=$&tupr
    meas tran tdnr when v(dn)=$&half rise=1 from=$&tclr
    meas tran tdnf when v(dn)=$&half fall=1 from=$&tdnr
    meas tran tup3r when v(up)=$&half rise=3 from=$&tclr
    meas tran tup3f when v(up)=$&half fall=3 from=$&tclr
    meas tran tdn3r when v(dn)=$&half rise=3 from=$&tclr
    meas tran tdn3f when v(dn)=$&half fall=3 from=$&tclr
    let placed = (tfb - tref)*1e12
    let seen = ((tupf - tupr) - (tdnf - tdnr))*1e12
    let steady = ((tup3f - tup3r) - (tdn3f - tdn3r))*1e12
    let error = seen - steady
    let offset = steady - placed
    let retime = (tclr - tfall)*1e12
    let pairing = (tupr gt tref) and (tupr lt tref + 1n) and (tdnr gt tfb) and (tdnr lt tfb + 1n)
    let held = max(held_up, held_dn)/vd
    echo "release frac $frac lag $lagv placed_ps $&placed first_ps $&seen third_ps $&steady first_less_third_ps $&error clr_after_ref_fall_ps $&retime paired $&pairing"
    let worst_error = $worst_error
    let worst_offset = $worst_offset
    if abs(offset) > abs(worst_offset)
      let worst_offset = offset
    end
    let worst_pairing = $worst_pairing
    let worst_held = $worst_held
    let worst_retime = $worst_retime
    if abs(error) > abs(worst_error)
      let worst_error = error
    end
    if pairing < worst_pairing
      let worst_pairing = pairing
    end
    if held > worst_held
      let worst_held = held
    end
    if retime > worst_retime
      let worst_retime = retime
    end
    set worst_error = "$&worst_error"
    set worst_offset = "$&worst_offset"
    set worst_pairing = "$&worst_pairing"
    set worst_held = "$&worst_held"
    set worst_retime = "$&worst_retime"
  end
end
echo "release_error_ps_worst = $worst_error"
echo "release_static_offset_ps_worst = $worst_offset"
echo "release_paired_all = $worst_pairing"
echo "release_held_max_of_vdd = $worst_held"
echo "release_after_ref_fall_ps_worst = $worst_retime"
.endc
.end
