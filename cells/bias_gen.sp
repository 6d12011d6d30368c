* bias_gen: replica bias generator with start-up

* output side of the amplifier, apart so that the loop-gain bench can open it from vbn
.subckt bias_output vdd vss vctrl amir asrc out
xaneg out vctrl asrc vdd sg13_lv_pmos w=96u l=0.13u ng=24
xamiro out amir vss vss sg13_lv_nmos w=2.0u l=0.5u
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
* The pair's wells sit on vdd, not on asrc. Its threshold then rises with the tail's
* headroom, which is largest at the top of the range, and lifts the output's ceiling
* (about vctrl + |Vtp|) by 10 to 30 mV where vbn must be highest.
xapos amir rep asrc vdd sg13_lv_pmos w=96u l=0.13u ng=24
* Mirror scaled a little below the unit tail, so that amir sits above vbn at mid-range
* and the replica error leans 1 mV negative there. At the top of the range it turns
* positive, and this keeps it within 5 mV down to vctrl = 0.336 V at ss_hot.
xamird amir amir vss vss sg13_lv_nmos w=2.0u l=0.5u

* vbp replica, a quarter unit, loads tied to its own output
* Its 1/(b gm) is the loop resistor. Pump 2 acts on the ring through vbp alone, which
* moves the frequency only about 0.4 times as much as vctrl does, so b = 1/4 rather than
* 1/2 brings zeta back to 1.0 without a larger pump 2.
xptail ptail vbn vss vss sg13_lv_nmos w=2u l=0.5u
xpin vbp vdd ptail vss sg13_lv_nmos w=2u l=0.13u
xpdiode vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xpctrl vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.3u

* vbl replica, a quarter unit: it only drives gates and nothing pumps it
xltail ltail vbn vss vss sg13_lv_nmos w=2u l=0.5u
xlin vbl vdd ltail vss sg13_lv_nmos w=2u l=0.13u
xldiode vbl vbl vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xlctrl vbl vbl vdd vdd sg13_lv_pmos w=2.5u l=0.3u

* vbp clamps to vctrl
* Each compares a PMOS on vbp with a copy on vctrl, wider on the side that must not win
* in lock, and drives its switch straight from the comparator node. The clamp is linear
* on purpose. A clamp squared up by inverters put its whole current on vbp at the first
* millivolts past the margin, so it cut every acquisition kick of pump 2 to a few tenths
* and left an opposite kick after it.
* The sensing paths are short (L = 0.3 um), because at ss_cold pump 2 takes vbp down by
* about 65 mV/ns and a 1 um comparator lagged by 2 ns, so vbp overshot to -85 mV and the
* ring's swing fell to 0.24 V. The paths from vctrl only follow C1. Both comparators
* are at a 1.3 ratio. The upper one at 1.15 on 1 um devices held the ff_hot floor 27 mV
* closer to vctrl, but cost the wake its lock, because it clips pump 2's DN kicks sooner.
xlosense losense vbp vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xlodiode losense losense vss vss sg13_lv_nmos w=2u l=0.3u
xlomirror lonode losense vss vss sg13_lv_nmos w=2u l=0.3u
xloref lorefd vctrl vdd vdd sg13_lv_pmos w=10.4u l=0.3u ng=2
xlorefd lorefd lorefd vss vss sg13_lv_nmos w=2u l=0.3u
xlorefm lorefp lorefd vss vss sg13_lv_nmos w=2u l=0.3u
* Wide, so that it sits near weak inversion and lonode idles within 0.2 V of vdd.
* 16 um keeps that idle level in lock at ff_hot and lets the clamp catch a held UP
* sooner than 32 um did (62 mV of overshoot below vctrl at ff_hot became 58 mV).
xlorefp lorefp lorefp vdd vdd sg13_lv_pmos w=16u l=0.3u
xlorefo lonode lorefp vdd vdd sg13_lv_pmos w=16u l=0.3u
xlosrc lomid vbl vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8         ; two I_D, above pump 2 at every corner
xlosw vbp lonode lomid vdd sg13_lv_pmos w=4u l=0.13u            ; small, for its leakage at ff_hot

