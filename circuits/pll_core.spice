.subckt pll_core ref pfd_rst bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 gate_en fdiv lock_ok tune_ok vtune ck0 ck90 ck180 ck270 vdd vss

xloop ref pfd_rst bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 fdiv lock_ok tune_ok vtune ip in qp qn vdd vss pll_loop

* OUTPUT PHASES
xphase0 ip in gate_en ck0 vdd vss out_phase
xphase90 qp qn gate_en ck90 vdd vss out_phase
xphase180 in ip gate_en ck180 vdd vss out_phase
xphase270 qn qp gate_en ck270 vdd vss out_phase
.ends pll_core

.subckt out_phase inp inn en q vdd vss
xcvt inp inn ck ck_opp vdd vss cml2cmos
xgate ck en q vdd vss out_gate
Cw_ck ck vss 5f
.ends out_phase
