* dll_sample phase sampler

.subckt dll_sample ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 clk_lg s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vdd vss

.subckt phase_input ph true comp tap vdd vss
Nmp bar ph vdd vdd pmos_rvt l=20n nfin=2       $ monitor input inverter, as at every tap
Nmn bar ph vss vss nmos_rvt l=20n nfin=2
Ntp true bar vdd vdd pmos_rvt l=20n nfin=2     $ its only load
Ntn true bar vss vss nmos_rvt l=20n nfin=2
Ncp comp true vdd vdd pmos_rvt l=20n nfin=2    $ complement for the sense amplifier
Ncn comp true vss vss nmos_rvt l=20n nfin=2
Nap tap true vdd vdd pmos_rvt l=20n nfin=2     $ window tree, a dummy on ph1 to ph7
Nan tap true vss vss nmos_rvt l=20n nfin=2
Cw1 bar vss {0.15f*cscale*wscale}
.ends phase_input

.subckt sense_flop d db ck q qb vdd vss
Ntail tail ck vss vss nmos_rvt l=20n nfin=3
Nin1 x1 d tail vss nmos_rvt l=20n nfin=2       $ 0.1 fF on each data line
Nin2 x2 db tail vss nmos_rvt l=20n nfin=2
Nshort x1 vdd x2 vss nmos_rvt l=20n nfin=1     $ keeps the decision static while d moves
Nx1 sb rb x1 vss nmos_rvt l=20n nfin=2
Nx2 rb sb x2 vss nmos_rvt l=20n nfin=2
Nx1p sb rb vdd vdd pmos_rvt l=20n nfin=1
Nx2p rb sb vdd vdd pmos_rvt l=20n nfin=1
Nr1p sb ck vdd vdd pmos_rvt l=20n nfin=1
Nr2p rb ck vdd vdd pmos_rvt l=20n nfin=1
Nr3p x1 ck vdd vdd pmos_rvt l=20n nfin=1        $ clears the last decision
Nr4p x2 ck vdd vdd pmos_rvt l=20n nfin=1
Nq1p q sb vdd vdd pmos_rvt l=20n nfin=1
Nq2p q qb vdd vdd pmos_rvt l=20n nfin=1
Nq1 q sb nq vss nmos_rvt l=20n nfin=1
Nq2 nq qb vss vss nmos_rvt l=20n nfin=1
Nb1p qb rb vdd vdd pmos_rvt l=20n nfin=1
Nb2p qb q vdd vdd pmos_rvt l=20n nfin=1
Nb1 qb rb nb vss nmos_rvt l=20n nfin=1
Nb2 nb q vss vss nmos_rvt l=20n nfin=1
Cw1 tail vss {0.15f*cscale*wscale}
Cw2 x1 vss {0.15f*cscale*wscale}
Cw3 x2 vss {0.15f*cscale*wscale}
Cw4 sb vss {0.15f*cscale*wscale}
Cw5 rb vss {0.15f*cscale*wscale}
Cw6 nq vss {0.15f*cscale*wscale}
Cw7 nb vss {0.15f*cscale*wscale}
.ends sense_flop

.subckt output_latch d ck ckb q vdd vss
Na1p a1 d vdd vdd pmos_rvt l=20n nfin=1
Na2p m ck a1 vdd pmos_rvt l=20n nfin=1          $ open while ck is low
Na2 m ckb a2 vss nmos_rvt l=20n nfin=1
Na1 a2 d vss vss nmos_rvt l=20n nfin=1
Nf1p f1 q vdd vdd pmos_rvt l=20n nfin=1
Nf2p m ckb f1 vdd pmos_rvt l=20n nfin=1         $ holds while ck is high
Nf2 m ck f2 vss nmos_rvt l=20n nfin=1
Nf1 f2 q vss vss nmos_rvt l=20n nfin=1
Nop q m vdd vdd pmos_rvt l=20n nfin=3           $ a few fF of logic input
No q m vss vss nmos_rvt l=20n nfin=3
Cw1 a1 vss {0.15f*cscale*wscale}
Cw2 a2 vss {0.15f*cscale*wscale}
Cw3 f1 vss {0.15f*cscale*wscale}
Cw4 f2 vss {0.15f*cscale*wscale}
Cw5 m vss {0.15f*cscale*wscale}
.ends output_latch

* phase inputs
Xi0 ph0 true0 comp0 tap0 vdd vss phase_input
Xi1 ph1 true1 comp1 tap1 vdd vss phase_input
Xi2 ph2 true2 comp2 tap2 vdd vss phase_input
Xi3 ph3 true3 comp3 tap3 vdd vss phase_input
Xi4 ph4 true4 comp4 tap4 vdd vss phase_input
Xi5 ph5 true5 comp5 tap5 vdd vss phase_input
Xi6 ph6 true6 comp6 tap6 vdd vss phase_input
Xi7 ph7 true7 comp7 tap7 vdd vss phase_input
Xi8 ph8 true8 comp8 tap8 vdd vss phase_input

