* Cherry-Hooper gain stage
.subckt ch_stage ip in op on ib vcc vee

* bias
XM0 ib ib vee vee sg13_hv_nmos w=10u l=1u ng=2        $ hv_table: Vgs 0.96 V at 5 uA/um, l=1u
XM1 tail1 ib vee vee sg13_hv_nmos w=300u l=1u ng=60   $ 1.5 mA (x30), sits at 0.65 V or more
XM2 tail2 ib vee vee sg13_hv_nmos w=300u l=1u ng=60   $ 1.5 mA (x30)
XM3 cas ib vee vee sg13_hv_nmos w=10u l=1u ng=2       $ 50 uA through XR9
XM4 sa ib vee vee sg13_hv_nmos w=30u l=1u ng=6        $ 0.15 mA (x3)
XM5 sb ib vee vee sg13_hv_nmos w=30u l=1u ng=6

* cascode bases
XR9 vcc cas vee rppd w=1u l=7u                        $ 1.9 kohm, cas 0.1 V below vcc
XC5 cas vee cap_cmim w=14u l=14u                      $ 0.3 pF

* transconductance pair
* Each side is twelve separate Nx=1 units rather than one large device, because the kit gives
* every npn13G2 the same 10% area mismatch whatever its Nx. Twelve units hold a side to
* 10%/sqrt(12) of area, 0.75 mV of Vbe, and the pair's offset to about 1.06 mV (sigma).
* Through the guard after a loud burst the holds keep the pair fully switched, and the warm side's
* Vbe offset must be gone by the 16th bit of the next burst. The cascode takes the pair's Vce down
* to about 0.5 V. In ngspice an Nx=1 unit cools with a 10 ns time constant and an Nx=2 unit with
* 6 ns, although the model card gives 5 ns for both. Here the offset that the extra instances save
* is worth the slower cooling; the transimpedance pair stays at Nx=2.
XQ1a ca ip tail1 vee npn13G2 Nx=1                     $ 0.0625 mA a unit
XQ1b ca ip tail1 vee npn13G2 Nx=1
XQ1c ca ip tail1 vee npn13G2 Nx=1
XQ1d ca ip tail1 vee npn13G2 Nx=1
XQ1e ca ip tail1 vee npn13G2 Nx=1
XQ1f ca ip tail1 vee npn13G2 Nx=1
XQ1g ca ip tail1 vee npn13G2 Nx=1
XQ1h ca ip tail1 vee npn13G2 Nx=1
XQ1i ca ip tail1 vee npn13G2 Nx=1
XQ1j ca ip tail1 vee npn13G2 Nx=1
XQ1k ca ip tail1 vee npn13G2 Nx=1
XQ1l ca ip tail1 vee npn13G2 Nx=1
XQ2a cb in tail1 vee npn13G2 Nx=1
XQ2b cb in tail1 vee npn13G2 Nx=1
XQ2c cb in tail1 vee npn13G2 Nx=1
XQ2d cb in tail1 vee npn13G2 Nx=1
XQ2e cb in tail1 vee npn13G2 Nx=1
XQ2f cb in tail1 vee npn13G2 Nx=1
XQ2g cb in tail1 vee npn13G2 Nx=1
XQ2h cb in tail1 vee npn13G2 Nx=1
XQ2i cb in tail1 vee npn13G2 Nx=1
XQ2j cb in tail1 vee npn13G2 Nx=1
XQ2k cb in tail1 vee npn13G2 Nx=1
XQ2l cb in tail1 vee npn13G2 Nx=1
XQ5 xa cas ca vee npn13G2 Nx=4                        $ npn_table: fT 170 GHz, Vbe 0.81 V at 0.75 mA
XQ6 xb cas cb vee npn13G2 Nx=4
XR1 vcc xa vee rppd w=4u l=3.62u                      $ 250 ohm, xa between vcc - 0.43 and vcc - 0.09 V when limiting
XR2 vcc xb vee rppd w=4u l=3.62u

* level shift
* With the cascode there is no room left for the transimpedance pair's Vce at the xa level, so its
* bases sit 0.45 V lower, behind a bypassed rppd.
XR10 xa sa vee rppd w=2u l=21.5u                      $ 2.8 kohm at 0.15 mA, 0.9 dB lost at DC and 0.85 dB at 625 MHz
XR11 xb sb vee rppd w=2u l=21.5u
XC6 xa sa cap_cmim w=31u l=31u                        $ 1.4 pF
XC7 xb sb cap_cmim w=31u l=31u

* transimpedance pair
XQ3a op sa tail2 vee npn13G2 Nx=2                     $ fT 107 GHz, Vbe 0.79 V at 0.19 mA a unit, Nx=2 to cool faster
XQ3b op sa tail2 vee npn13G2 Nx=2
XQ3c op sa tail2 vee npn13G2 Nx=2
XQ3d op sa tail2 vee npn13G2 Nx=2
XQ4a on sb tail2 vee npn13G2 Nx=2
XQ4b on sb tail2 vee npn13G2 Nx=2
XQ4c on sb tail2 vee npn13G2 Nx=2
XQ4d on sb tail2 vee npn13G2 Nx=2
XR4 top2 op vee rppd w=2u l=1.81u                     $ 270 ohm
XR5 top2 on vee rppd w=2u l=1.81u
XR6 vcc top2 vee rppd w=4u l=6.06u                    $ 410 ohm, output between vcc - 0.9 and vcc - 0.48 V when limiting
XR7 op xa vee rppd w=1u l=15u                         $ 4 kohm, 24.6 dB at fast_hot, 3.1 GHz at slow_cold
XR8 on xb vee rppd w=1u l=15u

.ends ch_stage
