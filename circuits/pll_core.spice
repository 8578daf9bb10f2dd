.subckt pll_core ref pfd_rst bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 gate_en fdiv lock_ok tune_ok vtune ck0 ck90 ck180 ck270 vdd vss

xloop ref pfd_rst bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 fdiv lock_ok tune_ok vtune ip in qp qn vdd vss pll_loop

* OUTPUT PHASES
* ck180 and ck270 come from the second side of the ck0 and ck90 converters.
xphase0 ip in gate_en ck0 ck180 vdd vss out_phase
xphase90 qp qn gate_en ck90 ck270 vdd vss out_phase
.ends pll_core

.subckt out_phase inp inn en q qb vdd vss
xcvt inp inn ck ckb vdd vss cml2cmos
xgate ck en q vdd vss out_gate
xgateb ckb en qb vdd vss out_gate ; the same load on both sides keeps the two phases apart by half a period
Cw_ck ck vss 5f
Cw_ckb ckb vss 5f
.ends out_phase
