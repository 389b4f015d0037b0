* Stand-in for lcdbuf: stiff follower whose OUT leaves the band from 55 us to 60 us, within the pull, and never again
.subckt lcdbuf VLCD VSS INP INN OUT
efollow follow VSS INP VSS 1
vbump OUT follow pwl(0 0 55u 0 55.1u 0.05 60u 0.05 60.1u 0)
rsupply VLCD VSS 10e6
.ends
