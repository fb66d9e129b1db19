* bias: 100 uA in at ibias, 50 uA out of each ib_* pin
.subckt bias ibias ib_atc ib_ls ib_dac ib_ch1 ib_ch2 ib_drv ib_pol vcc vee

* input mirror
* Long devices rather than an NMOS cascode keep ibias a plain diode. With a resistor-biased
* cascode there, a fresh operating point at tt and 2.375 V converged to a false solution.
XMN1 ibias ibias vee vee sg13_hv_nmos w=20u l=4u ng=2     $ 50 uA at 2.5 uA/um, Vgs 1.1 V, gm/ID 4 (sg13_hv table, L 5u)
XMN2 ibias ibias vee vee sg13_hv_nmos w=20u l=4u ng=2     $ second unit, 100 uA in all
XMN3 gpc ibias vee vee sg13_hv_nmos w=20u l=4u ng=2       $ 50 uA to the PMOS reference, within 0.6% over supply

* PMOS reference, cascode gate 0.5 V below the mirror gate
XRP gp gpc vee rppd w=1u l=38u                             $ 9.9 kohm, 0.5 V at 50 uA keeps XMP0 0.1 V past saturation
XMP0 pr gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6            $ 50 uA at 0.83 uA/um, |Vgs| 1.0 V, gm/ID 5.6 (sg13_hv table, L 2u)
XMPC0 gp gpc pr pr sg13_hv_pmos w=60u l=1u ng=6            $ cascode, bulk on source to match the outputs

* outputs, 50 uA each
* Each output keeps 50 uA within 0.6% up to 1.4 V at slow_cold and 2.375 V
XMP1 p1 gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6            $ WL 120 um2, sigma 0.3% against the reference
XMPC1 ib_atc gpc p1 p1 sg13_hv_pmos w=60u l=1u ng=6        $ cascode
XMP2 p2 gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6
XMPC2 ib_ls gpc p2 p2 sg13_hv_pmos w=60u l=1u ng=6
XMP3 p3 gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6
XMPC3 ib_dac gpc p3 p3 sg13_hv_pmos w=60u l=1u ng=6
XMP4 p4 gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6
XMPC4 ib_ch1 gpc p4 p4 sg13_hv_pmos w=60u l=1u ng=6
XMP5 p5 gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6
XMPC5 ib_ch2 gpc p5 p5 sg13_hv_pmos w=60u l=1u ng=6
XMP6 p6 gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6
XMPC6 ib_drv gpc p6 p6 sg13_hv_pmos w=60u l=1u ng=6
XMP7 p7 gp vcc vcc sg13_hv_pmos w=60u l=2u ng=6
XMPC7 ib_pol gpc p7 p7 sg13_hv_pmos w=60u l=1u ng=6

* est. wire, about 0.15 fF/um of Metal2
* The outputs run 200 to 400 um to their blocks.
XC1 ib_atc vee cparasitic c=45f
XC2 ib_ls vee cparasitic c=45f
XC3 ib_dac vee cparasitic c=60f
XC4 ib_ch1 vee cparasitic c=30f
XC5 ib_ch2 vee cparasitic c=30f
XC6 ib_drv vee cparasitic c=45f
XC7 ib_pol vee cparasitic c=60f
XC8 gp vee cparasitic c=15f                           $ gate line over seven outputs
XC9 gpc vee cparasitic c=15f
.ends bias
