* prescaler: CML 4/5 dual-modulus divider, mc high selects 5

* clocked CML latch at s = 1/2, transparent while ckp is high
.subckt prescaler_latch vdd vss vbn vbp ckp ckn dp dn qp qn
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2       ; unit tail / 2, so the swing is vdd - vctrl at half the current
xckp track ckp tail vss sg13_lv_nmos w=4u l=0.13u ng=2     ; switched in triode by full CML levels, minimum L
xckn hold ckn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xdp qn dp track vss sg13_lv_nmos w=4u l=0.13u ng=2         ; unit pair / 2
xdn qp dn track vss sg13_lv_nmos w=4u l=0.13u ng=2
xhp qn qp hold vss sg13_lv_nmos w=4u l=0.13u ng=2          ; hold pair as the data pair, loop gain above 1
xhn qp qn hold vss sg13_lv_nmos w=4u l=0.13u ng=2
xdiodn qn qn vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2         ; unit load / 2
xctrln qn vbp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2
xdiodp qp qp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2
xctrlp qp vbp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2
cwqn qn vss 2f
cwqp qp vss 2f
.ends prescaler_latch

* CML AND at s = 1/2, a on the upper pair, b on the lower
.subckt prescaler_and vdd vss vbn vbp ap an bp bn outp outn
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2       ; unit tail / 2
xbp left bp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xbn right bn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xap outn ap left vss sg13_lv_nmos w=4u l=0.13u ng=2        ; unit pair / 2
xan outp an left vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy outp vdd right vss sg13_lv_nmos w=4u l=0.13u ng=2   ; keeps the b-low branch at the same stack height
xdiodn outn outn vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2     ; unit load / 2
xctrln outn vbp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2
xdiodp outp outp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2
xctrlp outp vbp vdd vdd sg13_lv_pmos w=5u l=0.3u ng=2
cwoutn outn vss 2f
cwoutp outp vss 2f
.ends prescaler_and

.subckt prescaler vdd vss vbn vbp inp inn mc outp outn

* clock buffer
xtail cktail vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4     ; unit tail, drives twelve clock gates
xinp ckn inp cktail vss sg13_lv_nmos w=4u l=0.13u ng=2     ; half the unit pair, so p0 sees the converters' input load
xinn ckp inn cktail vss sg13_lv_nmos w=4u l=0.13u ng=2
xdiodn ckn ckn vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4      ; unit load
xctrln ckn vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
xdiodp ckp ckp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
xctrlp ckp vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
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
xff1m vdd vss vbn vbp ckn ckp d1p d1n m1p m1n prescaler_latch
xff1s vdd vss vbn vbp ckp ckn m1p m1n q1p q1n prescaler_latch
xff2m vdd vss vbn vbp ckn ckp q1p q1n m2p m2n prescaler_latch
xff2s vdd vss vbn vbp ckp ckn m2p m2n outn outp prescaler_latch
xff3m vdd vss vbn vbp ckn ckp d3p d3n m3p m3n prescaler_latch
xff3s vdd vss vbn vbp ckp ckn m3p m3n q3p q3n prescaler_latch
xnor vdd vss vbn vbp outp outn q3n q3p d1p d1n prescaler_and
xmcand vdd vss vbn vbp outn outp mcp mcn d3p d3n prescaler_and
.ends prescaler
