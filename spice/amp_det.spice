* amp_det: burst amplitude to the charging-current gate vgc, and the reset level vrst
.subckt amp_det inp inn vgc vrst ib vcc vee

* input common mode
XRc1 inp cm vee rppd w=1u l=38.5u $ 10 kohm, 0.5% of the input lost
XRc2 inn cm vee rppd w=1u l=38.5u

* max detector and average
XQmp vcc inp emax vee npn13G2 Nx=1
XQmn vcc inn emax vee npn13G2 Nx=1
XRknee emax eknee vee rppd w=1u l=11.5u $ 3 kohm, puts the dark average 60 mV under the set voltage
XMmax eknee ib vee vee sg13_hv_nmos w=4u l=2u ng=1 $ 20 uA
XRavg eknee avg vee rppd w=1u l=25u $ 6.5 kohm
XCavg avg vee cap_cmim w=7u l=7u $ 74 fF, tau 1 ns with the pair's gate

* replica of the detector on the common mode
XQrp vcc cm set vee npn13G2 Nx=1
XQrn vcc cm set vee npn13G2 Nx=1
XMrep set ib vee vee sg13_hv_nmos w=4u l=2u ng=1 $ 20 uA

* pair against the set voltage
XMtail tail pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=2 $ 100 uA
XMpa vee avg tail tail sg13_hv_pmos w=100u l=0.5u ng=10 $ sg13_hv table: gm/ID 12 at 0.5 uA/um
XMpb steer set tail tail sg13_hv_pmos w=100u l=0.5u ng=10

* steered current into the vgc diode
XMsd steer steer vee vee sg13_hv_nmos w=4u l=1u ng=1
XMsm vgc steer vee vee sg13_hv_nmos w=4u l=1u ng=1
XMfix vgc ib vee vee sg13_hv_nmos w=4u l=2u ng=1 $ 20 uA floor
XMgc vgc vgc vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 $ 45 to 53 uA quiet, 93 uA loud

* tail bias
XMpbs pbias ib vee vee sg13_hv_nmos w=10u l=2u ng=2 $ 50 uA
XMpbd pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=2

* reset level
* While rst is high the charging followers push their current into vrst and Qrst
* turns off, so the holds settle where the followers carry the sink between them.
* That is 90 to 130 mV below the dark hold over the corners.
XRcol vcc crst vee rppd w=1u l=3.85u $ 1 kohm, Vce 1.15 V
XQrst crst cm vrst vee npn13G2 Nx=1
XMrs vrst ib vee vee sg13_hv_nmos w=60u l=2u ng=6 $ 300 uA
.ends amp_det
