* dll_sample phase sampler

.subckt dll_sample ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 clk_lg s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vdd vss

* Every phase enters through the same four inverters, so each input and dll_load look alike to the tap.
.subckt phase_input ph true comp tap vdd vss
Nmonitor_p bar ph vdd vdd pmos_rvt l=20n nfin=2       $ monitor input inverter, as at every tap
Nmonitor_n bar ph vss vss nmos_rvt l=20n nfin=2
Ntrue_p true bar vdd vdd pmos_rvt l=20n nfin=2        $ the monitor inverter's only load
Ntrue_n true bar vss vss nmos_rvt l=20n nfin=2
Ncomp_p comp true vdd vdd pmos_rvt l=20n nfin=2       $ complement for the sense flop
Ncomp_n comp true vss vss nmos_rvt l=20n nfin=2
Ntap_p tap true vdd vdd pmos_rvt l=20n nfin=2         $ window tree on ph0 and ph8, idle elsewhere
Ntap_n tap true vss vss nmos_rvt l=20n nfin=2
Cw1 bar vss {0.15f*cscale*wscale}
.ends phase_input

* StrongARM sense amplifier and NAND latch. The shorting device holds the decision while d moves.
.subckt sense_flop d db ck q qb vdd vss
Ntail tail ck vss vss nmos_rvt l=20n nfin=3
Ninput_d foot_d d tail vss nmos_rvt l=20n nfin=2      $ 0.1 fF on each data line
Ninput_db foot_db db tail vss nmos_rvt l=20n nfin=2
Nshort foot_d vdd foot_db vss nmos_rvt l=20n nfin=1
Ncross_s sb rb foot_d vss nmos_rvt l=20n nfin=3       $ regeneration, about 5 ps a time constant
Ncross_r rb sb foot_db vss nmos_rvt l=20n nfin=3
Ncross_s_p sb rb vdd vdd pmos_rvt l=20n nfin=2
Ncross_r_p rb sb vdd vdd pmos_rvt l=20n nfin=2
Nreset_s_p sb ck vdd vdd pmos_rvt l=20n nfin=1
Nreset_r_p rb ck vdd vdd pmos_rvt l=20n nfin=1
Nreset_d_p foot_d ck vdd vdd pmos_rvt l=20n nfin=1    $ clears the last decision
Nreset_db_p foot_db ck vdd vdd pmos_rvt l=20n nfin=1
Nq_s_p q sb vdd vdd pmos_rvt l=20n nfin=1
Nq_qb_p q qb vdd vdd pmos_rvt l=20n nfin=1
Nq_s_n q sb stack_q vss nmos_rvt l=20n nfin=1
Nq_qb_n stack_q qb vss vss nmos_rvt l=20n nfin=1
Nqb_r_p qb rb vdd vdd pmos_rvt l=20n nfin=1
Nqb_q_p qb q vdd vdd pmos_rvt l=20n nfin=1
Nqb_r_n qb rb stack_qb vss nmos_rvt l=20n nfin=1
Nqb_q_n stack_qb q vss vss nmos_rvt l=20n nfin=1
Cw1 tail vss {0.15f*cscale*wscale}
Cw2 foot_d vss {0.15f*cscale*wscale}
Cw3 foot_db vss {0.15f*cscale*wscale}
Cw4 sb vss {0.15f*cscale*wscale}
Cw5 rb vss {0.15f*cscale*wscale}
Cw6 stack_q vss {0.15f*cscale*wscale}
Cw7 stack_qb vss {0.15f*cscale*wscale}
.ends sense_flop

