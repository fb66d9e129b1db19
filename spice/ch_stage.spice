* Cherry-Hooper gain stage
.subckt ch_stage ip in op on ib vcc vee

* bias
XM0 ib ib vee vee sg13_hv_nmos w=10u l=1u ng=2        $ hv_table: Vgs 0.96 V at 5 uA/um, l=1u
XM1 tail1 ib vee vee sg13_hv_nmos w=300u l=1u ng=60   $ 1.5 mA (x30), sits at 0.65 V or more
XM2 tail2 ib vee vee sg13_hv_nmos w=300u l=1u ng=60   $ 1.5 mA (x30)

* transconductance pair
* Self-heating lowers the gain below about 30 MHz, and the step counts as peaking
* against the 1 MHz gain. A large emitter area keeps the step under 0.7 dB.
* Each side is six separate Nx=1 units rather than one Nx=6 device, because the kit
* gives every npn13G2 the same 10% area mismatch whatever its Nx. Six units take the
* pair's offset from 3.7 mV to 1.5 mV (sigma).
XQ1a xa ip tail1 vee npn13G2 Nx=1                     $ npn_table: fT 130 GHz, Vbe 0.79 V at 0.125 mA a unit
XQ1b xa ip tail1 vee npn13G2 Nx=1
XQ1c xa ip tail1 vee npn13G2 Nx=1
XQ1d xa ip tail1 vee npn13G2 Nx=1
XQ1e xa ip tail1 vee npn13G2 Nx=1
XQ1f xa ip tail1 vee npn13G2 Nx=1
XQ2a xb in tail1 vee npn13G2 Nx=1
XQ2b xb in tail1 vee npn13G2 Nx=1
XQ2c xb in tail1 vee npn13G2 Nx=1
XQ2d xb in tail1 vee npn13G2 Nx=1
XQ2e xb in tail1 vee npn13G2 Nx=1
XQ2f xb in tail1 vee npn13G2 Nx=1
XR1 top1 xa vee rppd w=4u l=3.35u                     $ 235 ohm, 0.35 V at xa when limiting, 4u wide for matching
XR2 top1 xb vee rppd w=4u l=3.35u
XR3 vcc top1 vee rppd w=4u l=3.9u                     $ 270 ohm, xa between vcc - 0.8 and vcc - 0.45 V

* transimpedance pair
XQ3a op xa tail2 vee npn13G2 Nx=1                     $ npn_table: fT 170 GHz, Vbe 0.81 V at 0.19 mA a unit
XQ3b op xa tail2 vee npn13G2 Nx=1
XQ3c op xa tail2 vee npn13G2 Nx=1
XQ3d op xa tail2 vee npn13G2 Nx=1
XQ4a on xb tail2 vee npn13G2 Nx=1
XQ4b on xb tail2 vee npn13G2 Nx=1
XQ4c on xb tail2 vee npn13G2 Nx=1
XQ4d on xb tail2 vee npn13G2 Nx=1
XR4 top2 op vee rppd w=2u l=1.55u                     $ 235 ohm, 0.35 V output swing when limiting
XR5 top2 on vee rppd w=2u l=1.55u
XR6 vcc top2 vee rppd w=4u l=4.4u                     $ 300 ohm, output between vcc - 0.85 and vcc - 0.5 V
XR7 op xa vee rppd w=1u l=15u                         $ 4 kohm, 23 dB at fast_hot, 4.4 GHz at slow_cold
XR8 on xb vee rppd w=1u l=15u

* est. wire
XC1 xa vee cparasitic c=5f
XC2 xb vee cparasitic c=5f
XC3 op vee cparasitic c=8f
XC4 on vee cparasitic c=8f
.ends ch_stage
