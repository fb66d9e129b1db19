* sub_net: lap = mean(lsp, pkn), lan = mean(lsn, pkp)
.subckt sub_net lsp lsn pkp pkn lap lan vee
* each is drawn as two w=1u halves in parallel, common-centroid in one row
XR1 lsp lap vee rppd w=2u l=7.7u $ 1 kohm, 2u wide for 0.6% matching
XR2 pkn lap vee rppd w=2u l=7.7u
XR3 lsn lan vee rppd w=2u l=7.7u
XR4 pkp lan vee rppd w=2u l=7.7u
.ends sub_net
