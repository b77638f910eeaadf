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
Nout_p out late_b vdd vdd pmos_slvt l=20n nfin=4    $ sharp edge into the detector
Nout_n out late_b vss vss nmos_slvt l=20n nfin=4

* binary bank on the two middle nodes
* The switches' own channel capacitance is the bank: one fin moves the edge by about a step.
* Bit 0 is one fin on early_b, and every higher bit is split evenly over both nodes, so that
* each bit outweighs all lower bits together whatever the nodes' edges do. Bit 7 brings the bank
* to 255 fins and roughly doubles the middle nodes' edge times at full code, which the trim bench
* checks against the half period at 4.8 GHz.
Nearly0 early_b t0 early_s0 vss nmos_slvt l=20n nfin=1
Nearly1 early_b t1 early_s1 vss nmos_slvt l=20n nfin=1
Nearly2 early_b t2 early_s2 vss nmos_slvt l=20n nfin=2
Nearly3 early_b t3 early_s3 vss nmos_slvt l=20n nfin=4
Nearly4 early_b t4 early_s4 vss nmos_slvt l=20n nfin=8
Nearly5 early_b t5 early_s5 vss nmos_slvt l=20n nfin=16
Nearly6 early_b t6 early_s6 vss nmos_slvt l=20n nfin=32
Nearly7 early_b t7 early_s7 vss nmos_slvt l=20n nfin=64
Nlate1 late_b t1 late_s1 vss nmos_slvt l=20n nfin=1
Nlate2 late_b t2 late_s2 vss nmos_slvt l=20n nfin=2
Nlate3 late_b t3 late_s3 vss nmos_slvt l=20n nfin=4
Nlate4 late_b t4 late_s4 vss nmos_slvt l=20n nfin=8
Nlate5 late_b t5 late_s5 vss nmos_slvt l=20n nfin=16
Nlate6 late_b t6 late_s6 vss nmos_slvt l=20n nfin=32
Nlate7 late_b t7 late_s7 vss nmos_slvt l=20n nfin=64

* wire loads
Cw_first first vss {0.15f*cscale*wscale}
Cw_early_b early_b vss {0.15f*cscale*wscale}
Cw_late_b late_b vss {0.15f*cscale*wscale}

.ends dll_trim
