.subckt mmd inp inn p0 p1 p2 p3 ibias fdiv vdd vss

* CELL CHAIN
* N = 16 + 8 p3 + 4 p2 + 2 p1 + p0. At 3.15 GHz the cells read their bits from the p register
* 1.3 to 1.9 ns after fdiv rises, and p2 and p3 stay in use up to 2.3 and 4.0 ns after it when
* a faster cell has swallowed.
xcell0 inp inn pr0 mod1d mod0 q1p q1n ibias vdd vss mmd_cml23
* modin of cell 0 is retimed on the falling edge of clk1. Taken straight from cell 1 it rose
* about 3.3 input periods after fdiv, before p, so an odd modulus followed by an even one
* swallowed on the old p0, and its phase against the cell's master closings moved by 1.1 input
* periods between ff and ss. Half a clk1 cycle later it rises between the same two closings of
* the end-of-cycle master with Q1 high at every corner.
XMh0 clk1n clk1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh10 clk1n clk1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh1 xh mod1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; two PMOS in series
XMh2 ah clk1n xh vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMh3 ah mod1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh4 bh clk1n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMh5 bh ah yh vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; precharged node falls first
XMh6 yh clk1n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh7 mod1r bh vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMh8 mod1r clk1n zh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak against the precharged node, small dip
XMh9 zh bh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm1 mod1x mod1r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low threshold, so the dips of mod1r on clk1n edges never pass
XMm2 mod1x mod1r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Two more inverters move modin about 50 ps later at ff, so its phase sits about as far after
* the master closing before it at ff as before the next one at ss.
XMm3 mod1y mod1x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm4 mod1y mod1x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm5 mod1d mod1y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm6 mod1d mod1y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cell 1 clocks on the falling edge of Q1 of cell 0.
xcvt1 q1n q1p clk1 clk1_opp vdd vss cml2cmos
xcell1 clk1 pr1 mod2 mod1 clk2 vdd vss mmd_tspc23
xcell2 clk2 pr2 mod3 mod2 clk3 vdd vss mmd_tspc23
xcell3 clk3 pr3 vdd mod3 last vdd vss mmd_tspc23

* RETIME
* mod3 rises at a fixed place in the cycle, before the cells take p.
* It is taken on clk1, two input periods after the clk1 edge that started the ripple to it,
* and then on the input clock, so fdiv rises a fixed converter and flop delay after an input
* edge. The ripple through three cells must stay below two input periods at every corner.
* Both flops take their clock through four inverters of their own. At ss the ripple reached
* 1.77 input periods at 3.15 GHz, 72 ps ahead of clk1, and the first flop's output moved by up
* to 11 ps with the modulus before; the chains move both samples later by the same delay.
XMd1 clk1a clk1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 clk1a clk1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd3 clk1b clk1a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd4 clk1b clk1a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd5 clk1c clk1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd6 clk1c clk1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd7 clk1d clk1c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd8 clk1d clk1c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvt2 inp inn clkr clkr_opp vdd vss cml2cmos
XMa1 xa mod3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; two PMOS in series
XMa2 aa clk1d xa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMa3 aa mod3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa4 ba clk1d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMa5 ba aa ya vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; precharged node falls first
XMa6 ya clk1d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa7 early ba vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the next flop or the output buffer
XMa8 early clk1d za vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak against the precharged node, small dip
XMa9 za ba vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* early and late float high while their clock is low, so each is held there as modout is in
* the cells.
XMk1 earlyb early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk2 earlyb early vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk3 xk clk1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk4 early earlyb xk vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clkr is delayed by two inverters to centre the early edge between two of its edges at every corner.
XMr1 clkrb clkr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 clkrb clkr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr3 clkd clkrb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 clkd clkrb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMe1 clkda clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same chain as clk1's
XMe2 clkda clkd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMe3 clkdb clkda vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe4 clkdb clkda vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMe5 clkdc clkdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe6 clkdc clkdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMe7 clkl clkdc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe8 clkl clkdc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1 xb early vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; two PMOS in series
XMb2 ab clkl xb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMb3 ab early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4 bb clkl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMb5 bb ab yb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; precharged node falls first
XMb6 yb clkl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb7 late bb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the next flop or the output buffer
XMb8 late clkl zb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak against the precharged node, small dip
XMb9 zb bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk5 xl clkl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk6 late lateb xl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo1 lateb late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low threshold, so the dips of late on clkr edges never pass
XMo2 lateb late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo3 fdiv lateb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the phase detector and the loop logic clock
XMo4 fdiv lateb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* P REGISTER
* p is taken on the falling edge of fdiv, 2.7 to 5.2 ns after it rises and at least 0.8 ns after
* the last read of the cycle, so a p given after one rising edge of fdiv sets the modulus of the
* cycle that starts at the next. The logic's p must settle at the pins within 2.6 ns of the
* rising edge and hold for 5.4 ns after it.
XMp1 pckn lateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 pckn lateb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp3 pck pckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp4 pck pckn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the four flops
xflop0 p0 pr0 pck pckn vdd vss mmd_flop
xflop1 p1 pr1 pck pckn vdd vss mmd_flop
xflop2 p2 pr2 pck pckn vdd vss mmd_flop
xflop3 p3 pr3 pck pckn vdd vss mmd_flop

* WIRE LOADS
Cw_q1p q1p vss 5f
Cw_q1n q1n vss 5f
Cw_clk1 clk1 vss 4f
Cw_clk2 clk2 vss 3f
Cw_clk3 clk3 vss 3f
Cw_mod1 mod1 vss 3f
Cw_mod1r mod1r vss 2f
Cw_clk1n clk1n vss 2f
Cw_mod1x mod1x vss 1f
Cw_mod1y mod1y vss 1f
Cw_mod1d mod1d vss 2f
Cw_mod2 mod2 vss 3f
Cw_mod3 mod3 vss 4f
Cw_clkr clkr vss 3f
Cw_clkd clkd vss 2f
Cw_clk1d clk1d vss 2f
Cw_clkl clkl vss 2f
Cw_early early vss 2f
Cw_late late vss 2f
Cw_earlyb earlyb vss 1f
Cw_pck pck vss 4f
Cw_pckn pckn vss 2f
Cw_pr0 pr0 vss 2f
Cw_pr1 pr1 vss 3f
Cw_pr2 pr2 vss 3f
Cw_pr3 pr3 vss 4f
.ends mmd

.subckt mmd_flop d q ck ckn vdd vss

* MASTER, OPEN WITH CK LOW
XM1 m ckn d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 m ck d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7 m ck mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 m ckn mf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SLAVE, OPEN WITH CK HIGH
XM9 s ck mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 s ckn mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12 q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives a cell's p input
XM13 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15 s ckn sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM16 s ck sf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends mmd_flop