* Static latch, open while ck is low, so outputs move half a clk_lg cycle away from the logic's edge.
.subckt output_latch d ck ckb q vdd vss
Nin_d_p in_p d vdd vdd pmos_rvt l=20n nfin=1
Nin_ck_p store ck in_p vdd pmos_rvt l=20n nfin=1
Nin_ck_n store ckb in_n vss nmos_rvt l=20n nfin=1
Nin_d_n in_n d vss vss nmos_rvt l=20n nfin=1
Nhold_q_p hold_p q vdd vdd pmos_rvt l=20n nfin=1
Nhold_ck_p store ckb hold_p vdd pmos_rvt l=20n nfin=1
Nhold_ck_n store ck hold_n vss nmos_rvt l=20n nfin=1
Nhold_q_n hold_n q vss vss nmos_rvt l=20n nfin=1
Nout_p q store vdd vdd pmos_rvt l=20n nfin=3          $ a few fF of logic input
Nout_n q store vss vss nmos_rvt l=20n nfin=3
Cw1 in_p vss {0.15f*cscale*wscale}
Cw2 in_n vss {0.15f*cscale*wscale}
Cw3 hold_p vss {0.15f*cscale*wscale}
Cw4 hold_n vss {0.15f*cscale*wscale}
Cw5 store vss {0.15f*cscale*wscale}
.ends output_latch

* phase inputs
Xinput0 ph0 true0 comp0 tap0 vdd vss phase_input
Xinput1 ph1 true1 comp1 tap1 vdd vss phase_input
Xinput2 ph2 true2 comp2 tap2 vdd vss phase_input
Xinput3 ph3 true3 comp3 tap3 vdd vss phase_input
Xinput4 ph4 true4 comp4 tap4 vdd vss phase_input
Xinput5 ph5 true5 comp5 tap5 vdd vss phase_input
Xinput6 ph6 true6 comp6 tap6 vdd vss phase_input
Xinput7 ph7 true7 comp7 tap7 vdd vss phase_input
Xinput8 ph8 true8 comp8 tap8 vdd vss phase_input

* clk_lg buffer
Nclk1_p clk_bar clk_lg vdd vdd pmos_rvt l=20n nfin=2     $ 0.22 fF on the divider
Nclk1_n clk_bar clk_lg vss vss nmos_rvt l=20n nfin=2
Nclk2_p clk clk_bar vdd vdd pmos_rvt l=20n nfin=8        $ twelve sense flops and latches
Nclk2_n clk clk_bar vss vss nmos_rvt l=20n nfin=8
Nclk3_p clkb clk vdd vdd pmos_rvt l=20n nfin=4           $ twelve latches
Nclk3_n clkb clk vss vss nmos_rvt l=20n nfin=4

* phase samples
Xsample0 true0 comp0 clk sample0 sample_bar0 vdd vss sense_flop
Xsample1 true1 comp1 clk sample1 sample_bar1 vdd vss sense_flop
Xsample2 true2 comp2 clk sample2 sample_bar2 vdd vss sense_flop
Xsample3 true3 comp3 clk sample3 sample_bar3 vdd vss sense_flop
Xsample4 true4 comp4 clk sample4 sample_bar4 vdd vss sense_flop
Xsample5 true5 comp5 clk sample5 sample_bar5 vdd vss sense_flop
Xsample6 true6 comp6 clk sample6 sample_bar6 vdd vss sense_flop
Xsample7 true7 comp7 clk sample7 sample_bar7 vdd vss sense_flop
Xsample8 true8 comp8 clk sample8 sample_bar8 vdd vss sense_flop
Xlatch0 sample0 clk clkb s0 vdd vss output_latch
Xlatch1 sample1 clk clkb s1 vdd vss output_latch
Xlatch2 sample2 clk clkb s2 vdd vss output_latch
Xlatch3 sample3 clk clkb s3 vdd vss output_latch
Xlatch4 sample4 clk clkb s4 vdd vss output_latch
Xlatch5 sample5 clk clkb s5 vdd vss output_latch
Xlatch6 sample6 clk clkb s6 vdd vss output_latch
Xlatch7 sample7 clk clkb s7 vdd vss output_latch
Xlatch8 sample8 clk clkb s8 vdd vss output_latch

