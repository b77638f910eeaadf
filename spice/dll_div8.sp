* dll_div8 divide-by-eight

.subckt dll_div8 ck rstb out vdd vss

* input buffer
Npin ckb ck vdd vdd pmos_rvt l=20n nfin=2      $ small load on the receiver
Nnin ckb ck vss vss nmos_rvt l=20n nfin=2

* first divide-by-two, clocked by ckb
Np1a x1a q1 vdd vdd pmos_rvt l=20n nfin=2
Np1b x1 ckb x1a vdd pmos_rvt l=20n nfin=2
Nn1a x1 q1 vss vss nmos_rvt l=20n nfin=1
Np1c y1 ckb vdd vdd pmos_rvt l=20n nfin=2
Nn1b y1 x1 y1a vss nmos_rvt l=20n nfin=2
Nn1c y1a ckb vss vss nmos_rvt l=20n nfin=2
Np1d q1 y1 vdd vdd pmos_rvt l=20n nfin=2
Np1e q1 rstb vdd vdd pmos_rvt l=20n nfin=1     $ reset holds q1 high
Nn1d q1 ckb q1a vss nmos_rvt l=20n nfin=3      $ three-high stack
Nn1e q1a y1 q1b vss nmos_rvt l=20n nfin=3
Nn1f q1b rstb vss vss nmos_rvt l=20n nfin=3
Np1f c2 q1 vdd vdd pmos_rvt l=20n nfin=2
Nn1g c2 q1 vss vss nmos_rvt l=20n nfin=2

* second divide-by-two, clocked by c2
Np2a x2a q2 vdd vdd pmos_rvt l=20n nfin=2
Np2b x2 c2 x2a vdd pmos_rvt l=20n nfin=2
Nn2a x2 q2 vss vss nmos_rvt l=20n nfin=1
Np2c y2 c2 vdd vdd pmos_rvt l=20n nfin=2
Nn2b y2 x2 y2a vss nmos_rvt l=20n nfin=2
Nn2c y2a c2 vss vss nmos_rvt l=20n nfin=2
Np2d q2 y2 vdd vdd pmos_rvt l=20n nfin=2
Np2e q2 rstb vdd vdd pmos_rvt l=20n nfin=1
Nn2d q2 c2 q2a vss nmos_rvt l=20n nfin=3
Nn2e q2a y2 q2b vss nmos_rvt l=20n nfin=3
Nn2f q2b rstb vss vss nmos_rvt l=20n nfin=3
Np2f c3 q2 vdd vdd pmos_rvt l=20n nfin=2
Nn2g c3 q2 vss vss nmos_rvt l=20n nfin=2

* third divide-by-two, clocked by c3
Np3a x3a q3 vdd vdd pmos_rvt l=20n nfin=2
Np3b x3 c3 x3a vdd pmos_rvt l=20n nfin=2
Nn3a x3 q3 vss vss nmos_rvt l=20n nfin=1
Np3c y3 c3 vdd vdd pmos_rvt l=20n nfin=2
Nn3b y3 x3 y3a vss nmos_rvt l=20n nfin=2
Nn3c y3a c3 vss vss nmos_rvt l=20n nfin=2
Np3d q3 y3 vdd vdd pmos_rvt l=20n nfin=2
Np3e q3 rstb vdd vdd pmos_rvt l=20n nfin=1
Nn3d q3 c3 q3a vss nmos_rvt l=20n nfin=3
Nn3e q3a y3 q3b vss nmos_rvt l=20n nfin=3
Nn3f q3b rstb vss vss nmos_rvt l=20n nfin=3

* output driver
Np4a o1 q3 vdd vdd pmos_rvt l=20n nfin=2
Nn4a o1 q3 vss vss nmos_rvt l=20n nfin=2
Np4b out o1 vdd vdd pmos_rvt l=20n nfin=6      $ sampler clock and logic, about 5 fF
Nn4b out o1 vss vss nmos_rvt l=20n nfin=6

* wire loads
Cw01 ckb vss {0.15f*cscale*wscale}
Cw02 x1a vss {0.15f*cscale*wscale}
Cw03 x1 vss {0.15f*cscale*wscale}
Cw04 y1 vss {0.15f*cscale*wscale}
Cw05 y1a vss {0.15f*cscale*wscale}
Cw06 q1 vss {0.15f*cscale*wscale}
Cw07 q1a vss {0.15f*cscale*wscale}
Cw08 q1b vss {0.15f*cscale*wscale}
Cw09 c2 vss {0.15f*cscale*wscale}
Cw10 x2a vss {0.15f*cscale*wscale}
Cw11 x2 vss {0.15f*cscale*wscale}
Cw12 y2 vss {0.15f*cscale*wscale}
Cw13 y2a vss {0.15f*cscale*wscale}
Cw14 q2 vss {0.15f*cscale*wscale}
Cw15 q2a vss {0.15f*cscale*wscale}
Cw16 q2b vss {0.15f*cscale*wscale}
Cw17 c3 vss {0.15f*cscale*wscale}
Cw18 x3a vss {0.15f*cscale*wscale}
Cw19 x3 vss {0.15f*cscale*wscale}
Cw20 y3 vss {0.15f*cscale*wscale}
Cw21 y3a vss {0.15f*cscale*wscale}
Cw22 q3 vss {0.15f*cscale*wscale}
Cw23 q3a vss {0.15f*cscale*wscale}
Cw24 q3b vss {0.15f*cscale*wscale}
Cw25 o1 vss {0.15f*cscale*wscale}

.ends dll_div8
