* dll_div8 divide-by-eight

.subckt dll_div8 ck rstb out vdd vss

* input buffer
Nck_p ckb ck vdd vdd pmos_rvt l=20n nfin=2               $ 0.22 fF on the receiver
Nck_n ckb ck vss vss nmos_rvt l=20n nfin=2

* first divide-by-two, clocked by ckb
* Reset holds q high through the parallel pmos and opens the pulldown stack, so each stage
* starts from q high whatever the clock does, and out falls on the first ck edge after release.
Nfirst1_d_p first1_stack q1 vdd vdd pmos_rvt l=20n nfin=2
Nfirst1_ck_p first1 ckb first1_stack vdd pmos_rvt l=20n nfin=2
Nfirst1_d_n first1 q1 vss vss nmos_rvt l=20n nfin=1     $ weak, only discharges during ck high
Nsecond1_ck_p second1 ckb vdd vdd pmos_rvt l=20n nfin=2
Nsecond1_d_n second1 first1 second1_stack vss nmos_rvt l=20n nfin=2
Nsecond1_ck_n second1_stack ckb vss vss nmos_rvt l=20n nfin=2
Nq1_p q1 second1 vdd vdd pmos_rvt l=20n nfin=2
Nq1_reset_p q1 rstb vdd vdd pmos_rvt l=20n nfin=1
Nq1_ck_n q1 ckb q1_stack_a vss nmos_rvt l=20n nfin=3     $ three high, so wider
Nq1_d_n q1_stack_a second1 q1_stack_b vss nmos_rvt l=20n nfin=3
Nq1_reset_n q1_stack_b rstb vss vss nmos_rvt l=20n nfin=3
Nclock2_p clock2 q1 vdd vdd pmos_rvt l=20n nfin=2        $ keeps the next clock off the dynamic node
Nclock2_n clock2 q1 vss vss nmos_rvt l=20n nfin=2

* second divide-by-two, clocked by clock2
Nfirst2_d_p first2_stack q2 vdd vdd pmos_rvt l=20n nfin=2
Nfirst2_ck_p first2 clock2 first2_stack vdd pmos_rvt l=20n nfin=2
Nfirst2_d_n first2 q2 vss vss nmos_rvt l=20n nfin=1
Nsecond2_ck_p second2 clock2 vdd vdd pmos_rvt l=20n nfin=2
Nsecond2_d_n second2 first2 second2_stack vss nmos_rvt l=20n nfin=2
Nsecond2_ck_n second2_stack clock2 vss vss nmos_rvt l=20n nfin=2
Nq2_p q2 second2 vdd vdd pmos_rvt l=20n nfin=2
Nq2_reset_p q2 rstb vdd vdd pmos_rvt l=20n nfin=1
Nq2_ck_n q2 clock2 q2_stack_a vss nmos_rvt l=20n nfin=3
Nq2_d_n q2_stack_a second2 q2_stack_b vss nmos_rvt l=20n nfin=3
Nq2_reset_n q2_stack_b rstb vss vss nmos_rvt l=20n nfin=3
Nclock3_p clock3 q2 vdd vdd pmos_rvt l=20n nfin=2
Nclock3_n clock3 q2 vss vss nmos_rvt l=20n nfin=2

* third divide-by-two, clocked by clock3
Nfirst3_d_p first3_stack q3 vdd vdd pmos_rvt l=20n nfin=2
Nfirst3_ck_p first3 clock3 first3_stack vdd pmos_rvt l=20n nfin=2
Nfirst3_d_n first3 q3 vss vss nmos_rvt l=20n nfin=1
Nsecond3_ck_p second3 clock3 vdd vdd pmos_rvt l=20n nfin=2
Nsecond3_d_n second3 first3 second3_stack vss nmos_rvt l=20n nfin=2
Nsecond3_ck_n second3_stack clock3 vss vss nmos_rvt l=20n nfin=2
Nq3_p q3 second3 vdd vdd pmos_rvt l=20n nfin=2
Nq3_reset_p q3 rstb vdd vdd pmos_rvt l=20n nfin=1
Nq3_ck_n q3 clock3 q3_stack_a vss nmos_rvt l=20n nfin=3
Nq3_d_n q3_stack_a second3 q3_stack_b vss nmos_rvt l=20n nfin=3
Nq3_reset_n q3_stack_b rstb vss vss nmos_rvt l=20n nfin=3

* output driver
Nout1_p out_bar q3 vdd vdd pmos_rvt l=20n nfin=2
Nout1_n out_bar q3 vss vss nmos_rvt l=20n nfin=2
Nout2_p out out_bar vdd vdd pmos_rvt l=20n nfin=6         $ sampler clock and logic, about 5 fF
Nout2_n out out_bar vss vss nmos_rvt l=20n nfin=6

* wire loads
Cw01 ckb vss {0.15f*cscale*wscale}
Cw02 first1_stack vss {0.15f*cscale*wscale}
Cw03 first1 vss {0.15f*cscale*wscale}
Cw04 second1 vss {0.15f*cscale*wscale}
Cw05 second1_stack vss {0.15f*cscale*wscale}
Cw06 q1 vss {0.15f*cscale*wscale}
Cw07 q1_stack_a vss {0.15f*cscale*wscale}
Cw08 q1_stack_b vss {0.15f*cscale*wscale}
Cw09 clock2 vss {0.15f*cscale*wscale}
Cw10 first2_stack vss {0.15f*cscale*wscale}
Cw11 first2 vss {0.15f*cscale*wscale}
Cw12 second2 vss {0.15f*cscale*wscale}
Cw13 second2_stack vss {0.15f*cscale*wscale}
Cw14 q2 vss {0.15f*cscale*wscale}
Cw15 q2_stack_a vss {0.15f*cscale*wscale}
Cw16 q2_stack_b vss {0.15f*cscale*wscale}
Cw17 clock3 vss {0.15f*cscale*wscale}
Cw18 first3_stack vss {0.15f*cscale*wscale}
Cw19 first3 vss {0.15f*cscale*wscale}
Cw20 second3 vss {0.15f*cscale*wscale}
Cw21 second3_stack vss {0.15f*cscale*wscale}
Cw22 q3 vss {0.15f*cscale*wscale}
Cw23 q3_stack_a vss {0.15f*cscale*wscale}
Cw24 q3_stack_b vss {0.15f*cscale*wscale}
Cw25 out_bar vss {0.15f*cscale*wscale}

.ends dll_div8
