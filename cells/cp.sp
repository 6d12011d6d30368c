* cp: zero-offset charge pumps with the loop capacitor
.subckt cp vdd vss pd vbn upp upn dnp dnn vctrl vbp

* power-down inverter
xpdbp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdbn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* pump 1 into vctrl, x = 0.22 of the delay-cell tail current
* Each tail is a stack of eight unit-length segments (4 um in all, 56 um2 of gate).
* A stack of 0.5 um segments tracks the unit tail far better than one long device,
* and a short stack tracks better across corners. Twelve segments (118 um2) gave
* 1.08 x at ss_cold and 0.96 x at ff_hot at mid-window, so the window either ran into
* a stalling ring at ss_cold or stopped above 810 MHz at ff_hot. Eight give 1.09 x
* and 1.01 x, with the low ends near 16 uA and 88 uA of replica current.
xup1t1 u1t1 vbn u1t2 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xup1t2 u1t2 vbn u1t3 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xup1t3 u1t3 vbn u1t4 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xup1t4 u1t4 vbn u1t5 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xup1t5 u1t5 vbn u1t6 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xup1t6 u1t6 vbn u1t7 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xup1t7 u1t7 vbn u1t8 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xup1t8 u1t8 vbn vss vss sg13_lv_nmos w=14.1u l=0.5u ng=4
* The switches are 16 um because their threshold mismatch moves the steering instant
* of every edge, which at 4 um was most of the phase offset under mismatch. The 2.2 kohm
* poly resistor under them takes back the headroom that the width gave, so UP still
* leaves the window at the top of the range before the bias amplifier runs out of
* output range. Its drop grows with pump current faster than a switch's does, so the
* window reaches vctrl = 0.336 V at ss_hot but stops at 0.54 V at ff_hot.
xup1 vctrl upp u1s vss sg13_lv_nmos w=16u l=0.13u ng=8
xup1b u1dummy upn u1s vss sg13_lv_nmos w=16u l=0.13u ng=8
xup1r u1s u1t1 vss rppd w=1e-6 l=8.2e-6 b=0

xdn1t1 d1t1 vbn d1t2 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xdn1t2 d1t2 vbn d1t3 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xdn1t3 d1t3 vbn d1t4 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xdn1t4 d1t4 vbn d1t5 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xdn1t5 d1t5 vbn d1t6 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xdn1t6 d1t6 vbn d1t7 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xdn1t7 d1t7 vbn d1t8 vss sg13_lv_nmos w=14.1u l=0.5u ng=4
xdn1t8 d1t8 vbn vss vss sg13_lv_nmos w=14.1u l=0.5u ng=4
* The DN switch drains into d1x under a cascode, because on the mirror gate it sat
* about 0.3 V above the UP switch's drain at vctrl and took 1.1 fC more a period.
* At 8 um the cascode's source sat low enough that DN ran out of headroom before UP
* and ended the window at vctrl = 0.359 V at ss_hot, so it is twice as wide.
xdn1c mir1 d1cas d1x vss sg13_lv_nmos w=16u l=0.13u ng=8
xdn1 d1x dnp d1s vss sg13_lv_nmos w=16u l=0.13u ng=8
xdn1b d1dummy dnn d1s vss sg13_lv_nmos w=16u l=0.13u ng=8
xdn1r d1s d1t1 vss rppd w=1e-6 l=8.2e-6 b=0

* mirror of symmetric-load elements, 100 um2 a side for matching; L = 2 um keeps
* the mirror node near 2 pF, so that DN settles within about 25 ns
xm1diode mir1 mir1 vdd vdd sg13_lv_pmos w=25u l=2u ng=5
xm1ctrl mir1 mir1 vdd vdd sg13_lv_pmos w=25u l=2u ng=5
xo1diode vctrl mir1 vdd vdd sg13_lv_pmos w=25u l=2u ng=5
xo1ctrl vctrl mir1 vdd vdd sg13_lv_pmos w=25u l=2u ng=5

* off-side loads
xu1da u1dummy u1dummy vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xu1db u1dummy u1dummy vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xd1da d1dummy d1dummy vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xd1db d1dummy d1dummy vdd vdd sg13_lv_pmos w=2.5u l=0.3u

