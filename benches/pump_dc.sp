pump output current, trim and mismatch at held vctrl

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS STAND-IN
* The bias block sources 25 uA into iref; a current source with 10 Mohm output resistance
* and 1 kohm of routing stands in for it.
Ibias vdd nbias 25u
Rbias_out vdd nbias 10meg
Rbias nbias iref 1k
Vvmid vmid_src 0 0.5
Rvmid vmid_src vmid 2k

* CONTROL INPUTS
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Rup up_src up 100
Rupb upb_src upb 100
Rdn dn_src dn 100
Rdnb dnb_src dnb 100
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Ven en 0 {vdd}
Vpre preset 0 0

* A 1 Tohm shunt on every node keeps the operating point solvable through the rppd string.
.options rshunt=1e12

* HELD OUTPUT
Vctrl vctrl 0 0.6

XP up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok vdd vss pump

.control
op
let tmp = v(vdd)
set vd = "$&tmp"
set worst = 0
set worst_comp = 0
set icp_err_worst = 0
foreach code 0 8 16 31
  let c = $code
  let b4 = floor(c/16)
  let b3 = floor((c - 16*b4)/8)
  let b2 = floor((c - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let x0 = $vd*b0
  let x1 = $vd*b1
  let x2 = $vd*b2
  let x3 = $vd*b3
  let x4 = $vd*b4
  alter Vt0 dc = $&x0
  alter Vt1 dc = $&x1
  alter Vt2 dc = $&x2
  alter Vt3 dc = $&x3
  alter Vt4 dc = $&x4
  set mis = 0
  foreach vc 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 1.0
    alter Vctrl dc = $vc

    * neither, UP alone, both, DN alone
    alter Vup dc = 0
    alter Vupb dc = $vd
    alter Vdn dc = 0
    alter Vdnb dc = $vd
    op
    let tmp = i(Vctrl)
    set inone = "$&tmp"
    alter Vup dc = $vd
    alter Vupb dc = 0
    op
    let tmp = i(Vctrl)
    set iup = "$&tmp"
    alter Vdn dc = $vd
    alter Vdnb dc = 0
    op
    let tmp = i(Vctrl)
    set iboth = "$&tmp"
    alter Vup dc = 0
    alter Vupb dc = $vd
    op
    let tmp = i(Vctrl)
    set idn = "$&tmp"

    let target = 50e-6 + 6.25e-6*$code
    let inone = $inone
    let iup = $iup - inone
    let iboth = $iboth - inone
    let idn = inone - $idn
    let m = 100*(iup - idn)/target
    let mis = $mis
    let worst_comp = $worst_comp
    let icp_err_worst = $icp_err_worst
    let vcv = $vc
    if vcv > 0.24 & vcv < 0.96
      if abs(m) > abs(mis)
        let mis = m
      end
    end
    * DN and the offset sink stop under the floor, so DN's compliance is read at the top only
    if vcv < 0.21 | vcv > 0.99
      let cu = 100*(iup/target - 1)
      if abs(cu) > abs(worst_comp)
        let worst_comp = cu
      end
    end
    if vcv > 0.99
      let cd = 100*(idn/target - 1)
      if abs(cd) > abs(worst_comp)
        let worst_comp = cd
      end
    end
    if vcv < 0.21
      let dnf = idn*1e6
      let off = -inone*1e6
      echo "dn_under_floor_ua_c$code = $&dnf"
      echo "offset_under_floor_ua_c$code = $&off"
    end
    if vcv > 0.59 & vcv < 0.61
      let iu = iup*1e6
      let id = idn*1e6
      let io = inone*1e6
      let ib = iboth*1e6
      let er = 100*((iup + idn)/2/target - 1)
      let ofr = -inone/((iup + idn)/2)*8
      echo "iup_ua_c$code = $&iu"
      echo "idn_ua_c$code = $&id"
      echo "ioffset_ua_c$code = $&io"
      echo "iboth_net_ua_c$code = $&ib"
      echo "icp_error_pct_c$code = $&er"
      echo "offset_ratio_x8_c$code = $&ofr"
      if abs(er) > abs(icp_err_worst)
        let icp_err_worst = er
      end
    end
    echo "sweep code $code vctrl $vc iup $&iup idn $&idn ioffset $&inone mismatch_pct $&m"
    set mis = "$&mis"
    set worst_comp = "$&worst_comp"
    set icp_err_worst = "$&icp_err_worst"
  end
  echo "mismatch_pct_c$code = $mis"
  let mis = $mis
  let worst = $worst
  if abs(mis) > abs(worst)
    let worst = mis
  end
  set worst = "$&worst"
end
echo "mismatch_worst_pct = $worst"
echo "compliance_error_worst_pct = $worst_comp"
echo "icp_error_worst_pct = $icp_err_worst"

* en low: nothing reaches vctrl
alter Vctrl dc = 0.6
alter Ven dc = 0
alter Vup dc = $vd
alter Vupb dc = 0
op
let ioff = abs(i(Vctrl))*1e9
echo "ileak_en_low_up_na = $&ioff"
alter Vup dc = 0
alter Vupb dc = $vd
alter Vdn dc = $vd
alter Vdnb dc = 0
op
let ioff = abs(i(Vctrl))*1e9
echo "ileak_en_low_dn_na = $&ioff"

* supply at code 8, pump idle
alter Ven dc = $vd
alter Vdn dc = 0
alter Vdnb dc = $vd
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = $vd
alter Vt4 dc = 0
op
let pw = -i(Vdd)*$vd*1e3
echo "pump_power_idle_mw = $&pw"

* tuning window, code 8, vctrl swept from a held source
dc Vctrl 0 $vd 2m
let half = $vd/2
meas dc window_low_v when v(tune_ok)=$&half rise=1
meas dc window_high_v when v(tune_ok)=$&half fall=1
let low_ratio = window_low_v/$vd
let high_ratio = window_high_v/$vd
echo "window_low_over_vdd = $&low_ratio"
echo "window_high_over_vdd = $&high_ratio"
.endc
.end
