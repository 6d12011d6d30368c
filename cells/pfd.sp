* pfd: CML phase-frequency detector with run hold-off

* CMOS input to a full-swing clock pair
* While runb is high clkp is held high, so the master sits in hold (where runb clears it)
* and the slave passes that zero. Forcing the clock high rather than low means run can
* rise at any time without making a clock edge.
.subckt pfd_input vdd vss in runb clkp clkn
xnorin clkn in vss vss sg13_lv_nmos w=2u l=0.13u                 ; 2 um for matching, about 12 fF on in
xnorrun clkn runb vss vss sg13_lv_nmos w=1u l=0.13u
xnorprun stack runb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4       ; series pair at 4x the NMOS for a balanced NOR2
xnorpin clkn in stack vdd sg13_lv_pmos w=8u l=0.13u ng=4
xinvn clkp clkn vss vss sg13_lv_nmos w=2u l=0.13u
xinvp clkp clkn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
cwclkn clkn vss 2f
cwclkp clkp vss 2f
.ends pfd_input

* CML master-slave flip-flop with D tied high and a full-swing clear
* Each clear pair steers the whole tail onto the cleared side, at the top of the slave's
* tail and under the master's clock pair. The slave is cleared directly, so the fall of
* its output does not wait for the master. clr lasts until both outputs have fallen
* through the AND and the shifter, by which time the master has flipped.
.subckt pfd_flop vdd vss vbn vbl clkp clkn runb clrp clrn qp qn

* master at s = 1/8 (20 uA at 1.0 GHz), it only has to flip before clr ends
xmtail mtail vbn vss vss sg13_lv_nmos w=1u l=0.5u                ; unit tail / 8
xmclrp mp clrp mtail vss sg13_lv_nmos w=1u l=0.13u
xmclrn mclk clrn mtail vss sg13_lv_nmos w=1u l=0.13u
* D tied high: with the clock low the tail pulls mn straight down
xmtrack mn clkn mclk vss sg13_lv_nmos w=1u l=0.13u               ; unit pair / 8
xmclk mhold clkp mclk vss sg13_lv_nmos w=1u l=0.13u
xmholdp mn mp mhold vss sg13_lv_nmos w=0.5u l=0.13u              ; half width, so the run clear wins
xmholdn mp mn mhold vss sg13_lv_nmos w=0.5u l=0.13u
xmrun mp runb mhold vss sg13_lv_nmos w=1u l=0.13u
xmdiodn mn mn vdd vdd sg13_lv_pmos w=1.25u l=0.3u               ; unit load / 8
xmctrln mn vbl vdd vdd sg13_lv_pmos w=1.25u l=0.3u
xmdiodp mp mp vdd vdd sg13_lv_pmos w=1.25u l=0.3u
xmctrlp mp vbl vdd vdd sg13_lv_pmos w=1.25u l=0.3u
cwmn mn vss 2f
cwmp mp vss 2f

* slave at s = 3/4 (120 uA at 1.0 GHz) to drive the pump switches
xstail stail vbn vss vss sg13_lv_nmos w=6u l=0.5u                ; unit tail x 3/4
xsclrp qp clrp stail vss sg13_lv_nmos w=6u l=0.13u ng=2
xsclrn sclk clrn stail vss sg13_lv_nmos w=6u l=0.13u ng=2
xsclk strack clkp sclk vss sg13_lv_nmos w=6u l=0.13u ng=2        ; switches, unit pair x 3/4
xsclkn shold clkn sclk vss sg13_lv_nmos w=6u l=0.13u ng=2
xstrackp qn mp strack vss sg13_lv_nmos w=3u l=0.13u ng=2         ; steers only, master swing is full
xstrackn qp mn strack vss sg13_lv_nmos w=3u l=0.13u ng=2
xsholdp qn qp shold vss sg13_lv_nmos w=2u l=0.13u
xsholdn qp qn shold vss sg13_lv_nmos w=2u l=0.13u
xsdiodn qn qn vdd vdd sg13_lv_pmos w=7.5u l=0.3u ng=2            ; unit load x 3/4
xsctrln qn vbl vdd vdd sg13_lv_pmos w=7.5u l=0.3u ng=2
xsdiodp qp qp vdd vdd sg13_lv_pmos w=7.5u l=0.3u ng=2
xsctrlp qp vbl vdd vdd sg13_lv_pmos w=7.5u l=0.3u ng=2
cwqn qn vss 5f
cwqp qp vss 5f
.ends pfd_flop

