* dll_arb: offset arbiter on the detector inputs

.subckt dll_arb ref fb clk_lg early vdd vss

* mutual exclusion, two cross-coupled nand gates
* Each input drives the device next to the output, so the first edge pulls its side down
* through a stack whose lower device is already on. Strong pull-downs and weak pull-ups make the
* two sides fall fast, which halved each device's share of the offset against nfin=2 throughout.
Nmutex_ref_p1 ref_hold ref vdd vdd pmos_slvt l=20n nfin=1
Nmutex_ref_p2 ref_hold fb_hold vdd vdd pmos_slvt l=20n nfin=1
Nmutex_ref_n1 ref_hold ref ref_stack vss nmos_slvt l=20n nfin=4
Nmutex_ref_n2 ref_stack fb_hold vss vss nmos_slvt l=20n nfin=4
Nmutex_fb_p1 fb_hold fb vdd vdd pmos_slvt l=20n nfin=1
Nmutex_fb_p2 fb_hold ref_hold vdd vdd pmos_slvt l=20n nfin=1
Nmutex_fb_n1 fb_hold fb fb_stack vss nmos_slvt l=20n nfin=4
Nmutex_fb_n2 fb_stack ref_hold vss vss nmos_slvt l=20n nfin=4

* metastability filter
* A grant rises only when its side sits a threshold below the other, never at a midway level.
Nfilter_ref_p ref_grant ref_hold fb_hold vdd pmos_slvt l=20n nfin=1
Nfilter_ref_n ref_grant ref_hold vss vss nmos_slvt l=20n nfin=1
Nfilter_fb_p fb_grant fb_hold ref_hold vdd pmos_slvt l=20n nfin=1
Nfilter_fb_n fb_grant fb_hold vss vss nmos_slvt l=20n nfin=1

* pass a grant only while both inputs are high
* When the first input falls, the other side wins the mutex for the rest of its pulse. Both
* inputs must be high for a grant to count, so only the rising edges decide.
Nset_ref_p1 ref_set_b ref_grant vdd vdd pmos_slvt l=20n nfin=1
Nset_ref_p2 ref_set_b ref vdd vdd pmos_slvt l=20n nfin=1
Nset_ref_p3 ref_set_b fb vdd vdd pmos_slvt l=20n nfin=1
Nset_ref_n1 ref_set_b ref_grant ref_set1 vss nmos_slvt l=20n nfin=1
Nset_ref_n2 ref_set1 ref ref_set2 vss nmos_slvt l=20n nfin=1
Nset_ref_n3 ref_set2 fb vss vss nmos_slvt l=20n nfin=1
Nset_fb_p1 fb_set_b fb_grant vdd vdd pmos_slvt l=20n nfin=1
Nset_fb_p2 fb_set_b fb vdd vdd pmos_slvt l=20n nfin=1
Nset_fb_p3 fb_set_b ref vdd vdd pmos_slvt l=20n nfin=1
Nset_fb_n1 fb_set_b fb_grant fb_set1 vss nmos_slvt l=20n nfin=1
Nset_fb_n2 fb_set1 fb fb_set2 vss nmos_slvt l=20n nfin=1
Nset_fb_n3 fb_set2 ref vss vss nmos_slvt l=20n nfin=1

* winner latch, kept until the next decision
Nwon_ref_p1 ref_won ref_set_b vdd vdd pmos_slvt l=20n nfin=1
Nwon_ref_p2 ref_won fb_won vdd vdd pmos_slvt l=20n nfin=1
Nwon_ref_n1 ref_won ref_set_b ref_won1 vss nmos_slvt l=20n nfin=1
Nwon_ref_n2 ref_won1 fb_won vss vss nmos_slvt l=20n nfin=1
Nwon_fb_p1 fb_won fb_set_b vdd vdd pmos_slvt l=20n nfin=1
Nwon_fb_p2 fb_won ref_won vdd vdd pmos_slvt l=20n nfin=1
Nwon_fb_n1 fb_won fb_set_b fb_won1 vss nmos_slvt l=20n nfin=1
Nwon_fb_n2 fb_won1 ref_won vss vss nmos_slvt l=20n nfin=1

