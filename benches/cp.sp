* cp: pump 1 up-only and down-only current at mid-range vctrl
.param vmid=0.55

vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* vctrl held through a small resistor, so that the pump current is read at the source
vhold hold 0 {vmid}
rhold hold vctrl 1

xbias vdd 0 pd vctrl vbn vbp vbl bias_gen

* Pump 2 fires into a copy of vbp: a long DN pulse into the real vbp would lift it to
* vdd and starve the bias amplifier, which is not the state this bench measures.
evbp vbp_copy 0 vbp 0 1
rvbp vbp_copy vbp_pump 10

* CML drive, high at vdd and low at the control voltage, through the gate's load resistance
vupp upp_src 0 pwl(0 {vmid} 5n {vmid} 5.05n {vdd} 35n {vdd} 35.05n {vmid})
vupn upn_src 0 pwl(0 {vdd} 5n {vdd} 5.05n {vmid} 35n {vmid} 35.05n {vdd})
vdnp dnp_src 0 pwl(0 {vmid} 40n {vmid} 40.05n {vdd})
vdnn dnn_src 0 pwl(0 {vdd} 40n {vdd} 40.05n {vmid})
rupp upp_src upp 1k
rupn upn_src upn 1k
rdnp dnp_src dnp 1k
rdnn dnn_src dnn 1k

xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp_pump cp

* ring load: four stages with their inputs parked at CML levels
xring0 vdd 0 vbn vbp vdd hold ring0p ring0n delay_cell
xring1 vdd 0 vbn vbp hold vdd ring1p ring1n delay_cell
xring2 vdd 0 vbn vbp vdd hold ring2p ring2n delay_cell
xring3 vdd 0 vbn vbp hold vdd ring3p ring3n delay_cell

* logic loads: four unit tails on vbn and four units of load gates on vbl
xtail0 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail2 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail3 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xload0 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload1 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload2 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload3 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8

* start-up already handed off
.ic v(xbias.xcore.det)={vdd}

.control
save i(vhold) v(vctrl) v(vbn)

* The currents are flat between the drive edges, so the step is left to the error
* control up to 1 ns.
tran 10p 100n 0 1n

* UP goes first, because the DN mirror lets go slowly once its input stops, and DN is
* read late because its mirror node carries about 2 pF of matched gate. From 80 ns
* it reads within 20 ppm of its value at 120 ns.
let up_avg = 1
let dn_avg = -1
meas tran up_avg avg i(vhold) from=20n to=35n
meas tran dn_avg avg i(vhold) from=80n to=100n
if dn_avg > 0
  if up_avg < 0
    let up_ua = -up_avg * 1e6
    let dn_ua = dn_avg * 1e6
    let mismatch_pct = 100 * (up_ua - dn_ua) / ((up_ua + dn_ua) / 2)
    echo "up_ua = $&up_ua"
    echo "dn_ua = $&dn_ua"
    echo "mismatch_pct = $&mismatch_pct"
  end
end
.endc
.end
