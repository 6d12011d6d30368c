* biasstart: bias_gen start-up from power-down release, ring parked

.csparam half_vdd={vdd/2}

vsupply vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pd_src pd 1k

xbias vdd 0 pd vctrl vbn vbp vbl bias_gen

* the detector holds the pumps idle: CML low sits at the logic load bias
elow low 0 vbl 0 1
rupp low upp 1k
rupn vdd upn 1k
rdnp low dnp 1k
rdnn vdd dnn 1k
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp

* loads: four ring stages, four unit tails and four units of load gates
xring0 vdd 0 vbn vbp vdd low ring0p ring0n delay_cell
xring1 vdd 0 vbn vbp low vdd ring1p ring1n delay_cell
xring2 vdd 0 vbn vbp vdd low ring2p ring2n delay_cell
xring3 vdd 0 vbn vbp low vdd ring3p ring3n delay_cell
xtail0 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail2 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail3 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xload0 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload1 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload2 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload3 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8

* the off tail stacks leave floating nodes in the power-down operating point
.option rshunt=1e12

.control
save v(pd) v(vbn) v(vctrl) v(vbp) v(xbias.xcore.en) @n.xbias.xcore.xrtail.nsg13_lv_nmos[ids]
tran 20p 400n 0 500p

let release = -1
let settled = -1
meas tran release when v(pd)=$&half_vdd fall=1
meas tran vbn_final avg v(vbn) from=380n to=400n
let vbn_error = abs(v(vbn) - vbn_final) / vbn_final
meas tran settled when vbn_error=0.02 fall=last
meas tran handoff when v(xbias.xcore.en)=$&half_vdd fall=1
meas tran vctrl_final avg v(vctrl) from=380n to=400n
meas tran tail_final avg @n.xbias.xcore.xrtail.nsg13_lv_nmos[ids] from=380n to=400n
if release > 0
  if settled > release
    let bias_ns = (settled - release) * 1e9
    let handoff_ns = (handoff - release) * 1e9
    let vctrl_start_v = vctrl_final
    let id_start_ua = abs(tail_final) * 1e6
    echo "bias_ns = $&bias_ns"
    echo "handoff_ns = $&handoff_ns"
    echo "vctrl_start_v = $&vctrl_start_v"
    echo "id_start_ua = $&id_start_ua"
  end
end
.endc
.end
