pump preset, release and en

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS STAND-IN
* A current source with 10 Mohm output resistance and 1 kohm of routing stands in for the bias
* block, and 200 ohm behind 0.5 V stands in for its vmid buffer.
Ibias vdd nbias 25u
Rbias_out vdd nbias 10meg
Rbias nbias iref 1k
Vvmid vmid_src 0 0.5
Rvmid vmid_src vmid 200

* IDLE PFD OUTPUTS, TRIM 8
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vt3 trim3 0 {vdd}
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt4 trim4 0 1k
Ven en 0 {vdd}

* PRESET high from 20 ns to 4 us
Vpre pre_src 0 pwl(0 0 20n 0 20.1n {vdd} 4000n {vdd} 4000.1n 0)
Rpre pre_src preset 100

XCP up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en preset vmid vcp tune_ok vdd vss pump
Vmeter vcp vctrl 0
XLF vctrl vtune vdd vss loop_filter
Cpin vtune 0 150f  ; vtune pin of the tank

.ic v(vctrl)=0.1 v(xlf.nz)=0.1 v(vtune)=0.1

.control
foreach enable 1 0
  if $enable = 0
    alter Ven dc = 0
  end
  tran 2n 5000n 0 5n
  * settling to 20 mV below the value held at the end of the preset
  meas tran v_end find v(vtune) at=3990n
  meas tran c1_end find v(xlf.nz) at=3990n
  let v_near = v_end - 0.02
  let c1_near = c1_end - 0.02
  meas tran t_vctrl when v(vtune)=$&v_near rise=1
  meas tran t_c1 when v(xlf.nz)=$&c1_near rise=1
  let t_vctrl_ns = (t_vctrl - 20n)*1e9
  let t_c1_ns = (t_c1 - 20n)*1e9
  meas tran i_rel avg i(Vmeter) from=4200n to=5000n
  let i_rel_ua = i_rel*1e6
  meas tran tok find v(tune_ok) at=3990n
  let tok_level = tok/v(vdd)[0]
  echo "preset_vtune_settle_ns_en$enable = $&t_vctrl_ns"
  echo "preset_c1_settle_ns_en$enable = $&t_c1_ns"
  echo "preset_vtune_v_en$enable = $&v_end"
  echo "preset_c1_v_en$enable = $&c1_end"
  echo "released_pump_current_ua_en$enable = $&i_rel_ua"
  echo "tune_ok_at_vmid_en$enable = $&tok_level"
end
.endc
.end
