* pk_det: top-peak detector with amplitude-adaptive charging current
* The ib port carries the gate line of the bias diode in atc_core, so that the
* hold bias sinks of both detectors hang on one gate and match.
.subckt pk_det in rst vgc vrst pk ib vcc vee

* charging path
XMlim col vgc vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 $ 10x the vgc diode, limit 0.45 to 0.53 mA quiet, 0.93 mA loud
XQch col in hold vee npn13G2 Nx=1 $ npn_table: Vbe 0.665 V at 1 uA

* hold capacitor, four units for the common-centroid layout
XC1 hold vee cap_cmim w=12.9u l=12.9u $ 4 x 0.25 pF
XC2 hold vee cap_cmim w=12.9u l=12.9u
XC3 hold vee cap_cmim w=12.9u l=12.9u
XC4 hold vee cap_cmim w=12.9u l=12.9u

* hold bias
* Long and at high overdrive because the two detectors' sinks must match to
* about 1%. A 10% mismatch shows up as a 2.5 mV threshold error.
XMhb hold ib vee vee sg13_hv_nmos w=2u l=20u ng=1 $ 1 uA, WL 40 um2, Vov 0.4 V (sg13_hv table: 5 uA/um at 1.05 V)

* reset
XMrst hold rst vrst vee sg13_hv_nmos w=10u l=0.45u ng=2 $ Ron 410 to 620 ohm, Ron C under 0.7 ns

* readout source follower
* We use an lv PMOS because an hv one needs 0.69 to 0.92 V of |Vgs| at 0.8 mA, more
* than the follower's Vbe at 1 uA, and pk would sit within 0.15 V of vcc at 600 mVpp.
* The diode at clamp keeps the lv device's Vsd between 0.24 and 1.11 V.
XMsrc pbias ib vee vee sg13_hv_nmos w=10u l=2u ng=2 $ 50 uA into the source mirror
XMpd pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=2 $ mirror diode
XMps pk pbias vcc vcc sg13_hv_pmos w=160u l=1u ng=32 $ 0.8 mA, sub_net takes up to 0.4 mA of it
XMro clamp hold pk pk sg13_lv_pmos w=120u l=0.2u ng=12 $ |Vgs| 0.47 to 0.64 V, pk 0.43 V under vcc at 600 mVpp
XMcl clamp clamp vee vee sg13_hv_nmos w=12u l=0.45u ng=2 $ about 1 V, tracks the readout current
.ends pk_det
