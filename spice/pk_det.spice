* pk_det: top-peak detector with amplitude-adaptive charging current
* The ib port carries the gate line of the bias diode in atc_core, so that the
* hold bias sinks of both detectors hang on one gate and match.
.subckt pk_det in rst vgc vrst pk hold col clamp ib vcc vee

* charging path
XMlim lim vgc vcc vcc sg13_hv_pmos w=80u l=0.45u ng=8 $ 4x the vgc diode, 0.35 to 0.4 mA quiet, 1.4 to 1.5 mA peak loud
* The cascode holds col one Vbe under vcc, so the follower's base-collector junction
* stays under 0.4 V forward through the reset and the dark, and the input no longer
* supplies a saturated follower's base current (G2). While XMlim limits, the cascode
* saturates instead, and its extra base current comes from vcc through XRcb.
XQcas lim cb col vee npn13G2 Nx=2 $ up to 1.5 mA
XRcb vcc cb vee rppd w=1u l=38.5u $ 10 kohm, caps the cascode's saturation base current
* The kit draws npn13G2 mismatch as a 10% spread of emitter area whatever Nx is, so
* the follower is four separate units. That halves sigma(Vbe) to 1.3 mV.
XQch1 col in hold vee npn13G2 Nx=1 $ npn_table: Vbe 0.665 V at 1 uA, so 0.63 V at 0.25 uA a unit
XQch2 col in hold vee npn13G2 Nx=1
XQch3 col in hold vee npn13G2 Nx=1
XQch4 col in hold vee npn13G2 Nx=1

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
XMrst hold rst vrst vee sg13_hv_nmos w=40u l=0.45u ng=8 $ Ron about 120 ohm

* readout source follower
* We use an lv PMOS because an hv one needs 0.69 to 0.92 V of |Vgs| at 0.8 mA, more
* than the follower's Vbe at 1 uA, and pk would sit within 0.15 V of vcc at 600 mVpp.
* The diode at clamp keeps the lv device's Vsd between 0.24 and 1.11 V.
* Each detector has its own source mirror, so its current mismatch lands in pkp - pkn
* as dI/gm. We run the mirror at 100 uA, on twice the area, rather than lengthen XMps,
* because an XMps of 320u/2u slowed pk enough to cost 3% of duty in a quiet burst.
XMsrc pbias ib vee vee sg13_hv_nmos w=20u l=2u ng=4 $ 100 uA into the source mirror, sigma(Vt) 1.1 mV
XMpd pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=4 $ mirror diode, sigma(Vt) 1.0 mV
XMps pk pbias vcc vcc sg13_hv_pmos w=160u l=1u ng=32 $ 0.8 mA, sub_net takes up to 0.4 mA of it
XMro clamp hold pk pk sg13_lv_pmos w=240u l=0.4u ng=24 $ W/L 600, L 0.4u halves the effect of the 2 nm L spread
XMcl clamp clamp vee vee sg13_hv_nmos w=12u l=0.45u ng=2 $ about 1 V, tracks the readout current
.ends pk_det
