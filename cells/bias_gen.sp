* bias_gen: replica bias generator with start-up

* output side of the amplifier, apart so that the loop-gain bench can open it from vbn
.subckt bias_output vss vctrl amir asrc out
xaneg out vctrl asrc asrc sg13_lv_pmos w=96u l=0.13u ng=24
xamiro out amir vss vss sg13_lv_nmos w=2.2u l=0.5u
.ends bias_output

.subckt bias_core vdd vss pd vctrl vbn vbp vbl amir asrc

* power-down inverter
xpdbp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdbn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* main replica, unit half-buffer with its load gate on vctrl
xrtail rtail vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4
xrin rep vdd rtail vss sg13_lv_nmos w=8u l=0.13u ng=4
xrdiode rep rep vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
xrctrl rep vctrl vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4

* amplifier: the vbp-biased tail carries about 0.6 I_D, and the wide PMOS pair runs
* in weak inversion (gm 1.15 mS at 1 GHz) so that the tail keeps 50 mV at ss_cold
xatail asrc vbp vdd vdd sg13_lv_pmos w=14u l=0.3u ng=4
xapos amir rep asrc asrc sg13_lv_pmos w=96u l=0.13u ng=24
* mirror scaled from the unit tail so that amir tracks vbn
xamird amir amir vss vss sg13_lv_nmos w=2.2u l=0.5u

* vbp replica, half unit, loads tied to its own output
xptail ptail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xpin vbp vdd ptail vss sg13_lv_nmos w=4u l=0.13u ng=2
xpdiode vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2
xpctrl vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2

* vbl replica, a quarter unit: it only drives gates and nothing pumps it
xltail ltail vbn vss vss sg13_lv_nmos w=2u l=0.5u
xlin vbl vdd ltail vss sg13_lv_nmos w=2u l=0.13u
xldiode vbl vbl vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xlctrl vbl vbl vdd vdd sg13_lv_pmos w=2.5u l=0.3u

* start-up
* en is high from pd release until the vctrl sensor beats the reference
xenp1 en1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xenp2 en det en1 vdd sg13_lv_pmos w=1u l=0.13u
xenn1 en pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xenn2 en det vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* Reference, a long PMOS at full gate drive, on only while en is high. The hand-off
* point moves with it: the ring starts near 320 MHz at ss_hot and 740 MHz at ff_cold.
xsref sref enb vdd vdd sg13_lv_pmos w=3u l=8u
xsrefd sref sref vss vss sg13_lv_nmos w=2u l=1u
xsrefoff sref enb vss vss sg13_lv_nmos w=1u l=0.13u

* hand-off detector: a 0.4 copy of a load control device against the reference,
* which trips near 70 uA of replica current at tt
xsense det vctrl vdd vdd sg13_lv_pmos w=4u l=0.3u
xsrefm det sref vss vss sg13_lv_nmos w=2u l=1u
xdetclr det pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* approach detector at a quarter of the hand-off current
xnear near vctrl vdd vdd sg13_lv_pmos w=4u l=0.3u
xnearm near sref vss vss sg13_lv_nmos w=0.5u l=1u
xnearclr near pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfarp far near vdd vdd sg13_lv_pmos w=1u l=0.13u
xfarn far near vss vss sg13_lv_nmos w=0.5u l=0.13u

* vctrl pull-down, mirrored from the reference: fast until the approach detector
* fires, then slow, so that the hand-off detector does not overshoot. The en switch
* stacks under both, because their off-state leakage is microamps when hot.
xpullfast vctrl sref fastsrc vss sg13_lv_nmos w=44u l=1u ng=4
xpullgate fastsrc far pullsrc vss sg13_lv_nmos w=8u l=0.13u ng=2
xpullslow vctrl sref pullsrc vss sg13_lv_nmos w=12u l=1u
xpullen pullsrc en vss vss sg13_lv_nmos w=12u l=0.13u ng=2

* vbn kick, weak so that the amplifier overrides it once its tail is on
xkick vbn enb vdd vdd sg13_lv_pmos w=0.5u l=2u

* vbp and vbl follow vctrl down, so that the amplifier tail is already on at hand-off
xfollowpn vbp en vctrl vss sg13_lv_nmos w=2u l=0.13u
xfollowpp vbp enb vctrl vdd sg13_lv_pmos w=4u l=0.13u
xfollowln vbl en vctrl vss sg13_lv_nmos w=1u l=0.13u
xfollowlp vbl enb vctrl vdd sg13_lv_pmos w=2u l=0.13u

* power-down clamps
xclampn vbn pd vss vss sg13_lv_nmos w=2u l=0.13u
xclampp vbp pdb vdd vdd sg13_lv_pmos w=4u l=0.13u
xclampl vbl pdb vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire load estimate
cwrep rep vss 5f
cwamir amir vss 3f
cwasrc asrc vss 3f
.ends bias_core

.subckt bias_gen vdd vss pd vctrl vbn vbp vbl
xcore vdd vss pd vctrl vbn vbp vbl amir asrc bias_core
xout vss vctrl amir asrc vbn bias_output
.ends bias_gen
