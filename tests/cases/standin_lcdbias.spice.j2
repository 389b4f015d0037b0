* stand-in for lcdbias in the tests of its benches: ideal levels from VLCD and HALF, each with an error that a PWL
* list sets (in volts), and a supply current that HALF can change
.subckt lcdbias VLCD VSS HALF V1 V2
verror1 e1 VSS pwl({{ v1_error }})
verror2 e2 VSS pwl({{ v2_error }})
bv1 V1 VSS v = v(VLCD)*(v(HALF) > v(VLCD)/2 ? 0.5 : 1/3) + v(e1)
bv2 V2 VSS v = v(VLCD)*(v(HALF) > v(VLCD)/2 ? 0.5 : 2/3) + v(e2)
bsupply VLCD VSS i = {{ third_ua }}u + (v(HALF) > v(VLCD)/2 ? {{ half_ua - third_ua }}u : 0)
.ends lcdbias
