* dll_rail control window check

.subckt dll_rail vctrl rail_lo near_lo near_hi rail_hi vdd vss

* threshold ladder, 1 uA
* Every tap is a share of vdd and the ratios cancel rscale, so a threshold moves with the supply
* and with nothing else. Each flag has an assert tap and a release tap 6 mV apart at 0.7 V.
Rladder0 vss rail_lo_assert {168k*rscale}
Rladder1 rail_lo_assert rail_lo_release {6k*rscale}
Rladder2 rail_lo_release near_lo_assert {148k*rscale}
Rladder3 near_lo_assert near_lo_release {6k*rscale}
Rladder4 near_lo_release near_hi_release {44k*rscale}
Rladder5 near_hi_release near_hi_assert {6k*rscale}
Rladder6 near_hi_assert rail_hi_release {162k*rscale}
Rladder7 rail_hi_release rail_hi_assert {6k*rscale}
Rladder8 rail_hi_assert vdd {154k*rscale}

* tail bias
Rbias vdd nbias {400k*rscale}                   $ 0.9 uA at tt
Nbias_n nbias nbias vss vss nmos_rvt l=80n nfin=2   $ the tails' size, so each tail copies it 1:1
Nbias_mirror pbias nbias vss vss nmos_rvt l=80n nfin=2
Nbias_p pbias pbias vdd vdd pmos_rvt l=80n nfin=2
Cnbias nbias vss {20f*cscale}   $ four tails share the bias, so a flag that turns does not kick the others
Cpbias pbias vdd {20f*cscale}

* comparators, pmos inputs below the window and nmos inputs above it
Xrail_lo vctrl rail_lo_assert rail_lo_release rail_lo pbias vdd vss dll_rail_below_rail
Xnear_lo vctrl near_lo_assert near_lo_release near_lo pbias vdd vss dll_rail_below_near
Xnear_hi vctrl near_hi_assert near_hi_release near_hi nbias vdd vss dll_rail_above_near
Xrail_hi vctrl rail_hi_assert rail_hi_release rail_hi nbias vdd vss dll_rail_above_rail

* wire loads
Cwire_nbias nbias vss {0.15f*cscale*wscale}
Cwire_pbias pbias vss {0.15f*cscale*wscale}
Cwire_rail_lo_assert rail_lo_assert vss {0.15f*cscale*wscale}
Cwire_rail_lo_release rail_lo_release vss {0.15f*cscale*wscale}
Cwire_near_lo_assert near_lo_assert vss {0.15f*cscale*wscale}
Cwire_near_lo_release near_lo_release vss {0.15f*cscale*wscale}
Cwire_near_hi_assert near_hi_assert vss {0.15f*cscale*wscale}
Cwire_near_hi_release near_hi_release vss {0.15f*cscale*wscale}
Cwire_rail_hi_assert rail_hi_assert vss {0.15f*cscale*wscale}
Cwire_rail_hi_release rail_hi_release vss {0.15f*cscale*wscale}

.ends dll_rail

* flag high while vin lies above the selected tap, inside the window
.subckt dll_rail_above_near vin assert release flag nbias vdd vss

* threshold select
* The taps only drive a gate, so the switches carry no current and their resistance sets
* nothing. The selected tap moves away from vin once the flag turns, which gives the hysteresis.
Nassert threshold flag assert vdd pmos_lvt l=20n nfin=1      $ pmos, the taps lie 0.35 V or more above vss
Nrelease threshold flag_b release vdd pmos_lvt l=20n nfin=1

* input pair
* The lvt pair leaves its tail 0.12 V or more with vin at 0.35 V, and the slvt mirror leaves the
* pair 0.2 V across it. The mirror's degeneration cuts its share of the offset about fourfold.
Ntail tail nbias vss vss nmos_rvt l=80n nfin=2           $ 1 uA, long for output resistance
Npair_in first vin tail vss nmos_lvt l=40n nfin=4    $ weak inversion at 0.5 uA, the most gm for the current
Npair_ref mirror threshold tail vss nmos_lvt l=40n nfin=4
Nmirror mirror mirror mirror_source vdd pmos_slvt l=80n nfin=1
Nmirror_out first mirror first_source vdd pmos_slvt l=80n nfin=1
Rmirror vdd mirror_source {200k*rscale}                  $ 0.1 V at 0.5 uA
Rmirror_out vdd first_source {200k*rscale}

* gain stage, the mirror's twin at the pair's full current
Ngain second first gain_source vdd pmos_slvt l=80n nfin=2   $ twice the mirror at half its degeneration, 1 uA at balance
Rgain vdd gain_source {100k*rscale}
Ngain_load second nbias vss vss nmos_rvt l=80n nfin=2

