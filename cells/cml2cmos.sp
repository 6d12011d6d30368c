* cml2cmos: CML pair to a full-swing CMOS clock, low in power-down
* vbn and vbl are not used. The input PMOS take the CML swing straight from the source,
* because a CML buffer in front (s = 1/2) left them too little overdrive at 1.0 GHz and the
* duty cycle moved between 40% and 62% with small sizing changes.
.subckt cml2cmos vdd vss pd vbn vbl inp inn out

* supply switch, so pd stops all current even while vbn is live (spare converters
* parked as ring loads)
xhead src pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2            ; about 15 mV drop at 1.0 GHz

* PMOS pseudo-differential stage
* A CML high is vdd, so each PMOS is off on a high input and on at |VGS| = vdd - vctrl
* on a low one. One side pulls mid up, the other pulls it down through an NMOS mirror.
xpullup mid inn src vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; about 60 uA at |VGS| = 0.62 V (16 uA/um, pmos table)
xmirrorin mirror inp src vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmirrordiode mirror mirror vss vss sg13_lv_nmos w=1u l=0.13u      ; small, for a fast mirror pole
* a mirror gain of 1.25 centres the duty cycle at 1.0 GHz (1:1 gives 55%)
xmirrorout mid mirror vss vss sg13_lv_nmos w=1.25u l=0.13u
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