* clk_lg buffer
Nc1p clkn clk_lg vdd vdd pmos_rvt l=20n nfin=2
Nc1n clkn clk_lg vss vss nmos_rvt l=20n nfin=2
Nc2p clk clkn vdd vdd pmos_rvt l=20n nfin=8     $ twelve sense flops and latches
Nc2n clk clkn vss vss nmos_rvt l=20n nfin=8
Nc3p clkb clk vdd vdd pmos_rvt l=20n nfin=4
Nc3n clkb clk vss vss nmos_rvt l=20n nfin=4

* phase samples
Xf0 true0 comp0 clk sq0 sqb0 vdd vss sense_flop
Xf1 true1 comp1 clk sq1 sqb1 vdd vss sense_flop
Xf2 true2 comp2 clk sq2 sqb2 vdd vss sense_flop
Xf3 true3 comp3 clk sq3 sqb3 vdd vss sense_flop
Xf4 true4 comp4 clk sq4 sqb4 vdd vss sense_flop
Xf5 true5 comp5 clk sq5 sqb5 vdd vss sense_flop
Xf6 true6 comp6 clk sq6 sqb6 vdd vss sense_flop
Xf7 true7 comp7 clk sq7 sqb7 vdd vss sense_flop
Xf8 true8 comp8 clk sq8 sqb8 vdd vss sense_flop
Xl0 sq0 clk clkb s0 vdd vss output_latch
Xl1 sq1 clk clkb s1 vdd vss output_latch
Xl2 sq2 clk clkb s2 vdd vss output_latch
Xl3 sq3 clk clkb s3 vdd vss output_latch
Xl4 sq4 clk clkb s4 vdd vss output_latch
Xl5 sq5 clk clkb s5 vdd vss output_latch
Xl6 sq6 clk clkb s6 vdd vss output_latch
Xl7 sq7 clk clkb s7 vdd vss output_latch
Xl8 sq8 clk clkb s8 vdd vss output_latch

* window tree of ph0, direct and delayed
Nd0p e0d tap0 vdd vdd pmos_rvt l=20n nfin=2
Nd0n e0d tap0 vss vss nmos_rvt l=20n nfin=2
Rd0 tap0 r0 {16k*rscale}                        $ window delay into the gate load on r0
Ny0p vdd r0 vdd vdd pmos_rvt l=20n nfin=2       $ gate capacitors of the delay
Ny0n vss r0 vss vss nmos_rvt l=20n nfin=2
Nr0p e0r r0 vdd vdd pmos_rvt l=20n nfin=2
Nr0n e0r r0 vss vss nmos_rvt l=20n nfin=2
Nf0dp f0d e0d vdd vdd pmos_rvt l=20n nfin=2
Nf0dn f0d e0d vss vss nmos_rvt l=20n nfin=2
Nf0rp f0r e0r vdd vdd pmos_rvt l=20n nfin=2
Nf0rn f0r e0r vss vss nmos_rvt l=20n nfin=2
Ng0dp g0d f0d vdd vdd pmos_rvt l=20n nfin=4     $ two sense-flop clocks
Ng0dn g0d f0d vss vss nmos_rvt l=20n nfin=4
Ng0rp g0r f0r vdd vdd pmos_rvt l=20n nfin=4
Ng0rn g0r f0r vss vss nmos_rvt l=20n nfin=4

* window tree of ph8, the same
Nd8p e8d tap8 vdd vdd pmos_rvt l=20n nfin=2
Nd8n e8d tap8 vss vss nmos_rvt l=20n nfin=2
Rd8 tap8 r8 {16k*rscale}
Ny8p vdd r8 vdd vdd pmos_rvt l=20n nfin=2
Ny8n vss r8 vss vss nmos_rvt l=20n nfin=2
Nr8p e8r r8 vdd vdd pmos_rvt l=20n nfin=2
Nr8n e8r r8 vss vss nmos_rvt l=20n nfin=2
Nf8dp f8d e8d vdd vdd pmos_rvt l=20n nfin=2
Nf8dn f8d e8d vss vss nmos_rvt l=20n nfin=2
Nf8rp f8r e8r vdd vdd pmos_rvt l=20n nfin=2
Nf8rn f8r e8r vss vss nmos_rvt l=20n nfin=2
Ng8dp g8d f8d vdd vdd pmos_rvt l=20n nfin=4
Ng8dn g8d f8d vss vss nmos_rvt l=20n nfin=4
Ng8rp g8r f8r vdd vdd pmos_rvt l=20n nfin=4
Ng8rn g8r f8r vss vss nmos_rvt l=20n nfin=4

* early-late and window flops
Xel g8d f8d g0d eq eqb vdd vss sense_flop
Xlo g8r f8r g0d lq lqb vdd vss sense_flop
Xhi g8d f8d g0r hq hqb vdd vss sense_flop
Xspare g8r f8r g0r pq pqb vdd vss sense_flop   $ evens the loads of the four trees

* retime to clk_lg
Xre eq eqb clk eq2 eqb2 vdd vss sense_flop
Xrl lq lqb clk lq2 lqb2 vdd vss sense_flop
Xrh hq hqb clk hq2 hqb2 vdd vss sense_flop
Xle eq2 clk clkb el vdd vss output_latch
Xll lq2 clk clkb win_lo vdd vss output_latch
Xlh hq2 clk clkb win_hi vdd vss output_latch

