.subckt mmd_tspc23 clk p modin modout out vdd vss

* The cell keeps r = not Q1 and modout = M, both taken on the rising edge of clk:
* r+ = Q1 + M p and modout+ = Q1 modin. Both flops share the first stage, whose node a
* holds Q1. The next cell clocks on the rising edge of out = Q1, when a is low, so modin
* may move while clk is high without discharging the modout flop.

* SHARED FIRST STAGE
XM1 x1 r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two PMOS in series
XM2 a clk x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 a r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* STATE FLOP, r+ = a + modout p
* p may move at any time, so it must be settled at the edge where modout is high.
XM4 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 b a y1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; b falls well before r can follow
XM6 b modout y2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; the swallow path is three high, so it gets the widest devices
XM7 y2 p y1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM8 y1 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM9 r b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow rise keeps a high while both flops evaluate
XM10 r clk y3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; b falls first, so r dips well above the output threshold
XM11 y3 b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* MODOUT FLOP, modout+ = a modin
XM12 c clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 c a y4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; c must fall before r rises and pulls a down
XM14 y4 modin y5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM15 y5 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM16 modout c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; rising modout of the last cell is on the retime path
XM17 modout clk y6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM18 y6 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* MODOUT KEEPER
* modout floats while clk is low, and c rising under XM16 pushed it 0.3 to 0.4 V over the
* supply. It is held high through the low half of clk and left free while the cell evaluates.
XM21 modoutb modout vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM22 modoutb modout vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM23 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clocked device away from modout
XM24 modout modoutb x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
* Static drive for the next cell clock, and a filter for the dip on r.
XM19 out r vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low threshold, so the dip on r never reaches out
XM20 out r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
Cw_r r vss 1f
Cw_out out vss 3f
Cw_modout modout vss 2f
.ends mmd_tspc23
