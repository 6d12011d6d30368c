* delay_cell: symmetric-load CML stage of the ring
.subckt delay_cell vdd vss vbn vbp inp inn outp outn

* tail on vbn, long for output resistance; about 220 uA at 1.0 GHz, tt
xtail tail vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* switching pair, minimum length for fT
xinp outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xinn outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4

* symmetric loads: diode plus vbp device, L = 0.3 um puts 1.0 GHz near vctrl = 0.53 V
xdiodn outn outn vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
xctrln outn vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
xdiodp outp outp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4
xctrlp outp vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=4

.ends delay_cell
