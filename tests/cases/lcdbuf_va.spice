* lcdbuf as the OpenVAF model va/lcdbuf.va (build/va/lcdbuf.osdi, loaded with osdi before the netlist is read)
.model lcdbuf_va lcdbuf
+ gain_db=137.0 gbw_hz=11.28e3 pole2_hz=35.5e3 rout_ohm=475
+ slew_rise_v_per_ms=6.05 slew_fall_v_per_ms=5.43
+ headroom_low_v=50e-6 headroom_high_v=50e-6 iq_ua=1.447

.subckt lcdbuf VLCD VSS INP INN OUT
Nmodel VLCD VSS INP INN OUT lcdbuf_va
.ends lcdbuf
