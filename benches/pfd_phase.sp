pfd, pump and loop filter at 125 MHz with fixed feedback phase

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* Each clock comes from a pulse source through 200 ohm and a kit buffer, so the PFD sees real edges.
.param period=8n lag=1n duty=0.5
Vref ref_src 0 pulse(0 {vdd} 1n 60p 60p {duty*period-60p} {period})
Vfb fb_src 0 pulse(0 {vdd} {1n+lag} 60p 60p {period/2-60p} {period})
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

* BLOCKS
Vddpfd vdd_pfd 0 {vdd}
Vddcp vdd_cp 0 {vdd}
XPFD ref fb rst up upb dn dnb lock_ok vdd_pfd vss pfd
XCP up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en preset vmid vcp tune_ok vdd_cp vss pump
Vmeter vcp vctrl 0
XLF vctrl vtune vdd vss loop_filter
Cpin vtune 0 150f  ; vtune pin of the tank

.ic v(vctrl)=0.6 v(xlf.nz)=0.6 v(vtune)=0.6

.control
foreach lagv 0.2n 1n 3n 3.8n -0.5n
  alterparam lag = $lagv
  reset
  tran 4p 49.5n 0 20p

  * net charge into vctrl over the last three cycles, per cycle
  meas tran qnet integ i(Vmeter) from=25n to=49n
  let qcyc = qnet/3*1e15
  let lagn = $lagv
  let qexp = 100e-6*(lagn - 1e-9)*1e15
  meas tran vnz0 find v(xlf.nz) at=9n
  meas tran vnz1 find v(xlf.nz) at=49n
  let dvnz = (vnz1 - vnz0)*1e3
  meas tran ipfd avg i(Vddpfd) from=25n to=49n
  meas tran icp avg i(Vddcp) from=25n to=49n
  let ppfd = -ipfd*v(vdd)[0]*1e6
  let pcp = -icp*v(vdd)[0]*1e6

  * lock_ok against the rule, on the cycle that starts at the fifth rising edge of ref
  meas tran tr5 when v(ref)=0.6 rise=5
  meas tran tf5 when v(ref)=0.6 fall=5
  let tsample = tr5 + 8n - 0.1n
  let tr0 = tr5 - 1.5n
  meas tran dn_at_rise find v(dn) at=$&tr5
  meas tran up_at_fall find v(up) at=$&tf5
  meas tran lk find v(lock_ok) at=$&tsample
  let vd = v(vdd)[0]
  let rule = (dn_at_rise lt vd/2) and (up_at_fall lt vd/2)
  let seen = lk gt vd/2
  let agree = 1 - abs(rule - seen)

  * pulse widths and complement skew on the same cycle
  meas tran tupr when v(up)=0.6 rise=1 from=$&tr0
  meas tran tupf when v(up)=0.6 fall=1 from=$&tr5
  meas tran tdnr when v(dn)=0.6 rise=1 from=$&tr0
  meas tran tdnf when v(dn)=0.6 fall=1 from=$&tdnr
  meas tran tupbf when v(upb)=0.6 fall=1 from=$&tr0
  meas tran tupbr when v(upb)=0.6 rise=1 from=$&tupbf
  meas tran tdnbr when v(dnb)=0.6 rise=1 from=$&tdnr
  meas tran tdnbf when v(dnb)=0.6 fall=1 from=$&tr0
  let wup = (tupf - tupr)*1e12
  let wdn = (tdnf - tdnr)*1e12
  let upfall = (tupf - tf5)*1e12
  let skup = max(abs(tupbf - tupr), abs(tupbr - tupf))*1e12
  let skdn = max(abs(tdnbf - tdnr), abs(tdnbr - tdnf))*1e12
  * within the lock flop's setup window the rule is not judged
  let guard = abs(tupf - tf5) lt 150p

  set tag = lag_0p2
  if lagn > 0.9e-9 & lagn < 1.1e-9
    set tag = lag_1p0
  end
  if lagn > 2.9e-9 & lagn < 3.1e-9
    set tag = lag_3p0
  end
  if lagn > 3.7e-9
    set tag = lag_3p8
  end
  if lagn < 0
    set tag = lead_0p5
  end
  echo "qcycle_fc_$tag = $&qcyc"
  echo "power_pfd_uw_$tag = $&ppfd"
  echo "power_pump_uw_$tag = $&pcp"
  echo "qexpected_fc_$tag = $&qexp"
  echo "dv_c1_mv_$tag = $&dvnz"
  echo "lock_ok_$tag = $&seen"
  echo "lock_rule_$tag = $&rule"
  echo "lock_agrees_$tag = $&agree"
  echo "lock_in_setup_window_$tag = $&guard"
  echo "up_fall_after_ref_fall_ps_$tag = $&upfall"
  echo "width_up_ps_$tag = $&wup"
  echo "width_dn_ps_$tag = $&wdn"
  echo "skew_up_ps_$tag = $&skup"
  echo "skew_dn_ps_$tag = $&skdn"
end
.endc
.end
