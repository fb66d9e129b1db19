* lvl_shift: npn follower then lv PMOS follower, a copy of the peak path on each leg
.subckt lvl_shift inp inn lsp lsn ib vcc vee

* bias
XMib ib ib vee vee sg13_hv_nmos w=10u l=2u ng=2 $ 50 uA in
XMps pbias ib vee vee sg13_hv_nmos w=10u l=2u ng=2 $ 50 uA
XMpd pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=2

* p leg
XRcp vcc colp vee rppd w=1u l=5u $ 1.3 kohm, Vce under 1.4 V at slow_cold
* four follower units a leg, as in pk_det, for matching
XQp1 colp inp ep vee npn13G2 Nx=1 $ npn_table: Vbe 0.79 V, fT 111 GHz at 0.1 mA a unit
XQp2 colp inp ep vee npn13G2 Nx=1
XQp3 colp inp ep vee npn13G2 Nx=1
XQp4 colp inp ep vee npn13G2 Nx=1
XCcp colp vee cap_cmim w=18u l=18u $ 0.5 pF, holds Vce while a falling edge starves the follower
XMep ep ib vee vee sg13_hv_nmos w=80u l=2u ng=8 $ 0.4 mA
XMsp lsp pbias vcc vcc sg13_hv_pmos w=160u l=1u ng=32 $ 0.8 mA
XMfp clp ep lsp lsp sg13_lv_pmos w=120u l=0.2u ng=12 $ the readout's W/L at a quarter of its area, to keep lsp fast
XQcp clpx clpx vee vee npn13G2 Nx=1 $ clamp, Vsd of the lv PMOS 0.2 to 1.2 V
XRcp2 clp clpx vee rppd w=2u l=0.6u $ 95 ohm, lifts the clamp 75 mV at fast_hot

* n leg
XRcn vcc coln vee rppd w=1u l=5u
XQn1 coln inn en vee npn13G2 Nx=1
XQn2 coln inn en vee npn13G2 Nx=1
XQn3 coln inn en vee npn13G2 Nx=1
XQn4 coln inn en vee npn13G2 Nx=1
XCcn coln vee cap_cmim w=18u l=18u
XMen en ib vee vee sg13_hv_nmos w=80u l=2u ng=8
XMsn lsn pbias vcc vcc sg13_hv_pmos w=160u l=1u ng=32
XMfn cln en lsn lsn sg13_lv_pmos w=120u l=0.2u ng=12
XQcn clnx clnx vee vee npn13G2 Nx=1
XRcn2 cln clnx vee rppd w=2u l=0.6u

* est. wire, about 0.15 fF/um of Metal2
XCw1 ep vee cparasitic c=3f                          $ 20 um to the PMOS gate
XCw2 en vee cparasitic c=3f
XCw3 lsp vee cparasitic c=8f                         $ 50 um to sub_net
XCw4 lsn vee cparasitic c=8f
XCw5 colp vee cparasitic c=3f
XCw6 coln vee cparasitic c=3f
XCw7 pbias vee cparasitic c=10f                      $ across both legs
.ends lvl_shift