* ph0 clock tree, direct and delayed
* The window delay is an ideal resistor into gate capacitance, which spreads less over corners
* than a gate delay (scaled R against unscaled gate C).
Nclock_direct1_p clock_direct1 tap0 vdd vdd pmos_rvt l=20n nfin=2
Nclock_direct1_n clock_direct1 tap0 vss vss nmos_rvt l=20n nfin=2
Rclock tap0 clock_rc {13k*rscale}                         $ about 8 ps with the gate load below
Nclock_rc_p vdd clock_rc vdd vdd pmos_rvt l=20n nfin=2
Nclock_rc_n vss clock_rc vss vss nmos_rvt l=20n nfin=2
Nclock_delayed1_p clock_delayed1 clock_rc vdd vdd pmos_rvt l=20n nfin=2
Nclock_delayed1_n clock_delayed1 clock_rc vss vss nmos_rvt l=20n nfin=2
Nclock_direct2_p clock_direct2 clock_direct1 vdd vdd pmos_rvt l=20n nfin=2
Nclock_direct2_n clock_direct2 clock_direct1 vss vss nmos_rvt l=20n nfin=2
Nclock_delayed2_p clock_delayed2 clock_delayed1 vdd vdd pmos_rvt l=20n nfin=2
Nclock_delayed2_n clock_delayed2 clock_delayed1 vss vss nmos_rvt l=20n nfin=2
Nclock_direct_p clock_direct clock_direct2 vdd vdd pmos_rvt l=20n nfin=4      $ two sense-flop clocks
Nclock_direct_n clock_direct clock_direct2 vss vss nmos_rvt l=20n nfin=4
Nclock_delayed_p clock_delayed clock_delayed2 vdd vdd pmos_rvt l=20n nfin=4
Nclock_delayed_n clock_delayed clock_delayed2 vss vss nmos_rvt l=20n nfin=4

* ph8 data tree, the same after two more stages
* The two stages and their gate loads put the data about 10 ps behind the clock, where the sense
* flop takes its decision, so that el flips with ph8 and ph0 aligned at the pins.
Nlag1_p lag1 tap8 vdd vdd pmos_rvt l=20n nfin=2
Nlag1_n lag1 tap8 vss vss nmos_rvt l=20n nfin=2
Nlag2_p lag2 lag1 vdd vdd pmos_rvt l=20n nfin=2
Nlag2_n lag2 lag1 vss vss nmos_rvt l=20n nfin=2
Nlag1_load_p vdd lag1 vdd vdd pmos_rvt l=20n nfin=3     $ trims el to flip within 1 ps of zero
Nlag1_load_n vss lag1 vss vss nmos_rvt l=20n nfin=3
Nlag2_load_p vdd lag2 vdd vdd pmos_rvt l=20n nfin=3
Nlag2_load_n vss lag2 vss vss nmos_rvt l=20n nfin=3
Ndata_direct1_p data_direct1 lag2 vdd vdd pmos_rvt l=20n nfin=2
Ndata_direct1_n data_direct1 lag2 vss vss nmos_rvt l=20n nfin=2
Rdata lag2 data_rc {13k*rscale}
Ndata_rc_p vdd data_rc vdd vdd pmos_rvt l=20n nfin=2
Ndata_rc_n vss data_rc vss vss nmos_rvt l=20n nfin=2
Ndata_delayed1_p data_delayed1 data_rc vdd vdd pmos_rvt l=20n nfin=2
Ndata_delayed1_n data_delayed1 data_rc vss vss nmos_rvt l=20n nfin=2
Ndata_direct_bar_p data_direct_bar data_direct1 vdd vdd pmos_rvt l=20n nfin=2
Ndata_direct_bar_n data_direct_bar data_direct1 vss vss nmos_rvt l=20n nfin=2
Ndata_delayed_bar_p data_delayed_bar data_delayed1 vdd vdd pmos_rvt l=20n nfin=2
Ndata_delayed_bar_n data_delayed_bar data_delayed1 vss vss nmos_rvt l=20n nfin=2
Ndata_direct_p data_direct data_direct_bar vdd vdd pmos_rvt l=20n nfin=4     $ same size as the clock end
Ndata_direct_n data_direct data_direct_bar vss vss nmos_rvt l=20n nfin=4
Ndata_delayed_p data_delayed data_delayed_bar vdd vdd pmos_rvt l=20n nfin=4
Ndata_delayed_n data_delayed data_delayed_bar vss vss nmos_rvt l=20n nfin=4