* CML AND of up and dn, rstp high when both are high
* Two stacked gates with the inputs swapped share one pair of loads. The output
* crosses at the mean of the upper-input and lower-input delays whichever input
* comes last, so the overlap is the same for either sign of phase error.
.subckt pfd_and vdd vss vbn vbl upp upn dnp dnn rstp rstn

* dn on the lower pair, s = 1/4
xtaila taila vbn vss vss sg13_lv_nmos w=2u l=0.5u                ; unit tail / 4
xlowpa lefta dnp taila vss sg13_lv_nmos w=1.5u l=0.13u           ; small, to keep the load on up and dn down
xlowna righta dnn taila vss sg13_lv_nmos w=1.5u l=0.13u
xtoppa rstn upp lefta vss sg13_lv_nmos w=1.5u l=0.13u
xtopna rstp upn lefta vss sg13_lv_nmos w=1.5u l=0.13u
xdummya rstp vdd righta vss sg13_lv_nmos w=1.5u l=0.13u            ; matches the upper pair's drop

* up on the lower pair, s = 1/4
xtailb tailb vbn vss vss sg13_lv_nmos w=2u l=0.5u
xlowpb leftb upp tailb vss sg13_lv_nmos w=1.5u l=0.13u
xlownb rightb upn tailb vss sg13_lv_nmos w=1.5u l=0.13u
xtoppb rstn dnp leftb vss sg13_lv_nmos w=1.5u l=0.13u
xtopnb rstp dnn leftb vss sg13_lv_nmos w=1.5u l=0.13u
xdummyb rstp vdd rightb vss sg13_lv_nmos w=1.5u l=0.13u

* shared loads carry both tails
* The loads are half the width that the current calls for, so the swing is wider and
* rstn falls deeper and sooner through the shifter's threshold.
xdiodn rstn rstn vdd vdd sg13_lv_pmos w=2.5u l=0.3u            ; unit load / 4 at s = 1/2, for a wider swing
xctrln rstn vbl vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xdiodp rstp rstp vdd vdd sg13_lv_pmos w=2.5u l=0.3u
xctrlp rstp vbl vdd vdd sg13_lv_pmos w=2.5u l=0.3u
cwrstn rstn vss 2f
cwrstp rstp vss 2f
.ends pfd_and

* CML reset to a full-swing clear pair
* A ratioed inverter on rstn, with a weak pull-down so that it trips near the middle
* of the CML swing. Both devices conduct only while rst is asserted, well under a
* nanosecond a reference period.
.subckt pfd_shift vdd vss rstn clrp clrn
xpset set rstn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; on from about 0.8 V down
xnset set rstn vss vss sg13_lv_nmos w=0.3u l=0.5u
xinvnn clrn set vss vss sg13_lv_nmos w=1u l=0.13u
xinvnp clrn set vdd vdd sg13_lv_pmos w=2u l=0.13u
xinvpn clrp clrn vss vss sg13_lv_nmos w=2u l=0.13u
xinvpp clrp clrn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
cwclrp clrp vss 3f
cwclrn clrn vss 3f
.ends pfd_shift

.subckt pfd vdd vss vbn vbl run ref fb upp upn dnp dnn

xrunn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u               ; run is slow, minimum inverter
xrunp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u
cwrunb runb vss 2f

* identical ref and fb paths, for input skew
xinref vdd vss ref runb refclkp refclkn pfd_input
xinfb vdd vss fb runb fbclkp fbclkn pfd_input
xflopref vdd vss vbn vbl refclkp refclkn runb clrp clrn upp upn pfd_flop
xflopfb vdd vss vbn vbl fbclkp fbclkn runb clrp clrn dnp dnn pfd_flop

xreset vdd vss vbn vbl upp upn dnp dnn rstp rstn pfd_and
xshift vdd vss rstn clrp clrn pfd_shift
.ends pfd