xhiref hinode vctrl vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xhisense hisense vbp vdd vdd sg13_lv_pmos w=10.4u l=0.3u ng=2
* wide for the same reason as the lower clamp's, so that hinode idles near 0.1 V
xhidiode hisense hisense vss vss sg13_lv_nmos w=32u l=0.3u
xhimirror hinode hisense vss vss sg13_lv_nmos w=32u l=0.3u
xhisrc himid vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8         ; two unit tails, two I_D
xhisw vbp hinode himid vss sg13_lv_nmos w=4u l=0.13u ng=2

* upper vbp clamp to the floor's level
* Near the floor the loads have the least headroom, and a held DN let vbp sit 65 mV
* above vctrl there, where the ring lost 1.4 mV of swing per millivolt. This clamp
* compares vbp, through a copy of the floor's sensing device, with 0.8 of the floor's
* own reference current, so it acts only once vbp is a few tens of millivolts above
* the floor's trip point. Acquisition kicks sit well below that level, so they are
* left to the comparator above. The long devices give the gain that the short ones
* cannot, and this path only has to hold a slow, held pump.
* absr carries the fvr current, the difference of sref's copy and fvd's
xabsfv absr fvg vdd vdd sg13_lv_pmos w=4u l=0.3u
xabssref absr sref vss vss sg13_lv_nmos w=2u l=1u
xabsd absr absr vdd vdd sg13_lv_pmos w=4u l=1u
xabsref absnode absr vdd vdd sg13_lv_pmos w=8.6u l=1u
xabssense abssense vbp vdd vdd sg13_lv_pmos w=4u l=0.3u
xabsdiode abssense abssense vss vss sg13_lv_nmos w=8u l=1u
xabsmirror absnode abssense vss vss sg13_lv_nmos w=8u l=1u
xabssw vbp absnode himid vss sg13_lv_nmos w=8u l=0.13u ng=2
* held off until the floor first trips, because vbp follows vctrl down from vdd at start-up
xabsclr absnode stb vss vss sg13_lv_nmos w=0.5u l=0.13u

* start-up and range floor
* The reference runs from a poly resistor whenever pd is low. Its current is
* (vdd - Vgs) / R, which moves far less over the corners than a long PMOS at full gate
* drive, and the ring's frequency at a given replica current moves little too.
xrefsw refr pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xrref refr sref vss rppd w=0.5e-6 l=48e-6 b=1                  ; 50 kohm, about 15 uA at tt
xsrefd sref sref vss vss sg13_lv_nmos w=2u l=1u

* floor reference, Vsg / R of a PMOS like the loads
* The resistor reference moves with supply and process the way the ring does, so the
* floor spread over the whole 300 to 700 MHz band. The floor compares against the
* current of fvr instead, the Vsg of fvd across it. That current is the difference of
* sref's copy and fvd's, and rises at the slow and cold corners, where the ring needs
* more current for the same frequency. fvd must keep a few microamps at ss_cold.
xfvr vdd fvg vss rppd w=0.5e-6 l=72e-6 b=1                      ; 75 kohm, 5.5 uA at tt
xfvd fvg fvg vdd vdd sg13_lv_pmos w=4u l=0.3u
xfvsink fvg sref vss vss sg13_lv_nmos w=2u l=1u

* floor detector: a 0.4 copy of a load control device against 2.7 times the fvr
* current. det is high while the replica carries more than about 75 uA at tt.
xsense det vctrl vdd vdd sg13_lv_pmos w=4u l=0.3u
xsrefm det sref vss vss sg13_lv_nmos w=5.4u l=1u ng=2
xfvcopy det fvg vdd vdd sg13_lv_pmos w=10.8u l=0.3u ng=4
xdetclr det pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* 20% more reference while the floor pulls, so that it lets go a little above its
* trip point and does not chatter
xhyst det low hystsrc vss sg13_lv_nmos w=0.5u l=0.13u
xhystm hystsrc sref vss vss sg13_lv_nmos w=0.4u l=1u

* low = not (det or pd): the floor pulls vctrl down
xlowp1 low1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xlowp2 low det low1 vdd sg13_lv_pmos w=1u l=0.13u
xlown1 low pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xlown2 low det vss vss sg13_lv_nmos w=0.5u l=0.13u

