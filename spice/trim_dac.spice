* trim_dac: (code - 16) x 1.5 mV referred to the input, less half of that with thalf high
.subckt trim_dac t4 t3 t2 t1 t0 thalf lap lan ib vcc vee

* unit current 2/158 of 50 uA, one instance a unit
* The step is set by the sine null that reads the trim residual. Self-heating in the limiting stages
* makes a static offset count about 13% more under the null sine than in .ac, so 2/185 gave
* 1.42 mV a code at tt. The step also scales with sub_net's resistance: at 930 ohm 2/176 read 1.28 to
* 1.41 mV, and 2/158 centres it on 1.5 mV.
* W=2u L=10u: sigma(Vt) 1.6 mV at gm/ID 7.6 gives sigma(I)/I 1.2% (sg13_hv table, L 5u, 0.54 uA/um)
XMB ib ib vee vee sg13_hv_nmos w=158u l=10u ng=20 $ 79 units at 50 uA

* reference branch, 10 uA
XMR1 nr ib vee vee sg13_hv_nmos w=31.6u l=10u ng=4 $ 10 uA
XMR2 nr nr vcc vcc sg13_hv_pmos w=12u l=2u ng=2 $ 0.83 uA/um as in bias
XMR3 vcg nr vcc vcc sg13_hv_pmos w=12u l=2u ng=2 $ 10 uA into the reference stack

* vcg sits one cascode Vgs above va, which keeps the lv switch drains near 0.9 V
* vref is one lv Vgs above vb (0.4 V), so the units keep 0.4 V when the reference side conducts
XMRC vcg vcg va vee sg13_hv_nmos w=20u l=0.5u ng=2 $ 0.25 uA/um, inside the cascode range
XR1 va vref vee rppd w=0.5u l=14u $ 7.5 kohm, switch drains 75 mV above vref, so a lightly loaded cascode leaves them under 1.2 V at slow_cold
XMRL vref vref vb vee sg13_lv_nmos w=6.6u l=0.5u ng=2 $ 0.76 uA/um, near the switches at 1.1 uA/um
XR2 vb vee vee rppd w=0.5u l=76u $ 40 kohm, 0.4 V
XCG vcg vee cap_cmim w=10u l=10u $ 150 fF against switch kick-back
XCR vref vee cap_cmim w=10u l=10u $ 150 fF

* output cascodes
* The switch drains stay at 0.7 to 1.1 V, so no pair of lv terminals sees more than vdd_dig
XMCP lap vcg cp vee sg13_hv_nmos w=10u l=0.5u ng=1 $ 0.5 to 18 uA, 6.5 fF on lap
XMCN lan vcg cn vee sg13_hv_nmos w=10u l=0.5u ng=1 $ 0.5 to 17 uA, 0.05 to 1.7 uA/um
XMCD vcc vcg cd vee sg13_hv_nmos w=2u l=0.5u ng=1 $ dump for the thalf unit
* With thalf high nothing else flows in the dump cascode, and cd floated up to 1.3 V against the
* lv switch's bulk, so one unit always bleeds through it.
XMB1 cd ib vee vee sg13_hv_nmos w=2u l=10u $ unit
* A code edge kicks the switch drains through Cgd while the cascodes carry a few uA
XCP cp vee cap_cmim w=7u l=7u $ 74 fF, the smallest, kick under 50 mV
XCN cn vee cap_cmim w=7u l=7u

* fixed units: two on lap and one on lan make the half-LSB offset that puts zero at code 10000
XMF1 cp ib vee vee sg13_hv_nmos w=2u l=10u $ unit
XMF2 cp ib vee vee sg13_hv_nmos w=2u l=10u
XMF3 cn ib vee vee sg13_hv_nmos w=2u l=10u

* thalf: one unit onto lap, or dumped to vcc
XSH1 cp thalf sh vee sg13_lv_nmos w=0.5u l=0.5u $ 1.1 uA/um at a unit
XSH2 cd vref sh vee sg13_lv_nmos w=0.5u l=0.5u
XMH sh ib vee vee sg13_hv_nmos w=2u l=10u $ unit

* bit 0: a high bit moves its units from lap to lan
XS01 cn t0 s0 vee sg13_lv_nmos w=0.5u l=0.5u $ switch width follows the bit weight
XS02 cp vref s0 vee sg13_lv_nmos w=0.5u l=0.5u
XM0A s0 ib vee vee sg13_hv_nmos w=2u l=10u $ unit

* bit 1
XS11 cn t1 s1 vee sg13_lv_nmos w=1u l=0.5u
XS12 cp vref s1 vee sg13_lv_nmos w=1u l=0.5u
XM1A s1 ib vee vee sg13_hv_nmos w=2u l=10u
XM1B s1 ib vee vee sg13_hv_nmos w=2u l=10u

* bit 2
XS21 cn t2 s2 vee sg13_lv_nmos w=2u l=0.5u
XS22 cp vref s2 vee sg13_lv_nmos w=2u l=0.5u
XM2A s2 ib vee vee sg13_hv_nmos w=2u l=10u
XM2B s2 ib vee vee sg13_hv_nmos w=2u l=10u
XM2C s2 ib vee vee sg13_hv_nmos w=2u l=10u
XM2D s2 ib vee vee sg13_hv_nmos w=2u l=10u

* bit 3
XS31 cn t3 s3 vee sg13_lv_nmos w=4u l=0.5u ng=2
XS32 cp vref s3 vee sg13_lv_nmos w=4u l=0.5u ng=2
XM3A s3 ib vee vee sg13_hv_nmos w=2u l=10u
XM3B s3 ib vee vee sg13_hv_nmos w=2u l=10u
XM3C s3 ib vee vee sg13_hv_nmos w=2u l=10u
XM3D s3 ib vee vee sg13_hv_nmos w=2u l=10u
XM3E s3 ib vee vee sg13_hv_nmos w=2u l=10u
XM3F s3 ib vee vee sg13_hv_nmos w=2u l=10u
XM3G s3 ib vee vee sg13_hv_nmos w=2u l=10u
XM3H s3 ib vee vee sg13_hv_nmos w=2u l=10u

* bit 4
XS41 cn t4 s4 vee sg13_lv_nmos w=8u l=0.5u ng=4
XS42 cp vref s4 vee sg13_lv_nmos w=8u l=0.5u ng=4
XM4A s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4B s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4C s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4D s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4E s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4F s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4G s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4H s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4I s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4J s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4K s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4L s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4M s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4N s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4O s4 ib vee vee sg13_hv_nmos w=2u l=10u
XM4P s4 ib vee vee sg13_hv_nmos w=2u l=10u

* est. wire, about 0.15 fF/um of Metal2
XCw1 lap vee cparasitic c=6f                          $ 40 um from the cascode drains to sub_net
XCw2 lan vee cparasitic c=6f
XCw3 vcg vee cparasitic c=5f                          $ across the three cascode gates
XCw4 cp vee cparasitic c=5f                           $ along the switch row
XCw5 cn vee cparasitic c=5f
XCw6 vref vee cparasitic c=5f
XCw7 s4 vee cparasitic c=10f                          $ over 16 units
XCw8 s3 vee cparasitic c=5f                           $ over 8 units
XCw9 s2 vee cparasitic c=3f
XCw10 s1 vee cparasitic c=2f
XCw11 s0 vee cparasitic c=1f
XCw12 sh vee cparasitic c=1f
XCw13 ib vee cparasitic c=20f                         $ gate line over the unit array
.ends trim_dac
