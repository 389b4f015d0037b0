* lcdbuf as the OpenVAF model va/lcdbuf.va (build/va/lcdbuf.osdi, loaded with osdi before the netlist is read)
.model lcdbuf_va lcdbuf
+ gain_db=159.8 gbw_hz=9.85e3 pole2_hz=43.5e3 rout_ohm=2750
+ slew_rise_v_per_ms=5.38 slew_fall_v_per_ms=4.63
+ headroom_low_v=50e-6 headroom_high_v=50e-6 iq_ua=1.543

.subckt lcdbuf VLCD VSS INP INN OUT
Nmodel VLCD VSS INP INN OUT lcdbuf_va
.ends lcdbuf
