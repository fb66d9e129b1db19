* sub_net: lap = mean(lsp, pkn), lan = mean(lsn, pkp)
.subckt sub_net lsp lsn pkp pkn lap lan vee
XR1 lsp lap vee rppd w=2u l=7.7u $ 1 kohm, 2u wide for 0.6% matching
XR2 pkn lap vee rppd w=2u l=7.7u
XR3 lsn lan vee rppd w=2u l=7.7u
XR4 pkp lan vee rppd w=2u l=7.7u

* est. wire, about 0.15 fF/um of Metal2
XC1 pkp vee cparasitic c=15f                          $ 100 um from the ATC core
XC2 pkn vee cparasitic c=15f
XC3 lap vee cparasitic c=5f                           $ 30 um to the first stage
XC4 lan vee cparasitic c=5f
.ends sub_net
