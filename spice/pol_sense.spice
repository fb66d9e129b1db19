* output polarity comparator, 1.2 V CMOS out
.subckt pol_sense ip in pol ib vcc vdd_dig vee

* bias
XM0 ib ib vee vee sg13_hv_nmos w=10u l=1u ng=2        $ hv_table: Vgs 0.96 V at 5 uA/um, l=1u
XM1 tail ib vee vee sg13_hv_nmos w=20u l=1u ng=4      $ 100 uA (x2), sits at 0.46 V or more
XM2 bp ib vee vee sg13_hv_nmos w=5u l=1u ng=1         $ 25 uA
XM3 bn ib vee vee sg13_hv_nmos w=5u l=1u ng=1

* level shift
* The bases sit 0.6 V below the outputs, so the collectors can sit a PMOS Vgs
* under vcc while the on side stays out of soft saturation. At 0.45 V the on side
* reached Vbc = 0.36 V at fast_hot, and the first edge after a long run stopped
* ngspice with "timestep too small".
XR1 ip bp vee rppd w=0.5u l=47u                       $ 24 kohm, 0.6 V at 25 uA
XR2 in bn vee rppd w=0.5u l=47u
XC1 ip bp cap_cmim w=7u l=7u                          $ 74 fF, the smallest, passes the edges
XC2 in bn cap_cmim w=7u l=7u

* input pair
* The emitter resistors keep the pair from switching fully, so no mirror ever
* turns off and waits on its own gate charge.
XQ1 cp bp ep vee npn13G2 Nx=1                         $ 15 to 85 uA over the output swing
XQ2 cn bn en vee npn13G2 Nx=1
XR3 ep tail vee rppd w=0.5u l=5.5u                    $ 3 kohm
XR4 en tail vee rppd w=0.5u l=5.5u
XM4 cp cp vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2      $ hv_table: |Vgs| 0.85 to 1.1 V at 5 uA/um
XM5 cn cn vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2

* fold to ground and compare
* x swings from vee to near vcc, which the thick-oxide inverter gate takes.
XM6 fp cp vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2
XM7 fp fp vee vee sg13_hv_nmos w=4u l=0.5u ng=1       $ small, for little capacitance at x
XM8 x fp vee vee sg13_hv_nmos w=4u l=0.5u ng=1
XM9 x cn vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2

* threshold stage on vdd_dig
* x swings to vcc, so only a thick-oxide gate takes it. An sg13_hv inverter trips
* only once x falls within 0.3 V of vee, where its PMOS turns on at vdd_dig = 1.08 V,
* which cost 0.8 ns at ss and 85 C. The NMOS against a fixed PMOS load trips near
* its own threshold, and lv inverters then drive pol.
XM10 y vee vdd_dig vdd_dig sg13_hv_pmos w=6u l=0.45u    $ load, 25 uA at ss and 1.08 V
XM11 y x vee vee sg13_hv_nmos w=2u l=0.45u             $ pulls y to 50 mV or less with x at vcc
XM12 z y vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u
XM13 z y vee vee sg13_lv_nmos w=1u l=0.13u
XM14 pol z vdd_dig vdd_dig sg13_lv_pmos w=4u l=0.13u   $ drives the trim logic's input and its wire
XM15 pol z vee vee sg13_lv_nmos w=2u l=0.13u

* est. wire, about 0.15 fF/um of Metal2
XCw1 ip vee cparasitic c=8f                           $ 50 um from the driver outputs
XCw2 in vee cparasitic c=8f
XCw3 cp vee cparasitic c=3f
XCw4 cn vee cparasitic c=3f
XCw5 fp vee cparasitic c=2f
XCw6 x vee cparasitic c=3f
XCw8 y vee cparasitic c=1f
XCw7 pol vee cparasitic c=8f                          $ 50 um to the trim logic
.ends pol_sense