* clk_lg buffers
Nclock_b_p clock_b clk_lg vdd vdd pmos_slvt l=20n nfin=1
Nclock_b_n clock_b clk_lg vss vss nmos_slvt l=20n nfin=1
Nclock_p clock clock_b vdd vdd pmos_slvt l=20n nfin=1
Nclock_n clock clock_b vss vss nmos_slvt l=20n nfin=1

* output flop on fb_won, master transparent while clk_lg is low
Nmaster_pass_n fb_won clock_b master vss nmos_slvt l=20n nfin=1
Nmaster_pass_p fb_won clock master vdd pmos_slvt l=20n nfin=1
Nmaster_inv_p master_b master vdd vdd pmos_slvt l=20n nfin=1
Nmaster_inv_n master_b master vss vss nmos_slvt l=20n nfin=1
Nmaster_back_p master_back master_b vdd vdd pmos_slvt l=20n nfin=1
Nmaster_back_n master_back master_b vss vss nmos_slvt l=20n nfin=1
Nmaster_keep_n master_back clock master vss nmos_slvt l=20n nfin=1
Nmaster_keep_p master_back clock_b master vdd pmos_slvt l=20n nfin=1
Nslave_pass_n master_b clock slave vss nmos_slvt l=20n nfin=1
Nslave_pass_p master_b clock_b slave vdd pmos_slvt l=20n nfin=1
Nslave_inv_p held slave vdd vdd pmos_slvt l=20n nfin=1
Nslave_inv_n held slave vss vss nmos_slvt l=20n nfin=1
Nslave_back_p slave_back held vdd vdd pmos_slvt l=20n nfin=1
Nslave_back_n slave_back held vss vss nmos_slvt l=20n nfin=1
Nslave_keep_n slave_back clock_b slave vss nmos_slvt l=20n nfin=1
Nslave_keep_p slave_back clock slave vdd pmos_slvt l=20n nfin=1
Nearly_p early slave vdd vdd pmos_slvt l=20n nfin=2
Nearly_n early slave vss vss nmos_slvt l=20n nfin=2

* dummy on ref_won for the flop's load on fb_won
Ndummy_n ref_won vss vss vss nmos_slvt l=20n nfin=1
Ndummy_p ref_won vdd vdd vdd pmos_slvt l=20n nfin=1

* wire loads
Cw_ref_hold ref_hold vss {0.15f*cscale*wscale}
Cw_fb_hold fb_hold vss {0.15f*cscale*wscale}
Cw_ref_stack ref_stack vss {0.15f*cscale*wscale}
Cw_fb_stack fb_stack vss {0.15f*cscale*wscale}
Cw_ref_grant ref_grant vss {0.15f*cscale*wscale}
Cw_fb_grant fb_grant vss {0.15f*cscale*wscale}
Cw_ref_set_b ref_set_b vss {0.15f*cscale*wscale}
Cw_fb_set_b fb_set_b vss {0.15f*cscale*wscale}
Cw_ref_set1 ref_set1 vss {0.15f*cscale*wscale}
Cw_ref_set2 ref_set2 vss {0.15f*cscale*wscale}
Cw_fb_set1 fb_set1 vss {0.15f*cscale*wscale}
Cw_fb_set2 fb_set2 vss {0.15f*cscale*wscale}
Cw_ref_won ref_won vss {0.15f*cscale*wscale}
Cw_fb_won fb_won vss {0.15f*cscale*wscale}
Cw_ref_won1 ref_won1 vss {0.15f*cscale*wscale}
Cw_fb_won1 fb_won1 vss {0.15f*cscale*wscale}
Cw_clock_b clock_b vss {0.15f*cscale*wscale}
Cw_clock clock vss {0.15f*cscale*wscale}
Cw_master master vss {0.15f*cscale*wscale}
Cw_master_b master_b vss {0.15f*cscale*wscale}
Cw_master_back master_back vss {0.15f*cscale*wscale}
Cw_slave slave vss {0.15f*cscale*wscale}
Cw_held held vss {0.15f*cscale*wscale}
Cw_slave_back slave_back vss {0.15f*cscale*wscale}

.ends dll_arb