* start-up latch: started is cleared by pd and set by the first det, and en is high
* from pd release until then
xst1p1 st1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xst1p2 started stb st1 vdd sg13_lv_pmos w=1u l=0.13u
xst1n1 started pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xst1n2 started stb vss vss sg13_lv_nmos w=0.5u l=0.13u
xst2p1 st2 det vdd vdd sg13_lv_pmos w=1u l=0.13u
xst2p2 stb started st2 vdd sg13_lv_pmos w=1u l=0.13u
xst2n1 stb det vss vss sg13_lv_nmos w=0.5u l=0.13u
xst2n2 stb started vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp1 en1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xenp2 en started en1 vdd sg13_lv_pmos w=1u l=0.13u
xenn1 en pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xenn2 en started vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* approach detector at a quarter of the floor current
xnear near vctrl vdd vdd sg13_lv_pmos w=4u l=0.3u
xnearm near sref vss vss sg13_lv_nmos w=0.5u l=1u
xnearclr near pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfarp far near vdd vdd sg13_lv_pmos w=1u l=0.13u
xfarn far near vss vss sg13_lv_nmos w=0.5u l=0.13u

* vctrl pull-downs, mirrored from the reference
* The fast one runs only at start-up, until the approach detector fires. The floor's
* own runs whenever low is high. Each has a switch on either side of its mirror, and
* while off the node between the top switch and the mirror is pulled to vdd, so the top
* switch sits at a negative Vgs. One plain off switch leaks tens of nanoamps from vctrl
* at ff_hot.
xfastp1 fastoff en vdd vdd sg13_lv_pmos w=1u l=0.13u
xfastp2 fastoff far vdd vdd sg13_lv_pmos w=1u l=0.13u
xfastn1 fastoff far fastmid vss sg13_lv_nmos w=1u l=0.13u
xfastn2 fastmid en vss vss sg13_lv_nmos w=1u l=0.13u
xfastonp faston fastoff vdd vdd sg13_lv_pmos w=1u l=0.13u
xfastonn faston fastoff vss vss sg13_lv_nmos w=0.5u l=0.13u
xpullfasttop vctrl faston fast1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xpullfastlift fast1 faston vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpullfast fast1 sref fast2 vss sg13_lv_nmos w=44u l=1u ng=4
xpullfastbot fast2 faston vss vss sg13_lv_nmos w=8u l=0.13u ng=2

xpullslowtop vctrl low slow1 vss sg13_lv_nmos w=4u l=0.13u
xpullslowlift slow1 low vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpullslow slow1 sref slow2 vss sg13_lv_nmos w=12u l=1u ng=2
xpullslowbot slow2 low vss vss sg13_lv_nmos w=3u l=0.13u

* ceiling: vctrl is pushed back up while the replica carries more than five times
* the floor current, so that the divider's clock stays within the counters' timing.
* The pull-up is built like the pull-downs, its middle node held at vss while off.
xceilsense ceil vctrl vdd vdd sg13_lv_pmos w=4u l=0.3u
xceilm ceil sref vss vss sg13_lv_nmos w=8u l=1u ng=2
xceilclr ceil pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xceilhyst ceil ceilb ceilh vss sg13_lv_nmos w=0.5u l=0.13u
xceilhystm ceilh sref vss vss sg13_lv_nmos w=2u l=1u
xceilbp ceilb ceil vdd vdd sg13_lv_pmos w=1u l=0.13u
xceilbn ceilb ceil vss vss sg13_lv_nmos w=0.5u l=0.13u
xceilup1 ceil1 ceilb vdd vdd sg13_lv_pmos w=2u l=0.3u
xceildrop ceil1 ceilb vss vss sg13_lv_nmos w=0.5u l=0.13u
xceilup2 vctrl ceilb ceil1 vdd sg13_lv_pmos w=2u l=0.3u

* vbn kick, weak so that the amplifier overrides it once its tail is on
xkick vbn enb vdd vdd sg13_lv_pmos w=0.5u l=2u

* vbp and vbl follow vctrl down, so that the amplifier tail is already on at hand-off
xfollowpn vbp en vctrl vss sg13_lv_nmos w=2u l=0.13u
xfollowpp vbp enb vctrl vdd sg13_lv_pmos w=4u l=0.13u
xfollowln vbl en vctrl vss sg13_lv_nmos w=1u l=0.13u
xfollowlp vbl enb vctrl vdd sg13_lv_pmos w=2u l=0.13u

* power-down clamps
xhiclr hinode pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xloclr lonode pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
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
xout vdd vss vctrl amir asrc vbn bias_output
.ends bias_gen
