* offset: phase offset of zero net charge on C1, pfd and cp at lock
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vctrl held at the 1.0 GHz point of tt through 1 ohm, so that the source current
* is the pump-1 current into C1
.param vlock=0.579
vhold hold 0 {vlock}
rhold hold vctrl 1
xbias vdd 0 pd vctrl vbn vbp vbl bias_gen

* ref and fb through the divider's 1 kohm with 50 ps edges: fb 20 ps early for ten
* reference periods, then 20 ps late for ten
vref refsrc 0 pwl(0 0
+ 60.000n 0 60.050n {vdd} 80.000n {vdd} 80.050n 0
+ 100.000n 0 100.050n {vdd} 120.000n {vdd} 120.050n 0
+ 140.000n 0 140.050n {vdd} 160.000n {vdd} 160.050n 0
+ 180.000n 0 180.050n {vdd} 200.000n {vdd} 200.050n 0
+ 220.000n 0 220.050n {vdd} 240.000n {vdd} 240.050n 0
+ 260.000n 0 260.050n {vdd} 280.000n {vdd} 280.050n 0
+ 300.000n 0 300.050n {vdd} 320.000n {vdd} 320.050n 0
+ 340.000n 0 340.050n {vdd} 360.000n {vdd} 360.050n 0
+ 380.000n 0 380.050n {vdd} 400.000n {vdd} 400.050n 0
+ 420.000n 0 420.050n {vdd} 440.000n {vdd} 440.050n 0
+ 460.000n 0 460.050n {vdd} 480.000n {vdd} 480.050n 0
+ 500.000n 0 500.050n {vdd} 520.000n {vdd} 520.050n 0
+ 540.000n 0 540.050n {vdd} 560.000n {vdd} 560.050n 0
+ 580.000n 0 580.050n {vdd} 600.000n {vdd} 600.050n 0
+ 620.000n 0 620.050n {vdd} 640.000n {vdd} 640.050n 0
+ 660.000n 0 660.050n {vdd} 680.000n {vdd} 680.050n 0
+ 700.000n 0 700.050n {vdd} 720.000n {vdd} 720.050n 0
+ 740.000n 0 740.050n {vdd} 760.000n {vdd} 760.050n 0
+ 780.000n 0 780.050n {vdd} 800.000n {vdd} 800.050n 0
+ 820.000n 0 820.050n {vdd} 840.000n {vdd} 840.050n 0)
rref refsrc ref 1k
vfb fbsrc 0 pwl(0 0
+ 59.980n 0 60.030n {vdd} 79.980n {vdd} 80.030n 0
+ 99.980n 0 100.030n {vdd} 119.980n {vdd} 120.030n 0
+ 139.980n 0 140.030n {vdd} 159.980n {vdd} 160.030n 0
+ 179.980n 0 180.030n {vdd} 199.980n {vdd} 200.030n 0
+ 219.980n 0 220.030n {vdd} 239.980n {vdd} 240.030n 0
+ 259.980n 0 260.030n {vdd} 279.980n {vdd} 280.030n 0
+ 299.980n 0 300.030n {vdd} 319.980n {vdd} 320.030n 0
+ 339.980n 0 340.030n {vdd} 359.980n {vdd} 360.030n 0
+ 379.980n 0 380.030n {vdd} 399.980n {vdd} 400.030n 0
+ 419.980n 0 420.030n {vdd} 439.980n {vdd} 440.030n 0
+ 460.020n 0 460.070n {vdd} 480.020n {vdd} 480.070n 0
+ 500.020n 0 500.070n {vdd} 520.020n {vdd} 520.070n 0
+ 540.020n 0 540.070n {vdd} 560.020n {vdd} 560.070n 0
+ 580.020n 0 580.070n {vdd} 600.020n {vdd} 600.070n 0
+ 620.020n 0 620.070n {vdd} 640.020n {vdd} 640.070n 0
+ 660.020n 0 660.070n {vdd} 680.020n {vdd} 680.070n 0
+ 700.020n 0 700.070n {vdd} 720.020n {vdd} 720.070n 0
+ 740.020n 0 740.070n {vdd} 760.020n {vdd} 760.070n 0
+ 780.020n 0 780.070n {vdd} 800.020n {vdd} 800.070n 0
+ 820.020n 0 820.070n {vdd} 840.020n {vdd} 840.070n 0)
rfb fbsrc fb 1k

* run rises before the first edge, so the detector starts cleared
vrun runsrc 0 pwl(0 0 30n 0 30.05n {vdd})
rrun runsrc run 1k

xpfd vdd 0 vbn vbl run ref fb upp upn dnp dnn pfd
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp

* wire loads of the top level
cwupp upp 0 5f
cwupn upn 0 5f
cwdnp dnp 0 5f
cwdnn dnn 0 5f

* The bias nets start near their values at the 1.0 GHz point, because the self-biased
* loop also has a zero-current operating point. The DN mirror only passes the
* average of its short input pulses, with a time constant near 110 ns in lock, so its
* gate starts near its locked level and each block is read over its last three periods.
.ic v(vbn)=0.54 v(vbp)={vlock} v(vbl)={vlock} v(xpump.mir1)=0.92

.control
save i(vhold)
tran 2p 860n 0 20p

* charge into C1 over the last three periods of each block
meas tran q0 integ i(vhold) from=335.0n to=455.0n
meas tran q1 integ i(vhold) from=735.0n to=855.0n
let slope = (q1 - q0) / 40e-12
let offset_ps = 1e12 * (-20e-12 - q0 / slope)
let slope_fc_per_ps = slope * 1e15 * 1e-12 / 3
echo "slope_fc_per_ps = $&slope_fc_per_ps"
if slope < 0
  echo "offset_ps = $&offset_ps"
end
.endc
.end
