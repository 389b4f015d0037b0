* Stand-in for lcdbuf: ideal follower whose reference gates are driven by sources, so that .ic cannot hold them
.param standin_ref_n_v=0.8 standin_ref_p_v=2.5

.subckt lcdbuf VLCD VSS INP INN OUT
eout OUT VSS INP VSS 1
vref_n ref_n VSS {standin_ref_n_v}
vref_p ref_p VSS {standin_ref_p_v}
.ends
