* sub_net: lap = mean(lsp, pkn), lan = mean(lsn, pkp)
.subckt sub_net lsp lsn pkp pkn lap lan vee
XR1 lsp lap vee rppd w=1u l=3.85u $ 1 kohm
XR2 pkn lap vee rppd w=1u l=3.85u
XR3 lsn lan vee rppd w=1u l=3.85u
XR4 pkp lan vee rppd w=1u l=3.85u
.ends sub_net