* output buffer
Nbuffer_up flag_b second vdd vdd pmos_rvt l=20n nfin=1     $ minimum, a light load on the gain stage
Nbuffer_down flag_b second vss vss nmos_rvt l=20n nfin=1
Ndrive_up flag flag_b vdd vdd pmos_rvt l=20n nfin=2        $ drives the logic's flop input and the tap switches
Ndrive_down flag flag_b vss vss nmos_rvt l=20n nfin=2

* wire loads
Cwire_threshold threshold vss {0.15f*cscale*wscale}
Cwire_tail tail vss {0.15f*cscale*wscale}
Cwire_mirror mirror vss {0.15f*cscale*wscale}
Cwire_mirror_source mirror_source vss {0.15f*cscale*wscale}
Cwire_first first vss {0.15f*cscale*wscale}
Cwire_first_source first_source vss {0.15f*cscale*wscale}
Cwire_gain_source gain_source vss {0.15f*cscale*wscale}
Cwire_second second vss {0.15f*cscale*wscale}
Cwire_flag_b flag_b vss {0.15f*cscale*wscale}
Cwire_flag flag vss {0.15f*cscale*wscale}

.ends dll_rail_above_near

* flag high while vin lies above the selected tap, above the window
.subckt dll_rail_above_rail vin assert release flag nbias vdd vss

* threshold select
* The taps only drive a gate, so the switches carry no current and their resistance sets
* nothing. The selected tap moves away from vin once the flag turns, which gives the hysteresis.
Nassert threshold flag assert vdd pmos_lvt l=20n nfin=1      $ pmos, the taps lie 0.35 V or more above vss
Nrelease threshold flag_b release vdd pmos_lvt l=20n nfin=1

* input pair
* The pair has the kit's highest threshold (sram), which keeps its sources low enough that it
* has 0.2 V across it at 0.575 V in and ff -40 C. With rvt devices it had 0.12 V, and some seeds'
* thresholds ran 70 mV high at ff. The mirror's degeneration cuts its share of the offset about
* fourfold.
Ntail tail nbias vss vss nmos_rvt l=80n nfin=2           $ 1 uA, long for output resistance
Npair_in first vin tail vss nmos_sram l=40n nfin=4
Npair_ref mirror threshold tail vss nmos_sram l=40n nfin=4
Nmirror mirror mirror mirror_source vdd pmos_slvt l=80n nfin=1
Nmirror_out first mirror first_source vdd pmos_slvt l=80n nfin=1
Rmirror vdd mirror_source {200k*rscale}                  $ 0.1 V at 0.5 uA
Rmirror_out vdd first_source {200k*rscale}

* gain stage, the mirror's twin at the pair's full current
Ngain second first gain_source vdd pmos_slvt l=80n nfin=2   $ twice the mirror at half its degeneration, 1 uA at balance
Rgain vdd gain_source {100k*rscale}
Ngain_load second nbias vss vss nmos_rvt l=80n nfin=2

* output buffer
Nbuffer_up flag_b second vdd vdd pmos_rvt l=20n nfin=1     $ minimum, a light load on the gain stage
Nbuffer_down flag_b second vss vss nmos_rvt l=20n nfin=1
Ndrive_up flag flag_b vdd vdd pmos_rvt l=20n nfin=2        $ drives the logic's flop input and the tap switches
Ndrive_down flag flag_b vss vss nmos_rvt l=20n nfin=2

* wire loads
Cwire_threshold threshold vss {0.15f*cscale*wscale}
Cwire_tail tail vss {0.15f*cscale*wscale}
Cwire_mirror mirror vss {0.15f*cscale*wscale}
Cwire_mirror_source mirror_source vss {0.15f*cscale*wscale}
Cwire_first first vss {0.15f*cscale*wscale}
Cwire_first_source first_source vss {0.15f*cscale*wscale}
Cwire_gain_source gain_source vss {0.15f*cscale*wscale}
Cwire_second second vss {0.15f*cscale*wscale}
Cwire_flag_b flag_b vss {0.15f*cscale*wscale}
Cwire_flag flag vss {0.15f*cscale*wscale}

.ends dll_rail_above_rail

* flag high while vin lies below the selected tap, inside the window
.subckt dll_rail_below_near vin assert release flag pbias vdd vss

* threshold select
Nassert threshold flag_b assert vss nmos_lvt l=20n nfin=1     $ nmos, the taps lie 0.33 V or more below vdd
Nrelease threshold flag release vss nmos_lvt l=20n nfin=1

