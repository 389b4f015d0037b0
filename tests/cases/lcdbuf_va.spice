* lcdbuf as the OpenVAF model va/lcdbuf.va (build/va/lcdbuf.osdi, loaded with osdi before the netlist is read)
.model lcdbuf_va lcdbuf
+ gain_db=134.1 gbw_hz=10.33e3 pole2_hz=48.3e3 rout_ohm=3.76e3
+ slew_rise_v_per_ms=5.25 slew_fall_v_per_ms=4.8
+ headroom_low_v=50e-6 headroom_high_v=50e-6 iq_ua=1.344

.subckt lcdbuf VLCD VSS INP INN OUT
Nmodel VLCD VSS INP INN OUT lcdbuf_va
.ends lcdbuf
