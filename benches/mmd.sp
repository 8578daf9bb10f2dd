mmd: feedback divider on the real oscillator and divide-by-2, p from a player behind the kit buffers

* SUPPLIES
* The MMD has a supply of its own, so its power can be read alone. It ramps up while the
* oscillator starts, because the operating point with its flops and latches powered fails.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
VDDQ vddq 0 pwl(0 0 0.5n {vdd})
VDDM vddm 0 pwl(0 0 0.5n {vdd})
VSS vss 0 0
vlog vlog_source 0 pwl(0 0 1n {vdd})
* The logic supply comes through 1 ohm and a decoupling capacitor. With an ideal source ngspice
* stopped with too small a time step on its branch when the p buffers switched.
rlog vlog_source vdd_log 1
clog vdd_log 0 20p
Ren vddb en 10k

* BAND AND TUNING
@BAND@
Vtune tuneset 0 @VTUNE@
Rtune tuneset vtune 200
Ctune vtune vss 1.4p

* OSCILLATOR, AS IN PLL_LOOP
XBIAS en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vddb vss bias
XAMP outp outn ibg_vco itail vdd vss vco_amp
XTANK outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss vco_tank
XCOIL vdd outp outn vdd vss coil
Rload_cp ibg_cp vss 12k
Cload_vmid vmid vss 2p

* QUADRATURE DIVIDER AND OUTPUT PHASES
* Each phase converter drives the first two inverters of its output gate, as in the divider
* bench.
XDIV outp outn ibg_cml ip in qp qn vddd vss div2_quad
@PHASES@

* FEEDBACK DIVIDER AND Q DUMMY, AS IN PLL_LOOP
XMMD ip in p0 p1 p2 p3 ibg_mmd fdiv vddm vss mmd
Cw_fdiv fdiv vss 10f
Cpfd_fb fdiv vss 5f
xq_cell qp qn vss vss q_modout q_outp q_outn ibg_mmd vddq vss mmd_cml23
xq_cvt qp qn q_clkr q_clkr_opp vddq vss cml2cmos

* MODULUS PLAYER
* Two players step through mmd_moduli.txt on each rising edge of fdiv, one early and one late
* in the window that the logic may use. The late player's fifth bit selects which of the two
* reaches the pins. It switches 20 ps after the late player has moved, when both agree.
xfdivbuf fdiv_buf fdiv vdd_log 0 sg13g2_buf_1
vlow low 0 0
ain [fdiv_buf low] [fdiv_d low_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aearly [low_d] fdiv_d null [e3 e2 e1 e0 es] early_player
alate [low_d] fdiv_d null [l3 l2 l1 l0 ls] late_player
.model early_player d_state(clk_delay=@EARLY@ reset_delay=10p state_file="mmd_moduli.txt" reset_state=0)
.model late_player d_state(clk_delay=@LATE@ reset_delay=10p state_file="mmd_moduli.txt" reset_state=0)
aselect ls select select_delay
.model select_delay d_buffer(rise_delay=20p fall_delay=20p)
anotselect select notselect quick_inverter
.model quick_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model quick_and d_and(rise_delay=1p fall_delay=1p)
.model quick_or d_or(rise_delay=1p fall_delay=1p)
@MUX@
aout [q3 q2 q1 q0] [pd3 pd2 pd1 pd0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
xpbuf0 p0 pd0 vdd_log 0 sg13g2_buf_2
xpbuf1 p1 pd1 vdd_log 0 sg13g2_buf_2
xpbuf2 p2 pd2 vdd_log 0 sg13g2_buf_2
xpbuf3 p3 pd3 vdd_log 0 sg13g2_buf_2
cp0 p0 0 4f
cp1 p1 0 4f
cp2 p2 0 4f
cp3 p3 0 4f

@START@
.option method=trap rshunt=@RSHUNT@

.control
set num_threads=1
@SAVE@
tran @STEP@ @STOP@ 0 @STEP@
rusage traniter tranpoints
meas tran supply_current avg i(VDDM) from=@FROM@ to=@STOP@
let mmd_power_mw = -supply_current*@VDD@*1e3
echo "mmd_power_mw = $&mmd_power_mw"
@CONTROL@
set wr_singlescale
wrdata mmd.dat @RECORD@
.endc
.end
