* cml2cmos: CML pair to a full-swing CMOS clock, low in power-down
* vbl is not used. NMOS followers shift the CML levels down by a Vgs, so the PMOS stage
* has overdrive on both sides and still switches when the input swing falls to 0.35 V
* (a PMOS stage driven straight from the pair stuck below 0.55 V at ss_hot).
.subckt cml2cmos vdd vss pd vbn vbl inp inn out

* supply switch, so pd stops all current even while vbn is live (spare converters
* parked as ring loads)
xhead src pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* level shift
xshiftp src inp sp vss sg13_lv_nmos w=4u l=0.13u ng=2           ; small gate load on the ring
xshiftn src inn sn vss sg13_lv_nmos w=4u l=0.13u ng=2
xsinkp sp vbn vss vss sg13_lv_nmos w=1.5u l=0.5u                ; 3/16 of the unit tail, sets the falling slew
xsinkn sn vbn vss vss sg13_lv_nmos w=1.5u l=0.5u
cwsp sp vss 1f
cwsn sn vss 1f

* PMOS pseudo-differential stage
* One side pulls mid up, the other pulls it down through an NMOS mirror.
xpullup mid sn src vdd sg13_lv_pmos w=1.5u l=0.13u
xmirrorin mirror sp src vdd sg13_lv_pmos w=1.5u l=0.13u
xmirrordiode mirror mirror vss vss sg13_lv_nmos w=2u l=0.13u      ; keeps mirrorin saturated at ss_cold
xmirrorout mid mirror vss vss sg13_lv_nmos w=2u l=0.13u
cwmid mid vss 1f

* output inverters, fan-out about 3 into 50 fF
xinv1n midb mid vss vss sg13_lv_nmos w=0.6u l=0.13u
xinv1p midb mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xinv2n out midb vss vss sg13_lv_nmos w=2u l=0.13u
xinv2p out midb vdd vdd sg13_lv_pmos w=4u l=0.13u
cwmidb midb vss 1f
cwout out vss 2f

* out low in power-down (a static node, so near minimum size)
xpdmid mid pd vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cml2cmos
