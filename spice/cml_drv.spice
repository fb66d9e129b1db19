* CML output driver
.subckt cml_drv ip in outp outn ib vcc vee

* bias
XM0 ib ib vee vee sg13_hv_nmos w=10u l=1u ng=2        $ hv_table: Vgs 0.96 V at 5 uA/um, l=1u
XM1 tail ib vee vee sg13_hv_nmos w=1600u l=1u ng=160  $ 8.0 mA (x160), sits at 0.74 V or more (slow_cold, dark)

* output pair
XQ1 outn ip tail vee npn13G2 Nx=10                    $ 0.8 mA/Nx switched, Nx=10 for gain at fast_hot
XQ2 outp in tail vee npn13G2 Nx=10
XR1 vcc outn vee rppd w=4u l=1.27u                    $ 100 ohm, 530 mVppd into 100 ohm differential
XR2 vcc outp vee rppd w=4u l=1.27u
.ends cml_drv
