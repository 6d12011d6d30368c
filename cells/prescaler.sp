* prescaler: CML 4/5 dual-modulus divider, mc high selects 5

* clocked CML latch at s = 1/2, transparent while ckp is high
.subckt prescaler_latch vdd vss vbn vbp ckp ckn dp dn qp qn
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2       ; unit tail / 2
xckp track ckp tail vss sg13_lv_nmos w=4u l=0.13u ng=2     ; switched in triode by full CML levels, minimum L
xckn hold ckn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xdp qn dp track vss sg13_lv_nmos w=4u l=0.13u ng=2         ; unit pair / 2
xdn qp dn track vss sg13_lv_nmos w=4u l=0.13u ng=2
* The hold pair is three quarters of the data pair. A held pump pulls vbp up to 160 mV
* below vctrl, which lowers the load resistance, and a weaker hold pair then stops
* holding near the ceiling, where the prescaler runs at its own free rate.
xhp qn qp hold vss sg13_lv_nmos w=3u l=0.13u
xhn qp qn hold vss sg13_lv_nmos w=3u l=0.13u
* Loads at minimum length carry about twice the current per width of the ring's 0.3 um
* loads (1.9 to 2.1 times for |VGS| of 0.55 to 0.7 V), so half the width keeps the
* ring's swing on far less capacitance.
xdiodn qn qn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xctrln qn vbp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xdiodp qp qp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xctrlp qp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
cwqn qn vss 2f
cwqp qp vss 2f
.ends prescaler_latch

* the same latch at unit scale, for the output, which drives the converter too
.subckt prescaler_latch_unit vdd vss vbn vbp ckp ckn dp dn qp qn
xtail tail vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4       ; unit tail
xckp track ckp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xckn hold ckn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xdp qn dp track vss sg13_lv_nmos w=8u l=0.13u ng=4         ; unit pair
xdn qp dn track vss sg13_lv_nmos w=8u l=0.13u ng=4
xhp qn qp hold vss sg13_lv_nmos w=6u l=0.13u               ; 3/4 of the data pair, as in the half latch
xhn qp qn hold vss sg13_lv_nmos w=6u l=0.13u
xdiodn qn qn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4         ; short load at unit scale
xctrln qn vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
xdiodp qp qp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
xctrlp qp vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
cwqn qn vss 2f
cwqp qp vss 2f
.ends prescaler_latch_unit

* latch at s = 1/2 that takes a and b, with a on the upper pair and b on the lower
* The gate sits inside the latch, so the divide-by-4 loop has four stages, not five.
.subckt prescaler_andlatch vdd vss vbn vbp ckp ckn ap an bp bn qp qn
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2       ; unit tail / 2
xckp track ckp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xckn hold ckn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xbp left bp track vss sg13_lv_nmos w=4u l=0.13u ng=2
xbn right bn track vss sg13_lv_nmos w=4u l=0.13u ng=2
xap qn ap left vss sg13_lv_nmos w=4u l=0.13u ng=2          ; unit pair / 2
xan qp an left vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy qp vdd right vss sg13_lv_nmos w=4u l=0.13u ng=2     ; keeps the b-low branch at the same stack height
xhp qn qp hold vss sg13_lv_nmos w=3u l=0.13u               ; 3/4 of the data pair, as in the plain latch
xhn qp qn hold vss sg13_lv_nmos w=3u l=0.13u
xdiodn qn qn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2         ; short load, as in the plain latch
xctrln qn vbp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xdiodp qp qp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xctrlp qp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
cwqn qn vss 2f
cwqp qp vss 2f
.ends prescaler_andlatch

.subckt prescaler vdd vss vbn vbp inp inn mc outp outn

* clock buffer
xtail cktail vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4     ; unit tail, drives twelve clock gates
xinp ckn inp cktail vss sg13_lv_nmos w=4u l=0.13u ng=2     ; half the unit pair, so p0 sees the converters' input load
xinn ckp inn cktail vss sg13_lv_nmos w=4u l=0.13u ng=2
xdiodn ckn ckn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4      ; short load at unit scale
xctrln ckn vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
xdiodp ckp ckp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
xctrlp ckp vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
cwckn ckn vss 5f
cwckp ckp vss 5f

* mc to a full-swing complementary pair
* Near minimum size, because mc is static for a whole prescaler cycle.
xmcinvn mcn mc vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcinvp mcn mc vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcbufn mcp mcn vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcbufp mcp mcn vdd vdd sg13_lv_pmos w=1u l=0.13u

* counter: d1 = not (q2 or q3), d2 = q1, d3 = q2 and mc
* The output is q2 inverted (outn = q2), so outp rises on the clock edge at
* which ff3 samples mc. That sample sets the length of the cycle starting
* there: 5 input cycles if mc was high, 4 if low. A new mc therefore has a
* whole prescaler cycle to arrive, less its setup time.
* ff2's slave is at unit scale, because q2 drives both gated masters and the
* converter. On a half-scale latch that load would make it the slowest stage.
xff1m vdd vss vbn vbp ckn ckp outp outn q3n q3p m1p m1n prescaler_andlatch
xff1s vdd vss vbn vbp ckp ckn m1p m1n q1p q1n prescaler_latch
xff2m vdd vss vbn vbp ckn ckp q1p q1n m2p m2n prescaler_latch
xff2s vdd vss vbn vbp ckp ckn m2p m2n outn outp prescaler_latch_unit
xff3m vdd vss vbn vbp ckn ckp outn outp mcp mcn m3p m3n prescaler_andlatch
xff3s vdd vss vbn vbp ckp ckn m3p m3n q3p q3n prescaler_latch
.ends prescaler
