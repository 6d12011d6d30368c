* floor: leakage of the range floor and the clamps from vctrl, with vctrl held at the 1.0 GHz point
.option method=gear reltol=1e-4
.param vhold=0.76

vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* vctrl held; the pumps idle at CML levels through the detector's load resistance
vset vset 0 {vhold}
vmeter vset vctrl 0
vbiasmeter vset vctrlbias 0
rupp vset upp 1k
rupn vdd upn 1k
rdnp vset dnp 1k
rdnn vdd dnn 1k
xbias vdd 0 pd vctrlbias vbn vbp vbl bias_gen
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp

* the bias loop's dead state and the start-up latch's reset state are valid DC
* solutions too, so start from the running, handed-off state
.nodeset v(vbn)=0.55 v(vbp)={vhold} v(vbl)={vhold}
.nodeset v(xbias.xcore.started)={vdd} v(xbias.xcore.stb)=0 v(xbias.xcore.en)=0
.nodeset v(xbias.xcore.det)={vdd} v(xbias.xcore.low)=0 v(xbias.xcore.ceil)=0

.control
save v(vdd) v(vbp) v(vctrl) v(xbias.xcore.en) v(xbias.xcore.low) v(xbias.xcore.ceilb) i(vmeter) i(vbiasmeter)
+ @n.xbias.xcore.xpullfasttop.nsg13_lv_nmos[ids] @n.xbias.xcore.xpullslowtop.nsg13_lv_nmos[ids]
+ @n.xbias.xcore.xceilup2.nsg13_lv_pmos[ids] @n.xbias.xcore.xlosw.nsg13_lv_pmos[ids]
+ @n.xbias.xcore.xhisw.nsg13_lv_nmos[ids] @n.xbias.xcore.xabssw.nsg13_lv_nmos[ids]
+ @n.xbias.xcore.xpin.nsg13_lv_nmos[ids]
op

* the state must be the handed-off one: en low, the floor and ceiling idle
let handed = (v(xbias.xcore.en) lt 0.1) & (v(xbias.xcore.low) lt 0.1) & (v(xbias.xcore.ceilb) gt v(vdd) - 0.1)
if handed
  let floor_leak_na = abs(i(vbiasmeter)) * 1e9
  let floor_channel_na = abs(@n.xbias.xcore.xpullfasttop.nsg13_lv_nmos[ids] + @n.xbias.xcore.xpullslowtop.nsg13_lv_nmos[ids]) * 1e9
  let ceiling_leak_na = abs(@n.xbias.xcore.xceilup2.nsg13_lv_pmos[ids]) * 1e9
  let vbp_clamp_na = (abs(@n.xbias.xcore.xlosw.nsg13_lv_pmos[ids]) + abs(@n.xbias.xcore.xhisw.nsg13_lv_nmos[ids]) + abs(@n.xbias.xcore.xabssw.nsg13_lv_nmos[ids])) * 1e9
  let vbp_replica_ua = abs(@n.xbias.xcore.xpin.nsg13_lv_nmos[ids]) * 1e6
  let vctrl_leak_na = abs(i(vmeter) + i(vbiasmeter)) * 1e9
  echo "floor_leak_na = $&floor_leak_na"
  echo "floor_channel_na = $&floor_channel_na"
  echo "ceiling_leak_na = $&ceiling_leak_na"
  echo "vbp_clamp_na = $&vbp_clamp_na"
  echo "vbp_replica_ua = $&vbp_replica_ua"
  echo "vctrl_leak_na = $&vctrl_leak_na"
end
.endc
.end