* wire loads
Cw01 clkn vss {0.15f*cscale*wscale}
Cw02 clk vss {0.15f*cscale*wscale}
Cw03 clkb vss {0.15f*cscale*wscale}
Cw04 true0 vss {0.15f*cscale*wscale}
Cw05 comp0 vss {0.15f*cscale*wscale}
Cw06 tap0 vss {0.15f*cscale*wscale}
Cw07 true1 vss {0.15f*cscale*wscale}
Cw08 comp1 vss {0.15f*cscale*wscale}
Cw09 tap1 vss {0.15f*cscale*wscale}
Cw10 true2 vss {0.15f*cscale*wscale}
Cw11 comp2 vss {0.15f*cscale*wscale}
Cw12 tap2 vss {0.15f*cscale*wscale}
Cw13 true3 vss {0.15f*cscale*wscale}
Cw14 comp3 vss {0.15f*cscale*wscale}
Cw15 tap3 vss {0.15f*cscale*wscale}
Cw16 true4 vss {0.15f*cscale*wscale}
Cw17 comp4 vss {0.15f*cscale*wscale}
Cw18 tap4 vss {0.15f*cscale*wscale}
Cw19 true5 vss {0.15f*cscale*wscale}
Cw20 comp5 vss {0.15f*cscale*wscale}
Cw21 tap5 vss {0.15f*cscale*wscale}
Cw22 true6 vss {0.15f*cscale*wscale}
Cw23 comp6 vss {0.15f*cscale*wscale}
Cw24 tap6 vss {0.15f*cscale*wscale}
Cw25 true7 vss {0.15f*cscale*wscale}
Cw26 comp7 vss {0.15f*cscale*wscale}
Cw27 tap7 vss {0.15f*cscale*wscale}
Cw28 true8 vss {0.15f*cscale*wscale}
Cw29 comp8 vss {0.15f*cscale*wscale}
Cw30 tap8 vss {0.15f*cscale*wscale}
Cw31 sq0 vss {0.15f*cscale*wscale}
Cw32 sq1 vss {0.15f*cscale*wscale}
Cw33 sq2 vss {0.15f*cscale*wscale}
Cw34 sq3 vss {0.15f*cscale*wscale}
Cw35 sq4 vss {0.15f*cscale*wscale}
Cw36 sq5 vss {0.15f*cscale*wscale}
Cw37 sq6 vss {0.15f*cscale*wscale}
Cw38 sq7 vss {0.15f*cscale*wscale}
Cw39 sq8 vss {0.15f*cscale*wscale}
Cw40 sqb0 vss {0.15f*cscale*wscale}
Cw41 sqb1 vss {0.15f*cscale*wscale}
Cw42 sqb2 vss {0.15f*cscale*wscale}
Cw43 sqb3 vss {0.15f*cscale*wscale}
Cw44 sqb4 vss {0.15f*cscale*wscale}
Cw45 sqb5 vss {0.15f*cscale*wscale}
Cw46 sqb6 vss {0.15f*cscale*wscale}
Cw47 sqb7 vss {0.15f*cscale*wscale}
Cw48 sqb8 vss {0.15f*cscale*wscale}
Cw49 e0d vss {0.15f*cscale*wscale}
Cw50 r0 vss {0.15f*cscale*wscale}
Cw51 e0r vss {0.15f*cscale*wscale}
Cw52 f0d vss {0.15f*cscale*wscale}
Cw53 f0r vss {0.15f*cscale*wscale}
Cw54 g0d vss {0.15f*cscale*wscale}
Cw55 g0r vss {0.15f*cscale*wscale}
Cw56 e8d vss {0.15f*cscale*wscale}
Cw57 r8 vss {0.15f*cscale*wscale}
Cw58 e8r vss {0.15f*cscale*wscale}
Cw59 f8d vss {0.15f*cscale*wscale}
Cw60 f8r vss {0.15f*cscale*wscale}
Cw61 g8d vss {0.15f*cscale*wscale}
Cw62 g8r vss {0.15f*cscale*wscale}
Cw63 eq vss {0.15f*cscale*wscale}
Cw64 eqb vss {0.15f*cscale*wscale}
Cw65 lq vss {0.15f*cscale*wscale}
Cw66 lqb vss {0.15f*cscale*wscale}
Cw67 hq vss {0.15f*cscale*wscale}
Cw68 hqb vss {0.15f*cscale*wscale}
Cw69 pq vss {0.15f*cscale*wscale}
Cw70 pqb vss {0.15f*cscale*wscale}
Cw71 eq2 vss {0.15f*cscale*wscale}
Cw72 eqb2 vss {0.15f*cscale*wscale}
Cw73 lq2 vss {0.15f*cscale*wscale}
Cw74 lqb2 vss {0.15f*cscale*wscale}
Cw75 hq2 vss {0.15f*cscale*wscale}
Cw76 hqb2 vss {0.15f*cscale*wscale}

.ends dll_sample
