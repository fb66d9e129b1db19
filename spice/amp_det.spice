* amp_det: burst amplitude to the charging-current gate vgc, and the reset level vrst
.subckt amp_det inp inn vgc vrst ib vcc vee

* input common mode
XRc1 inp cm vee rppd w=1u l=38.5u $ 10 kohm, 0.5% of the input lost
XRc2 inn cm vee rppd w=1u l=38.5u

* max detector and average
XQmp vcc inp emax vee npn13G2 Nx=1
XQmn vcc inn emax vee npn13G2 Nx=1
* The knee is a large current in a small resistor, because the resistor sits in the path
* that charges the average. With 3 kohm and more there, vgc took 4 ns to turn loud.
XRknee emax eknee vee rppd w=1u l=6.15u $ 1.6 kohm, puts the dark average 160 mV under the set voltage
XMmax eknee ib vee vee sg13_hv_nmos w=16u l=2u ng=2 $ 80 uA
XRavg eknee avg vee rppd w=1u l=3.85u $ 1 kohm
XCavg avg vee cap_cmim w=7u l=7u $ 74 fF, tau about 0.7 ns with the pair's gate and the knee

* replica of the detector on the common mode
XQrp vcc cm set vee npn13G2 Nx=1
XQrn vcc cm set vee npn13G2 Nx=1
XMrep set ib vee vee sg13_hv_nmos w=4u l=2u ng=1 $ 20 uA

* pair against the set voltage
XMtail tail pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=2 $ 100 uA
XMpa vee avg tail tail sg13_hv_pmos w=100u l=0.5u ng=10 $ sg13_hv table: gm/ID 12 at 0.5 uA/um
XMpb steer set tail tail sg13_hv_pmos w=100u l=0.5u ng=10

* steered current into the vgc diode
XMsd steer steer vee vee sg13_hv_nmos w=2u l=0.5u ng=1 $ small gates for a fast steer node
XMsm vgc steer vee vee sg13_hv_nmos w=2u l=0.5u ng=1
XMfix vgc ib vee vee sg13_hv_nmos w=2u l=2u ng=1 $ 10 uA floor
XMgc vgc vgc vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 $ 15 to 21 uA quiet, 50 to 53 uA loud

* tail bias
XMpbs pbias ib vee vee sg13_hv_nmos w=10u l=2u ng=2 $ 50 uA
XMpbd pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=2

* reset level
* The sink is larger than both quiet limits together, so while rst is high the charging
* followers sit in their limit and Qrst sets vrst. The holds end the reset 170 to 230 mV
* below the dark hold. They leave the limit close to the first bit, 0.8 ns after rst falls
* (after it at slow_cold, as it arrives at tt, shortly before it at fast_hot).
* A shallower reset lets the followers leave the limit in the dark (0.6 mA sink: 3.2% at
* 8 ns and 10 mVpp at tt instead of 1.1%). A deeper one raises the off follower's Vce.
XRcol vcc crst vee rppd w=1u l=1.54u $ 400 ohm, keeps Qrst out of saturation at 1 mA
XQrst crst cm vrst vee npn13G2 Nx=1
XMrs vrst ib vee vee sg13_hv_nmos w=200u l=2u ng=20 $ 1 mA
.ends amp_det