* cascode gate at vctrl plus one cascode Vgs
* A quarter-size half-buffer replica gives d1rep at vctrl, and a diode at an eighth of
* the cascode's width, fed a few microamps, sits on it. Only a few millivolts of d1rep's
* offset reach d1x, so the gate follows vctrl over corners and mismatch.
xdn1rt d1rt vbn vss vss sg13_lv_nmos w=2u l=0.5u
xdn1ri d1rep vdd d1rt vss sg13_lv_nmos w=2u l=0.13u
xdn1rl d1rep d1rep vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xdn1rc d1rep vctrl vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xdn1cd d1cas d1cas d1rep vss sg13_lv_nmos w=2u l=0.13u
xdn1cp d1cas vss vdd vdd sg13_lv_pmos w=1u l=1.3u

* pump 2 into vbp, two tails in parallel under each switch
* The ring's gain from vbp, against its gain from vctrl, rises from 0.39 at tt to 0.69
* at ss_cold, so a pump 2 that tracks the unit tail leaves zeta near 1.6 there. The
* second tail sits under an NMOS on vctrl, which is nearly off at the slow corners
* (vctrl near 0.4 V) and passes most of its vbn share at tt and ff. The first tail is
* one 2 um device, whose current against the unit tail grows at the cold corners. That
* lifts ff_cold, and at ss_cold the vctrl tail's small share makes up for it. At tt the
* two carry about 72 and 78 uA.
xup2t u2t1 vbn vss vss sg13_lv_nmos w=8.1u l=2u ng=2
xup2g u2t1 vctrl u2g vss sg13_lv_nmos w=13.6u l=1u ng=4
xup2g1 u2g vbn u2g2 vss sg13_lv_nmos w=9.7u l=0.5u ng=2
xup2g2 u2g2 vbn vss vss sg13_lv_nmos w=9.7u l=0.5u ng=2
xup2 vbp upp u2t1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xup2b u2dummy upn u2t1 vss sg13_lv_nmos w=3u l=0.13u ng=2

xdn2t d2t1 vbn vss vss sg13_lv_nmos w=8.1u l=2u ng=2
xdn2g d2t1 vctrl d2g vss sg13_lv_nmos w=13.6u l=1u ng=4
xdn2g1 d2g vbn d2g2 vss sg13_lv_nmos w=9.7u l=0.5u ng=2
xdn2g2 d2g2 vbn vss vss sg13_lv_nmos w=9.7u l=0.5u ng=2
xdn2 mir2 dnp d2t1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xdn2b d2dummy dnn d2t1 vss sg13_lv_nmos w=3u l=0.13u ng=2

xm2diode mir2 mir2 vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4
xm2ctrl mir2 mir2 vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4
xo2diode vbp mir2 vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4
xo2ctrl vbp mir2 vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4

xu2da u2dummy u2dummy vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4
xu2db u2dummy u2dummy vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4
xd2da d2dummy d2dummy vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4
xd2db d2dummy d2dummy vdd vdd sg13_lv_pmos w=9.2u l=0.3u ng=4

* loop capacitor C1: 29.4 pF in four plates at the 70 um limit, bottom plates on vdd.
* C1 is held at the 20,000 um2 area budget, so x trims the bandwidth and y the damping.
xc1a vctrl vdd cap_cmim w=70u l=70u
xc1b vctrl vdd cap_cmim w=70u l=70u
xc1c vctrl vdd cap_cmim w=70u l=70u
xc1d vctrl vdd cap_cmim w=70u l=70u

* C2 on vbp: 2.7 pF puts the pole with the 3.3 kohm vbp replica near 8 omega_n
xc2 vbp vdd cap_cmim w=42.4u l=42.4u

* power-down clamp of vctrl
* Two off PMOS with the node between them pulled to vss, so that the one on vctrl sits
* at a reverse gate bias. One plain 4 um device leaked enough at ff_hot to move the
* phase offset of lock by 16.5 ps (offset deck, nominal devices).
xclamp vctrl pdb clampmid vdd sg13_lv_pmos w=4u l=0.13u
xclampb clampmid pdb vdd vdd sg13_lv_pmos w=4u l=0.13u
xclampdrop clampmid pdb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load estimate
cwmir1 mir1 vss 5f
cwmir2 mir2 vss 5f
cwu1 u1dummy vss 2f
cwd1 d1dummy vss 2f
cwu2 u2dummy vss 2f
cwd2 d2dummy vss 2f
.ends cp