* input pair
* The lvt pair leaves its tail 0.1 V or more with vin at 0.34 V and vdd at 0.665 V, and the slvt
* mirror leaves the pair 0.2 V across it.
Ntail tail pbias vdd vdd pmos_rvt l=80n nfin=2           $ 1 uA, long for output resistance
Npair_in mirror vin tail vdd pmos_lvt l=40n nfin=4    $ weak inversion at 0.5 uA, the most gm for the current
Npair_ref first threshold tail vdd pmos_lvt l=40n nfin=4
Nmirror mirror mirror mirror_source vss nmos_slvt l=80n nfin=1
Nmirror_out first mirror first_source vss nmos_slvt l=80n nfin=1
Rmirror mirror_source vss {200k*rscale}                  $ 0.1 V at 0.5 uA
Rmirror_out first_source vss {200k*rscale}

* gain stage
Ngain second first gain_source vss nmos_slvt l=80n nfin=2   $ twice the mirror at half its degeneration, 1 uA at balance
Rgain gain_source vss {100k*rscale}
Ngain_load second pbias vdd vdd pmos_rvt l=80n nfin=2

* output buffer
Nbuffer_up flag_b second vdd vdd pmos_rvt l=20n nfin=1     $ minimum, a light load on the gain stage
Nbuffer_down flag_b second vss vss nmos_rvt l=20n nfin=1
Ndrive_up flag flag_b vdd vdd pmos_rvt l=20n nfin=2        $ drives the logic's flop input and the tap switches
Ndrive_down flag flag_b vss vss nmos_rvt l=20n nfin=2

* wire loads
Cwire_threshold threshold vss {0.15f*cscale*wscale}
Cwire_tail tail vss {0.15f*cscale*wscale}
Cwire_mirror mirror vss {0.15f*cscale*wscale}
Cwire_mirror_source mirror_source vss {0.15f*cscale*wscale}
Cwire_first first vss {0.15f*cscale*wscale}
Cwire_first_source first_source vss {0.15f*cscale*wscale}
Cwire_gain_source gain_source vss {0.15f*cscale*wscale}
Cwire_second second vss {0.15f*cscale*wscale}
Cwire_flag_b flag_b vss {0.15f*cscale*wscale}
Cwire_flag flag vss {0.15f*cscale*wscale}

.ends dll_rail_below_near
* flag high while vin lies below the selected tap, below the window
.subckt dll_rail_below_rail vin assert release flag pbias vdd vss

* threshold select
Nassert threshold flag_b assert vss nmos_lvt l=20n nfin=1     $ nmos, the taps lie 0.33 V or more below vdd
Nrelease threshold flag release vss nmos_lvt l=20n nfin=1

* input pair
* The pair has the kit's highest threshold (sram), which lifts its sources so that it has 0.11 V
* or more across it at 0.155 V in and ss 125 C.
Ntail tail pbias vdd vdd pmos_rvt l=80n nfin=2           $ 1 uA, long for output resistance
Npair_in mirror vin tail vdd pmos_sram l=40n nfin=4
Npair_ref first threshold tail vdd pmos_sram l=40n nfin=4
Nmirror mirror mirror mirror_source vss nmos_slvt l=80n nfin=1
Nmirror_out first mirror first_source vss nmos_slvt l=80n nfin=1
Rmirror mirror_source vss {200k*rscale}                  $ 0.1 V at 0.5 uA
Rmirror_out first_source vss {200k*rscale}

* gain stage
Ngain second first gain_source vss nmos_slvt l=80n nfin=2   $ twice the mirror at half its degeneration, 1 uA at balance
Rgain gain_source vss {100k*rscale}
Ngain_load second pbias vdd vdd pmos_rvt l=80n nfin=2

* output buffer
Nbuffer_up flag_b second vdd vdd pmos_rvt l=20n nfin=1     $ minimum, a light load on the gain stage
Nbuffer_down flag_b second vss vss nmos_rvt l=20n nfin=1
Ndrive_up flag flag_b vdd vdd pmos_rvt l=20n nfin=2        $ drives the logic's flop input and the tap switches
Ndrive_down flag flag_b vss vss nmos_rvt l=20n nfin=2

* wire loads
Cwire_threshold threshold vss {0.15f*cscale*wscale}
Cwire_tail tail vss {0.15f*cscale*wscale}
Cwire_mirror mirror vss {0.15f*cscale*wscale}
Cwire_mirror_source mirror_source vss {0.15f*cscale*wscale}
Cwire_first first vss {0.15f*cscale*wscale}
Cwire_first_source first_source vss {0.15f*cscale*wscale}
Cwire_gain_source gain_source vss {0.15f*cscale*wscale}
Cwire_second second vss {0.15f*cscale*wscale}
Cwire_flag_b flag_b vss {0.15f*cscale*wscale}
Cwire_flag flag vss {0.15f*cscale*wscale}

.ends dll_rail_below_rail
