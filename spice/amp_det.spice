* amp_det: burst amplitude to the charging-current gate vgc, and the reset level vrst
.subckt amp_det inp inn vgc vrst ib vcc vee

* input common mode
XRc1 inp cm vee rppd w=1u l=38.5u $ 10 kohm, 0.5% of the input lost
XRc2 inn cm vee rppd w=1u l=38.5u

* collector drop, keeps the followers below 0.7 V of Vce (G5)
* Its base comes off vcc through a resistor. Tied straight to the supply, it saw the whole supply
* across its junction in ngspice's first iteration, its self-heating went to NaN, and the operating
* point of some mismatch samples was lost.
XQd vcc bd cold vee npn13G2 Nx=2
XRbd vcc bd vee rppd w=1u l=3.8u $ 1 kohm, about 1 mV at its base current

* max detector
* emax follows the larger input within a bit and falls at 40 uA over XCmax and the pair's
* gate, about 0.6 pF, so a 1010 preamble keeps it up and the guard brings it down in 5 ns.
XQmp cold inp emax vee npn13G2 Nx=1
XQmn cold inn emax vee npn13G2 Nx=1
XCmax emax vee cap_cmim w=16u l=16u $ 0.38 pF
XMmax emax ib vee vee sg13_hv_nmos w=8u l=2u ng=2 $ 40 uA

* replica of the max detector on the common mode, at 1/8 the current density
XQrp cold cm set vee npn13G2 Nx=8 $ set sits Vt ln(8), about 55 mV, above the dark emax
XQrn cold cm set vee npn13G2 Nx=8
XMrep set ib vee vee sg13_hv_nmos w=8u l=2u ng=2 $ 40 uA
XCset set vee cap_cmim w=18u l=18u $ 0.49 pF, keeps the pair's source swing off set

* pair against the set voltage
* The set side is eight times narrower, which adds to the knee, so the dark leaves
* under 10% of the tail on the steered side.
XMtail tail pbias vcc vcc sg13_hv_pmos w=24u l=1u ng=4 $ 120 uA
XMpa vee emax tail tail sg13_hv_pmos w=100u l=0.45u ng=10
XMpb steer set tail tail sg13_hv_pmos w=12u l=0.45u ng=2

* steered current into the vgc diode
* vgc idles at about 0.1 mA, so the limit sits above the followers' own current in the dark.
* The 1:8 mirror dumps up to 0.9 mA into vgc, which reaches its loud level about 1.2 ns
* after the first loud bit.
XMsd steer steer vee vee sg13_hv_nmos w=4u l=0.45u ng=1
XMsm vgc steer vee vee sg13_hv_nmos w=32u l=0.45u ng=8 $ 1:8
XMfix vgc ib vee vee sg13_hv_nmos w=5u l=2u ng=2 $ 25 uA floor
XMgc vgc vgc vcc vcc sg13_hv_pmos w=20u l=0.45u ng=2 $ about 0.1 mA dark, 0.4 mA loud

* tail bias
XMpbs pbias ib vee vee sg13_hv_nmos w=10u l=2u ng=2 $ 50 uA
XMpbd pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=2

* reset level
* The sink is larger than both limits in the dark together, so while rst is high Qrst
* sets vrst and the holds end the reset below the dark hold.
XRcol vcc crst vee rppd w=1u l=2.31u $ 600 ohm, keeps Qrst out of saturation at 1 mA and its Vce under 1.4 V in the reset
XQrst crst cm vrst vee npn13G2 Nx=1
XMrs vrst ib vee vee sg13_hv_nmos w=200u l=2u ng=20 $ 1 mA
.ends amp_det
