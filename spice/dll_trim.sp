* dll_trim: detector input with offset trim

.subckt dll_trim in out mon t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* input inverter, the detector's own monitor load on the tap
Ninput_p first in vdd vdd pmos_rvt l=20n nfin=2
Ninput_n first in vss vss nmos_rvt l=20n nfin=2

* arbiter copy, taken ahead of the bank
Nmon_p mon first vdd vdd pmos_slvt l=20n nfin=3     $ sharp edge into the arbiter, light on first
Nmon_n mon first vss vss nmos_slvt l=20n nfin=3

* buffer chain with a bank on each middle node
Nsecond_p early_b first vdd vdd pmos_slvt l=20n nfin=2   $ sets the step with the bank
Nsecond_n early_b first vss vss nmos_slvt l=20n nfin=2
Nthird_p late_b early_b vdd vdd pmos_slvt l=20n nfin=2
Nthird_n late_b early_b vss vss nmos_slvt l=20n nfin=2   $ sets the step with the bank
Nfourth_p upper_early late_b vdd vdd pmos_slvt l=20n nfin=2
Nfourth_n upper_early late_b vss vss nmos_slvt l=20n nfin=2
Nfifth_p upper_late upper_early vdd vdd pmos_slvt l=20n nfin=2
Nfifth_n upper_late upper_early vss vss nmos_slvt l=20n nfin=2
Nout_p out upper_late vdd vdd pmos_slvt l=20n nfin=4    $ sharp edge into the detector
Nout_n out upper_late vss vss nmos_slvt l=20n nfin=4

* binary bank on the four middle nodes
* The switches' own channel capacitance is the bank: one fin moves the edge by about a step.
* Bit 0 is one fin on early_b, bit 1 one fin on each of late_b and upper_early, and every higher
* bit is split evenly over all four nodes, so that each bit outweighs all lower bits together
* by one fin on upper_late whatever the nodes' edges do. Every bit spans both pairs of stages
* because bit 7 alone on the second pair moved the edge 9% less than bits 0 to 6 on the first
* at ss 125 C, and code 128 read 3.1 ps below code 127.
Nearly0 early_b t0 early_s0 vss nmos_slvt l=20n nfin=1
Nearly2 early_b t2 early_s2 vss nmos_slvt l=20n nfin=1
Nearly3 early_b t3 early_s3 vss nmos_slvt l=20n nfin=2
Nearly4 early_b t4 early_s4 vss nmos_slvt l=20n nfin=4
Nearly5 early_b t5 early_s5 vss nmos_slvt l=20n nfin=8
Nearly6 early_b t6 early_s6 vss nmos_slvt l=20n nfin=16
Nearly7 early_b t7 early_s7 vss nmos_slvt l=20n nfin=32
Nlate1 late_b t1 late_s1 vss nmos_slvt l=20n nfin=1
Nlate2 late_b t2 late_s2 vss nmos_slvt l=20n nfin=1
Nlate3 late_b t3 late_s3 vss nmos_slvt l=20n nfin=2
Nlate4 late_b t4 late_s4 vss nmos_slvt l=20n nfin=4
Nlate5 late_b t5 late_s5 vss nmos_slvt l=20n nfin=8
Nlate6 late_b t6 late_s6 vss nmos_slvt l=20n nfin=16
Nlate7 late_b t7 late_s7 vss nmos_slvt l=20n nfin=32
Nupper_early1 upper_early t1 upper_early_s1 vss nmos_slvt l=20n nfin=1
Nupper_early2 upper_early t2 upper_early_s2 vss nmos_slvt l=20n nfin=1
Nupper_early3 upper_early t3 upper_early_s3 vss nmos_slvt l=20n nfin=2
Nupper_early4 upper_early t4 upper_early_s4 vss nmos_slvt l=20n nfin=4
Nupper_early5 upper_early t5 upper_early_s5 vss nmos_slvt l=20n nfin=8
Nupper_early6 upper_early t6 upper_early_s6 vss nmos_slvt l=20n nfin=16
Nupper_early7 upper_early t7 upper_early_s7 vss nmos_slvt l=20n nfin=32
Nupper_late2 upper_late t2 upper_late_s2 vss nmos_slvt l=20n nfin=1
Nupper_late3 upper_late t3 upper_late_s3 vss nmos_slvt l=20n nfin=2
Nupper_late4 upper_late t4 upper_late_s4 vss nmos_slvt l=20n nfin=4
Nupper_late5 upper_late t5 upper_late_s5 vss nmos_slvt l=20n nfin=8
Nupper_late6 upper_late t6 upper_late_s6 vss nmos_slvt l=20n nfin=16
Nupper_late7 upper_late t7 upper_late_s7 vss nmos_slvt l=20n nfin=32

* wire loads
Cw_first first vss {0.15f*cscale*wscale}
Cw_early_b early_b vss {0.15f*cscale*wscale}
Cw_late_b late_b vss {0.15f*cscale*wscale}
Cw_upper_early upper_early vss {0.15f*cscale*wscale}
Cw_upper_late upper_late vss {0.15f*cscale*wscale}

.ends dll_trim
