oscillator at band 8 and vtune 0.5 V from a 20 mV differential start
* SUPPLIES, ENABLE AND BAND 8
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VSS vss 0 0
Ren vddb en 10k
Rband0 vss band0 1k
Rband1 vss band1 1k
Rband2 vss band2 1k
Vband3 bandset3 0 {vdd}
Rband3 bandset3 band3 1k

* TUNING INPUT, C3 ON THE PIN
Vtune tuneset 0 0.5
Rtune tuneset vtune 200
Ctune vtune vss 1.4p

* OSCILLATOR
XBIAS en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vddb vss bias
XAMP outp outn ibg_vco itail vdd vss vco_amp
XTANK outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss vco_tank
XCOIL vdd outp outn vdd vss coil

* NEXT STAGE
XDIV outp outn ibg_cml div_ip div_in div_qp div_qn vddd vss div2_quad
* Estimated MMD first cell, retime converter and two output converters on each phase
Cmmd_ip div_ip vss 25f
Cmmd_in div_in vss 25f
Cretime_ip div_ip vss 15f
Cretime_in div_in vss 15f
Ccvt_ip div_ip vss 30f
Ccvt_in div_in vss 30f
Ccvt_qp div_qp vss 30f
Ccvt_qn div_qn vss 30f

* OTHER BIAS OUTPUTS
Rload_cp ibg_cp vss 12k
Rload_mmd ibg_mmd vss 12k
Cload_vmid vmid vss 2p

.ic v(outp)={vdd+0.01} v(outn)={vdd-0.01}
.option method=trap
.control
set num_threads=1
tran 3.03p 12n 0 3.03p
let vd = v(outp) - v(outn)
meas tran cycles20 trig vd val=0 rise=40 targ vd val=0 rise=60
meas tran peak max vd from=10n to=12n
meas tran valley min vd from=10n to=12n
meas tran idd avg i(VDD) from=10n to=12n
meas tran vdd_level avg v(vdd) from=10n to=12n
let freq_ghz = 20 / cycles20 / 1e9
let swing_v = (peak - valley) / 2
let core_power_mw = -idd * vdd_level * 1e3
print freq_ghz
print swing_v
print core_power_mw
.endc
.end
