* atc_core: twin peak detectors and the amplitude detector
.include pk_det.spice
.include amp_det.spice

.subckt atc_core inp inn rst pkp pkn ib vcc vee

* bias gate line shared by both detectors and amp_det
XMib ib ib vee vee sg13_hv_nmos w=10u l=2u ng=2 $ 50 uA in

xamp inp inn vgc vrst ib vcc vee amp_det
* hold, col and clamp of each detector are nets of this cell, labelled in its layout
xpkp inp rst vgc vrst pkp hold_p col_p clamp_p ib vcc vee pk_det
xpkn inn rst vgc vrst pkn hold_n col_n clamp_n ib vcc vee pk_det
.ends atc_core
