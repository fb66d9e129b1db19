* sub_net: lap = mean(lsp, pkn), lan = mean(lsn, pkp)
.subckt sub_net lsp lsn pkp pkn lap lan vee
* each is drawn as two w=1u halves in parallel, common-centroid in one row
* 930 ohm rather than 1 kohm, because the drawn limiter's input put the pole at lap/lan at 1.69 GHz at slow_cold
XR1 lsp lap vee rppd w=2u l=6.9u $ 930 ohm, 2u wide for 0.6% matching
XR2 pkn lap vee rppd w=2u l=6.9u
XR3 lsn lan vee rppd w=2u l=6.9u
XR4 pkp lan vee rppd w=2u l=6.9u
.ends sub_net