* early-late and window flops
Xearly data_direct data_direct_bar clock_direct early early_bar vdd vss sense_flop
Xlow data_delayed data_delayed_bar clock_direct low low_bar vdd vss sense_flop
Xhigh data_direct data_direct_bar clock_delayed high high_bar vdd vss sense_flop
Xspare data_delayed data_delayed_bar clock_delayed spare spare_bar vdd vss sense_flop  $ gives each tree end two flops

* retime to clk_lg
Xretime_early early early_bar clk early_retimed early_retimed_bar vdd vss sense_flop
Xretime_low low low_bar clk low_retimed low_retimed_bar vdd vss sense_flop
Xretime_high high high_bar clk high_retimed high_retimed_bar vdd vss sense_flop
Xlatch_early early_retimed clk clkb el vdd vss output_latch
Xlatch_low low_retimed clk clkb win_lo vdd vss output_latch
Xlatch_high high_retimed clk clkb win_hi vdd vss output_latch

* wire loads
Cw01 clk_bar vss {0.15f*cscale*wscale}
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
Cw31 sample0 vss {0.15f*cscale*wscale}
Cw32 sample1 vss {0.15f*cscale*wscale}
Cw33 sample2 vss {0.15f*cscale*wscale}
Cw34 sample3 vss {0.15f*cscale*wscale}
Cw35 sample4 vss {0.15f*cscale*wscale}
Cw36 sample5 vss {0.15f*cscale*wscale}
Cw37 sample6 vss {0.15f*cscale*wscale}
Cw38 sample7 vss {0.15f*cscale*wscale}
Cw39 sample8 vss {0.15f*cscale*wscale}
Cw40 sample_bar0 vss {0.15f*cscale*wscale}
Cw41 sample_bar1 vss {0.15f*cscale*wscale}
Cw42 sample_bar2 vss {0.15f*cscale*wscale}
Cw43 sample_bar3 vss {0.15f*cscale*wscale}
Cw44 sample_bar4 vss {0.15f*cscale*wscale}
Cw45 sample_bar5 vss {0.15f*cscale*wscale}
Cw46 sample_bar6 vss {0.15f*cscale*wscale}
Cw47 sample_bar7 vss {0.15f*cscale*wscale}
Cw48 sample_bar8 vss {0.15f*cscale*wscale}
Cw49 clock_direct1 vss {0.15f*cscale*wscale}
Cw50 clock_rc vss {0.15f*cscale*wscale}
Cw51 clock_delayed1 vss {0.15f*cscale*wscale}
Cw52 clock_direct2 vss {0.15f*cscale*wscale}
Cw53 clock_delayed2 vss {0.15f*cscale*wscale}
Cw54 clock_direct vss {0.15f*cscale*wscale}
Cw55 clock_delayed vss {0.15f*cscale*wscale}
Cw56 lag1 vss {0.15f*cscale*wscale}
Cw57 lag2 vss {0.15f*cscale*wscale}
Cw58 data_direct1 vss {0.15f*cscale*wscale}
Cw59 data_rc vss {0.15f*cscale*wscale}
Cw60 data_delayed1 vss {0.15f*cscale*wscale}
Cw61 data_direct_bar vss {0.15f*cscale*wscale}
Cw62 data_delayed_bar vss {0.15f*cscale*wscale}
Cw63 data_direct vss {0.15f*cscale*wscale}
Cw64 data_delayed vss {0.15f*cscale*wscale}
Cw65 early vss {0.15f*cscale*wscale}
Cw66 early_bar vss {0.15f*cscale*wscale}
Cw67 low vss {0.15f*cscale*wscale}
Cw68 low_bar vss {0.15f*cscale*wscale}
Cw69 high vss {0.15f*cscale*wscale}
Cw70 high_bar vss {0.15f*cscale*wscale}
Cw71 spare vss {0.15f*cscale*wscale}
Cw72 spare_bar vss {0.15f*cscale*wscale}
Cw73 early_retimed vss {0.15f*cscale*wscale}
Cw74 early_retimed_bar vss {0.15f*cscale*wscale}
Cw75 low_retimed vss {0.15f*cscale*wscale}
Cw76 low_retimed_bar vss {0.15f*cscale*wscale}
Cw77 high_retimed vss {0.15f*cscale*wscale}
Cw78 high_retimed_bar vss {0.15f*cscale*wscale}

.ends dll_sample
