* lcdbias system bench, 1/4 duty and 1/3 bias with line inversion, into a panel of 4 COM lines and one SEG line
* generated from templates/bench/system.sp.j2 by abbuf.benches
.param vdd=3.3
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbias.spice
* as in the other transients of the buffer, whose stacked 10 um gates leave nanoamp internal nodes
.options reltol=1e-4 abstol=1e-15 trtol=3 cshunt=1e-15 klu

vsupply vlcd 0 {vdd}
vhalf half 0 0
xdut vlcd 0 half v1 v2 lcdbias

* panel: 1n per pixel between its COM line and the SEG line, 10k in series with each line
rline_com0 drive_com0 com0 10k
rline_com1 drive_com1 com1 10k
rline_com2 drive_com2 com2 10k
rline_com3 drive_com3 com3 10k
rline_seg drive_seg seg 10k
cpixel_com0 com0 seg 1n
cpixel_com1 com1 seg 1n
cpixel_com2 com2 seg 1n
cpixel_com3 com3 seg 1n

* drive switches, one sg13_hv transmission gate for each line and level that the waveform uses
xgate_com0_vlcd_n drive_com0 gate_com0_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_vlcd_p drive_com0 gateb_com0_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_vlcd gate_com0_vlcd 0 pwl(0.0000u 3.3 1953.1250u 3.3 1953.1450u 0 15625.2000u 0 15625.2200u 3.3 17578.1250u 3.3 17578.1450u 0 31250.2000u 0 31250.2200u 3.3 33203.1250u 3.3 33203.1450u 0)
vgateb_com0_vlcd gateb_com0_vlcd 0 pwl(0.0000u 0 1953.1250u 0 1953.1450u 3.3 15625.2000u 3.3 15625.2200u 0 17578.1250u 0 17578.1450u 3.3 31250.2000u 3.3 31250.2200u 0 33203.1250u 0 33203.1450u 3.3)
xgate_com0_v1_n drive_com0 gate_com0_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_v1_p drive_com0 gateb_com0_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_v1 gate_com0_v1 0 pwl(0.0000u 0 3906.4500u 0 3906.4700u 3.3 5859.3750u 3.3 5859.3950u 0 7812.7000u 0 7812.7200u 3.3 9765.6250u 3.3 9765.6450u 0 11718.9500u 0 11718.9700u 3.3 13671.8750u 3.3 13671.8950u 0 19531.4500u 0 19531.4700u 3.3 21484.3750u 3.3 21484.3950u 0 23437.7000u 0 23437.7200u 3.3 25390.6250u 3.3 25390.6450u 0 27343.9500u 0 27343.9700u 3.3 29296.8750u 3.3 29296.8950u 0 35156.4500u 0 35156.4700u 3.3 37109.3750u 3.3 37109.3950u 0 39062.7000u 0 39062.7200u 3.3 41015.6250u 3.3 41015.6450u 0 42968.9500u 0 42968.9700u 3.3 44921.8750u 3.3 44921.8950u 0)
vgateb_com0_v1 gateb_com0_v1 0 pwl(0.0000u 3.3 3906.4500u 3.3 3906.4700u 0 5859.3750u 0 5859.3950u 3.3 7812.7000u 3.3 7812.7200u 0 9765.6250u 0 9765.6450u 3.3 11718.9500u 3.3 11718.9700u 0 13671.8750u 0 13671.8950u 3.3 19531.4500u 3.3 19531.4700u 0 21484.3750u 0 21484.3950u 3.3 23437.7000u 3.3 23437.7200u 0 25390.6250u 0 25390.6450u 3.3 27343.9500u 3.3 27343.9700u 0 29296.8750u 0 29296.8950u 3.3 35156.4500u 3.3 35156.4700u 0 37109.3750u 0 37109.3950u 3.3 39062.7000u 3.3 39062.7200u 0 41015.6250u 0 41015.6450u 3.3 42968.9500u 3.3 42968.9700u 0 44921.8750u 0 44921.8950u 3.3)
xgate_com0_v2_n drive_com0 gate_com0_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_v2_p drive_com0 gateb_com0_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_v2 gate_com0_v2 0 pwl(0.0000u 0 5859.5750u 0 5859.5950u 3.3 7812.5000u 3.3 7812.5200u 0 9765.8250u 0 9765.8450u 3.3 11718.7500u 3.3 11718.7700u 0 13672.0750u 0 13672.0950u 3.3 15625.0000u 3.3 15625.0200u 0 21484.5750u 0 21484.5950u 3.3 23437.5000u 3.3 23437.5200u 0 25390.8250u 0 25390.8450u 3.3 27343.7500u 3.3 27343.7700u 0 29297.0750u 0 29297.0950u 3.3 31250.0000u 3.3 31250.0200u 0 37109.5750u 0 37109.5950u 3.3 39062.5000u 3.3 39062.5200u 0 41015.8250u 0 41015.8450u 3.3 42968.7500u 3.3 42968.7700u 0 44922.0750u 0 44922.0950u 3.3)
vgateb_com0_v2 gateb_com0_v2 0 pwl(0.0000u 3.3 5859.5750u 3.3 5859.5950u 0 7812.5000u 0 7812.5200u 3.3 9765.8250u 3.3 9765.8450u 0 11718.7500u 0 11718.7700u 3.3 13672.0750u 3.3 13672.0950u 0 15625.0000u 0 15625.0200u 3.3 21484.5750u 3.3 21484.5950u 0 23437.5000u 0 23437.5200u 3.3 25390.8250u 3.3 25390.8450u 0 27343.7500u 0 27343.7700u 3.3 29297.0750u 3.3 29297.0950u 0 31250.0000u 0 31250.0200u 3.3 37109.5750u 3.3 37109.5950u 0 39062.5000u 0 39062.5200u 3.3 41015.8250u 3.3 41015.8450u 0 42968.7500u 0 42968.7700u 3.3 44922.0750u 3.3 44922.0950u 0)
xgate_com0_vss_n drive_com0 gate_com0_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_vss_p drive_com0 gateb_com0_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_vss gate_com0_vss 0 pwl(0.0000u 0 1953.3250u 0 1953.3450u 3.3 3906.2500u 3.3 3906.2700u 0 17578.3250u 0 17578.3450u 3.3 19531.2500u 3.3 19531.2700u 0 33203.3250u 0 33203.3450u 3.3 35156.2500u 3.3 35156.2700u 0)
vgateb_com0_vss gateb_com0_vss 0 pwl(0.0000u 3.3 1953.3250u 3.3 1953.3450u 0 3906.2500u 0 3906.2700u 3.3 17578.3250u 3.3 17578.3450u 0 19531.2500u 0 19531.2700u 3.3 33203.3250u 3.3 33203.3450u 0 35156.2500u 0 35156.2700u 3.3)
xgate_com1_vlcd_n drive_com1 gate_com1_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_vlcd_p drive_com1 gateb_com1_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_vlcd gate_com1_vlcd 0 pwl(0.0000u 0 3906.4500u 0 3906.4700u 3.3 5859.3750u 3.3 5859.3950u 0 19531.4500u 0 19531.4700u 3.3 21484.3750u 3.3 21484.3950u 0 35156.4500u 0 35156.4700u 3.3 37109.3750u 3.3 37109.3950u 0)
vgateb_com1_vlcd gateb_com1_vlcd 0 pwl(0.0000u 3.3 3906.4500u 3.3 3906.4700u 0 5859.3750u 0 5859.3950u 3.3 19531.4500u 3.3 19531.4700u 0 21484.3750u 0 21484.3950u 3.3 35156.4500u 3.3 35156.4700u 0 37109.3750u 0 37109.3950u 3.3)
xgate_com1_v1_n drive_com1 gate_com1_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_v1_p drive_com1 gateb_com1_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_v1 gate_com1_v1 0 pwl(0.0000u 3.3 1953.1250u 3.3 1953.1450u 0 7812.7000u 0 7812.7200u 3.3 9765.6250u 3.3 9765.6450u 0 11718.9500u 0 11718.9700u 3.3 13671.8750u 3.3 13671.8950u 0 15625.2000u 0 15625.2200u 3.3 17578.1250u 3.3 17578.1450u 0 23437.7000u 0 23437.7200u 3.3 25390.6250u 3.3 25390.6450u 0 27343.9500u 0 27343.9700u 3.3 29296.8750u 3.3 29296.8950u 0 31250.2000u 0 31250.2200u 3.3 33203.1250u 3.3 33203.1450u 0 39062.7000u 0 39062.7200u 3.3 41015.6250u 3.3 41015.6450u 0 42968.9500u 0 42968.9700u 3.3 44921.8750u 3.3 44921.8950u 0)
vgateb_com1_v1 gateb_com1_v1 0 pwl(0.0000u 0 1953.1250u 0 1953.1450u 3.3 7812.7000u 3.3 7812.7200u 0 9765.6250u 0 9765.6450u 3.3 11718.9500u 3.3 11718.9700u 0 13671.8750u 0 13671.8950u 3.3 15625.2000u 3.3 15625.2200u 0 17578.1250u 0 17578.1450u 3.3 23437.7000u 3.3 23437.7200u 0 25390.6250u 0 25390.6450u 3.3 27343.9500u 3.3 27343.9700u 0 29296.8750u 0 29296.8950u 3.3 31250.2000u 3.3 31250.2200u 0 33203.1250u 0 33203.1450u 3.3 39062.7000u 3.3 39062.7200u 0 41015.6250u 0 41015.6450u 3.3 42968.9500u 3.3 42968.9700u 0 44921.8750u 0 44921.8950u 3.3)
xgate_com1_v2_n drive_com1 gate_com1_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_v2_p drive_com1 gateb_com1_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_v2 gate_com1_v2 0 pwl(0.0000u 0 1953.3250u 0 1953.3450u 3.3 3906.2500u 3.3 3906.2700u 0 9765.8250u 0 9765.8450u 3.3 11718.7500u 3.3 11718.7700u 0 13672.0750u 0 13672.0950u 3.3 15625.0000u 3.3 15625.0200u 0 17578.3250u 0 17578.3450u 3.3 19531.2500u 3.3 19531.2700u 0 25390.8250u 0 25390.8450u 3.3 27343.7500u 3.3 27343.7700u 0 29297.0750u 0 29297.0950u 3.3 31250.0000u 3.3 31250.0200u 0 33203.3250u 0 33203.3450u 3.3 35156.2500u 3.3 35156.2700u 0 41015.8250u 0 41015.8450u 3.3 42968.7500u 3.3 42968.7700u 0 44922.0750u 0 44922.0950u 3.3)
vgateb_com1_v2 gateb_com1_v2 0 pwl(0.0000u 3.3 1953.3250u 3.3 1953.3450u 0 3906.2500u 0 3906.2700u 3.3 9765.8250u 3.3 9765.8450u 0 11718.7500u 0 11718.7700u 3.3 13672.0750u 3.3 13672.0950u 0 15625.0000u 0 15625.0200u 3.3 17578.3250u 3.3 17578.3450u 0 19531.2500u 0 19531.2700u 3.3 25390.8250u 3.3 25390.8450u 0 27343.7500u 0 27343.7700u 3.3 29297.0750u 3.3 29297.0950u 0 31250.0000u 0 31250.0200u 3.3 33203.3250u 3.3 33203.3450u 0 35156.2500u 0 35156.2700u 3.3 41015.8250u 3.3 41015.8450u 0 42968.7500u 0 42968.7700u 3.3 44922.0750u 3.3 44922.0950u 0)
xgate_com1_vss_n drive_com1 gate_com1_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_vss_p drive_com1 gateb_com1_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_vss gate_com1_vss 0 pwl(0.0000u 0 5859.5750u 0 5859.5950u 3.3 7812.5000u 3.3 7812.5200u 0 21484.5750u 0 21484.5950u 3.3 23437.5000u 3.3 23437.5200u 0 37109.5750u 0 37109.5950u 3.3 39062.5000u 3.3 39062.5200u 0)
vgateb_com1_vss gateb_com1_vss 0 pwl(0.0000u 3.3 5859.5750u 3.3 5859.5950u 0 7812.5000u 0 7812.5200u 3.3 21484.5750u 3.3 21484.5950u 0 23437.5000u 0 23437.5200u 3.3 37109.5750u 3.3 37109.5950u 0 39062.5000u 0 39062.5200u 3.3)
xgate_com2_vlcd_n drive_com2 gate_com2_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_vlcd_p drive_com2 gateb_com2_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_vlcd gate_com2_vlcd 0 pwl(0.0000u 0 7812.7000u 0 7812.7200u 3.3 9765.6250u 3.3 9765.6450u 0 23437.7000u 0 23437.7200u 3.3 25390.6250u 3.3 25390.6450u 0 39062.7000u 0 39062.7200u 3.3 41015.6250u 3.3 41015.6450u 0)
vgateb_com2_vlcd gateb_com2_vlcd 0 pwl(0.0000u 3.3 7812.7000u 3.3 7812.7200u 0 9765.6250u 0 9765.6450u 3.3 23437.7000u 3.3 23437.7200u 0 25390.6250u 0 25390.6450u 3.3 39062.7000u 3.3 39062.7200u 0 41015.6250u 0 41015.6450u 3.3)
xgate_com2_v1_n drive_com2 gate_com2_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_v1_p drive_com2 gateb_com2_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_v1 gate_com2_v1 0 pwl(0.0000u 3.3 1953.1250u 3.3 1953.1450u 0 3906.4500u 0 3906.4700u 3.3 5859.3750u 3.3 5859.3950u 0 11718.9500u 0 11718.9700u 3.3 13671.8750u 3.3 13671.8950u 0 15625.2000u 0 15625.2200u 3.3 17578.1250u 3.3 17578.1450u 0 19531.4500u 0 19531.4700u 3.3 21484.3750u 3.3 21484.3950u 0 27343.9500u 0 27343.9700u 3.3 29296.8750u 3.3 29296.8950u 0 31250.2000u 0 31250.2200u 3.3 33203.1250u 3.3 33203.1450u 0 35156.4500u 0 35156.4700u 3.3 37109.3750u 3.3 37109.3950u 0 42968.9500u 0 42968.9700u 3.3 44921.8750u 3.3 44921.8950u 0)
vgateb_com2_v1 gateb_com2_v1 0 pwl(0.0000u 0 1953.1250u 0 1953.1450u 3.3 3906.4500u 3.3 3906.4700u 0 5859.3750u 0 5859.3950u 3.3 11718.9500u 3.3 11718.9700u 0 13671.8750u 0 13671.8950u 3.3 15625.2000u 3.3 15625.2200u 0 17578.1250u 0 17578.1450u 3.3 19531.4500u 3.3 19531.4700u 0 21484.3750u 0 21484.3950u 3.3 27343.9500u 3.3 27343.9700u 0 29296.8750u 0 29296.8950u 3.3 31250.2000u 3.3 31250.2200u 0 33203.1250u 0 33203.1450u 3.3 35156.4500u 3.3 35156.4700u 0 37109.3750u 0 37109.3950u 3.3 42968.9500u 3.3 42968.9700u 0 44921.8750u 0 44921.8950u 3.3)
xgate_com2_v2_n drive_com2 gate_com2_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_v2_p drive_com2 gateb_com2_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_v2 gate_com2_v2 0 pwl(0.0000u 0 1953.3250u 0 1953.3450u 3.3 3906.2500u 3.3 3906.2700u 0 5859.5750u 0 5859.5950u 3.3 7812.5000u 3.3 7812.5200u 0 13672.0750u 0 13672.0950u 3.3 15625.0000u 3.3 15625.0200u 0 17578.3250u 0 17578.3450u 3.3 19531.2500u 3.3 19531.2700u 0 21484.5750u 0 21484.5950u 3.3 23437.5000u 3.3 23437.5200u 0 29297.0750u 0 29297.0950u 3.3 31250.0000u 3.3 31250.0200u 0 33203.3250u 0 33203.3450u 3.3 35156.2500u 3.3 35156.2700u 0 37109.5750u 0 37109.5950u 3.3 39062.5000u 3.3 39062.5200u 0 44922.0750u 0 44922.0950u 3.3)
vgateb_com2_v2 gateb_com2_v2 0 pwl(0.0000u 3.3 1953.3250u 3.3 1953.3450u 0 3906.2500u 0 3906.2700u 3.3 5859.5750u 3.3 5859.5950u 0 7812.5000u 0 7812.5200u 3.3 13672.0750u 3.3 13672.0950u 0 15625.0000u 0 15625.0200u 3.3 17578.3250u 3.3 17578.3450u 0 19531.2500u 0 19531.2700u 3.3 21484.5750u 3.3 21484.5950u 0 23437.5000u 0 23437.5200u 3.3 29297.0750u 3.3 29297.0950u 0 31250.0000u 0 31250.0200u 3.3 33203.3250u 3.3 33203.3450u 0 35156.2500u 0 35156.2700u 3.3 37109.5750u 3.3 37109.5950u 0 39062.5000u 0 39062.5200u 3.3 44922.0750u 3.3 44922.0950u 0)
xgate_com2_vss_n drive_com2 gate_com2_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_vss_p drive_com2 gateb_com2_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_vss gate_com2_vss 0 pwl(0.0000u 0 9765.8250u 0 9765.8450u 3.3 11718.7500u 3.3 11718.7700u 0 25390.8250u 0 25390.8450u 3.3 27343.7500u 3.3 27343.7700u 0 41015.8250u 0 41015.8450u 3.3 42968.7500u 3.3 42968.7700u 0)
vgateb_com2_vss gateb_com2_vss 0 pwl(0.0000u 3.3 9765.8250u 3.3 9765.8450u 0 11718.7500u 0 11718.7700u 3.3 25390.8250u 3.3 25390.8450u 0 27343.7500u 0 27343.7700u 3.3 41015.8250u 3.3 41015.8450u 0 42968.7500u 0 42968.7700u 3.3)
xgate_com3_vlcd_n drive_com3 gate_com3_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com3_vlcd_p drive_com3 gateb_com3_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com3_vlcd gate_com3_vlcd 0 pwl(0.0000u 0 11718.9500u 0 11718.9700u 3.3 13671.8750u 3.3 13671.8950u 0 27343.9500u 0 27343.9700u 3.3 29296.8750u 3.3 29296.8950u 0 42968.9500u 0 42968.9700u 3.3 44921.8750u 3.3 44921.8950u 0)
vgateb_com3_vlcd gateb_com3_vlcd 0 pwl(0.0000u 3.3 11718.9500u 3.3 11718.9700u 0 13671.8750u 0 13671.8950u 3.3 27343.9500u 3.3 27343.9700u 0 29296.8750u 0 29296.8950u 3.3 42968.9500u 3.3 42968.9700u 0 44921.8750u 0 44921.8950u 3.3)
xgate_com3_v1_n drive_com3 gate_com3_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com3_v1_p drive_com3 gateb_com3_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com3_v1 gate_com3_v1 0 pwl(0.0000u 3.3 1953.1250u 3.3 1953.1450u 0 3906.4500u 0 3906.4700u 3.3 5859.3750u 3.3 5859.3950u 0 7812.7000u 0 7812.7200u 3.3 9765.6250u 3.3 9765.6450u 0 15625.2000u 0 15625.2200u 3.3 17578.1250u 3.3 17578.1450u 0 19531.4500u 0 19531.4700u 3.3 21484.3750u 3.3 21484.3950u 0 23437.7000u 0 23437.7200u 3.3 25390.6250u 3.3 25390.6450u 0 31250.2000u 0 31250.2200u 3.3 33203.1250u 3.3 33203.1450u 0 35156.4500u 0 35156.4700u 3.3 37109.3750u 3.3 37109.3950u 0 39062.7000u 0 39062.7200u 3.3 41015.6250u 3.3 41015.6450u 0)
vgateb_com3_v1 gateb_com3_v1 0 pwl(0.0000u 0 1953.1250u 0 1953.1450u 3.3 3906.4500u 3.3 3906.4700u 0 5859.3750u 0 5859.3950u 3.3 7812.7000u 3.3 7812.7200u 0 9765.6250u 0 9765.6450u 3.3 15625.2000u 3.3 15625.2200u 0 17578.1250u 0 17578.1450u 3.3 19531.4500u 3.3 19531.4700u 0 21484.3750u 0 21484.3950u 3.3 23437.7000u 3.3 23437.7200u 0 25390.6250u 0 25390.6450u 3.3 31250.2000u 3.3 31250.2200u 0 33203.1250u 0 33203.1450u 3.3 35156.4500u 3.3 35156.4700u 0 37109.3750u 0 37109.3950u 3.3 39062.7000u 3.3 39062.7200u 0 41015.6250u 0 41015.6450u 3.3)
xgate_com3_v2_n drive_com3 gate_com3_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com3_v2_p drive_com3 gateb_com3_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com3_v2 gate_com3_v2 0 pwl(0.0000u 0 1953.3250u 0 1953.3450u 3.3 3906.2500u 3.3 3906.2700u 0 5859.5750u 0 5859.5950u 3.3 7812.5000u 3.3 7812.5200u 0 9765.8250u 0 9765.8450u 3.3 11718.7500u 3.3 11718.7700u 0 17578.3250u 0 17578.3450u 3.3 19531.2500u 3.3 19531.2700u 0 21484.5750u 0 21484.5950u 3.3 23437.5000u 3.3 23437.5200u 0 25390.8250u 0 25390.8450u 3.3 27343.7500u 3.3 27343.7700u 0 33203.3250u 0 33203.3450u 3.3 35156.2500u 3.3 35156.2700u 0 37109.5750u 0 37109.5950u 3.3 39062.5000u 3.3 39062.5200u 0 41015.8250u 0 41015.8450u 3.3 42968.7500u 3.3 42968.7700u 0)
vgateb_com3_v2 gateb_com3_v2 0 pwl(0.0000u 3.3 1953.3250u 3.3 1953.3450u 0 3906.2500u 0 3906.2700u 3.3 5859.5750u 3.3 5859.5950u 0 7812.5000u 0 7812.5200u 3.3 9765.8250u 3.3 9765.8450u 0 11718.7500u 0 11718.7700u 3.3 17578.3250u 3.3 17578.3450u 0 19531.2500u 0 19531.2700u 3.3 21484.5750u 3.3 21484.5950u 0 23437.5000u 0 23437.5200u 3.3 25390.8250u 3.3 25390.8450u 0 27343.7500u 0 27343.7700u 3.3 33203.3250u 3.3 33203.3450u 0 35156.2500u 0 35156.2700u 3.3 37109.5750u 3.3 37109.5950u 0 39062.5000u 0 39062.5200u 3.3 41015.8250u 3.3 41015.8450u 0 42968.7500u 0 42968.7700u 3.3)
xgate_com3_vss_n drive_com3 gate_com3_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com3_vss_p drive_com3 gateb_com3_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com3_vss gate_com3_vss 0 pwl(0.0000u 0 13672.0750u 0 13672.0950u 3.3 15625.0000u 3.3 15625.0200u 0 29297.0750u 0 29297.0950u 3.3 31250.0000u 3.3 31250.0200u 0 44922.0750u 0 44922.0950u 3.3)
vgateb_com3_vss gateb_com3_vss 0 pwl(0.0000u 3.3 13672.0750u 3.3 13672.0950u 0 15625.0000u 0 15625.0200u 3.3 29297.0750u 3.3 29297.0950u 0 31250.0000u 0 31250.0200u 3.3 44922.0750u 3.3 44922.0950u 0)
xgate_seg_vlcd_n drive_seg gate_seg_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_seg_vlcd_p drive_seg gateb_seg_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_seg_vlcd gate_seg_vlcd 0 pwl(0.0000u 0 1953.3250u 0 1953.3450u 3.3 3906.2500u 3.3 3906.2700u 0 17578.3250u 0 17578.3450u 3.3 19531.2500u 3.3 19531.2700u 0 33203.3250u 0 33203.3450u 3.3 35156.2500u 3.3 35156.2700u 0 37109.5750u 0 37109.5950u 3.3 39062.5000u 3.3 39062.5200u 0 41015.8250u 0 41015.8450u 3.3 42968.7500u 3.3 42968.7700u 0 44922.0750u 0 44922.0950u 3.3)
vgateb_seg_vlcd gateb_seg_vlcd 0 pwl(0.0000u 3.3 1953.3250u 3.3 1953.3450u 0 3906.2500u 0 3906.2700u 3.3 17578.3250u 3.3 17578.3450u 0 19531.2500u 0 19531.2700u 3.3 33203.3250u 3.3 33203.3450u 0 35156.2500u 0 35156.2700u 3.3 37109.5750u 3.3 37109.5950u 0 39062.5000u 0 39062.5200u 3.3 41015.8250u 3.3 41015.8450u 0 42968.7500u 0 42968.7700u 3.3 44922.0750u 3.3 44922.0950u 0)
xgate_seg_v1_n drive_seg gate_seg_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_seg_v1_p drive_seg gateb_seg_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_seg_v1 gate_seg_v1 0 pwl(0.0000u 0 5859.5750u 0 5859.5950u 3.3 7812.5000u 3.3 7812.5200u 0 9765.8250u 0 9765.8450u 3.3 11718.7500u 3.3 11718.7700u 0 13672.0750u 0 13672.0950u 3.3 15625.0000u 3.3 15625.0200u 0 21484.5750u 0 21484.5950u 3.3 23437.5000u 3.3 23437.5200u 0 25390.8250u 0 25390.8450u 3.3 27343.7500u 3.3 27343.7700u 0 29297.0750u 0 29297.0950u 3.3 31250.0000u 3.3 31250.0200u 0)
vgateb_seg_v1 gateb_seg_v1 0 pwl(0.0000u 3.3 5859.5750u 3.3 5859.5950u 0 7812.5000u 0 7812.5200u 3.3 9765.8250u 3.3 9765.8450u 0 11718.7500u 0 11718.7700u 3.3 13672.0750u 3.3 13672.0950u 0 15625.0000u 0 15625.0200u 3.3 21484.5750u 3.3 21484.5950u 0 23437.5000u 0 23437.5200u 3.3 25390.8250u 3.3 25390.8450u 0 27343.7500u 0 27343.7700u 3.3 29297.0750u 3.3 29297.0950u 0 31250.0000u 0 31250.0200u 3.3)
xgate_seg_v2_n drive_seg gate_seg_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_seg_v2_p drive_seg gateb_seg_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_seg_v2 gate_seg_v2 0 pwl(0.0000u 0 3906.4500u 0 3906.4700u 3.3 5859.3750u 3.3 5859.3950u 0 7812.7000u 0 7812.7200u 3.3 9765.6250u 3.3 9765.6450u 0 11718.9500u 0 11718.9700u 3.3 13671.8750u 3.3 13671.8950u 0 19531.4500u 0 19531.4700u 3.3 21484.3750u 3.3 21484.3950u 0 23437.7000u 0 23437.7200u 3.3 25390.6250u 3.3 25390.6450u 0 27343.9500u 0 27343.9700u 3.3 29296.8750u 3.3 29296.8950u 0)
vgateb_seg_v2 gateb_seg_v2 0 pwl(0.0000u 3.3 3906.4500u 3.3 3906.4700u 0 5859.3750u 0 5859.3950u 3.3 7812.7000u 3.3 7812.7200u 0 9765.6250u 0 9765.6450u 3.3 11718.9500u 3.3 11718.9700u 0 13671.8750u 0 13671.8950u 3.3 19531.4500u 3.3 19531.4700u 0 21484.3750u 0 21484.3950u 3.3 23437.7000u 3.3 23437.7200u 0 25390.6250u 0 25390.6450u 3.3 27343.9500u 3.3 27343.9700u 0 29296.8750u 0 29296.8950u 3.3)
xgate_seg_vss_n drive_seg gate_seg_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_seg_vss_p drive_seg gateb_seg_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_seg_vss gate_seg_vss 0 pwl(0.0000u 3.3 1953.1250u 3.3 1953.1450u 0 15625.2000u 0 15625.2200u 3.3 17578.1250u 3.3 17578.1450u 0 31250.2000u 0 31250.2200u 3.3 33203.1250u 3.3 33203.1450u 0 35156.4500u 0 35156.4700u 3.3 37109.3750u 3.3 37109.3950u 0 39062.7000u 0 39062.7200u 3.3 41015.6250u 3.3 41015.6450u 0 42968.9500u 0 42968.9700u 3.3 44921.8750u 3.3 44921.8950u 0)
vgateb_seg_vss gateb_seg_vss 0 pwl(0.0000u 0 1953.1250u 0 1953.1450u 3.3 15625.2000u 3.3 15625.2200u 0 17578.1250u 0 17578.1450u 3.3 31250.2000u 3.3 31250.2200u 0 33203.1250u 0 33203.1450u 3.3 35156.4500u 3.3 35156.4700u 0 37109.3750u 0 37109.3950u 3.3 39062.7000u 3.3 39062.7200u 0 41015.6250u 0 41015.6450u 3.3 42968.9500u 3.3 42968.9700u 0 44921.8750u 0 44921.8950u 3.3)

.control
set num_threads=1
tran 40u 46875u 0 40u

* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt 46874.999
  echo "Error: ratio_err_pct not measured, the transient stopped at $&stop_us us of 46875.0 us"
else
  * rms over frame 2, after 1 to settle
  let pixel_on = v(com0) - v(seg)
  let pixel_off = v(com1) - v(seg)
  meas tran von_rms rms pixel_on from=15625u to=31250u
  meas tran voff_rms rms pixel_off from=15625u to=31250u
  if voff_rms le 0
    echo "Error: ratio_err_pct not measured, the non-selected pixel has no rms voltage"
  else
    let ratio = von_rms/voff_rms
    * theoretical ratio of abbuf.lcd for N = 4, a = 3
    let ratio_theory = 1.732051
    let ratio_err_pct = 100*abs(ratio/ratio_theory - 1)
    print von_rms voff_rms ratio ratio_theory
    print ratio_err_pct
  end

  * each level's deviation from its ideal tap over the last quarter of every half-slot
  let dev_v1 = 1e3*abs(v(v1) - 0.333333*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 17089.844e-6)*(time le 17578.125e-6)
  let mask = mask + (time ge 20996.094e-6)*(time le 21484.375e-6)
  let mask = mask + (time ge 22949.219e-6)*(time le 23437.500e-6)
  let mask = mask + (time ge 24902.344e-6)*(time le 25390.625e-6)
  let mask = mask + (time ge 26855.469e-6)*(time le 27343.750e-6)
  let mask = mask + (time ge 28808.594e-6)*(time le 29296.875e-6)
  let mask = mask + (time ge 30761.719e-6)*(time le 31250.000e-6)
  if vecmax(mask) le 0
    echo "Error: v1_connected_mv not measured, no time point lies in its windows"
  else
    let v1_connected_mv = vecmax(dev_v1*mask)
    print v1_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 19042.969e-6)*(time le 19531.250e-6)
  if vecmax(mask) le 0
    echo "Error: v1_released_mv not measured, no time point lies in its windows"
  else
    let v1_released_mv = vecmax(dev_v1*mask)
    print v1_released_mv
  end
  let dev_v2 = 1e3*abs(v(v2) - 0.666667*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 19042.969e-6)*(time le 19531.250e-6)
  let mask = mask + (time ge 20996.094e-6)*(time le 21484.375e-6)
  let mask = mask + (time ge 22949.219e-6)*(time le 23437.500e-6)
  let mask = mask + (time ge 24902.344e-6)*(time le 25390.625e-6)
  let mask = mask + (time ge 26855.469e-6)*(time le 27343.750e-6)
  let mask = mask + (time ge 28808.594e-6)*(time le 29296.875e-6)
  let mask = mask + (time ge 30761.719e-6)*(time le 31250.000e-6)
  if vecmax(mask) le 0
    echo "Error: v2_connected_mv not measured, no time point lies in its windows"
  else
    let v2_connected_mv = vecmax(dev_v2*mask)
    print v2_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 17089.844e-6)*(time le 17578.125e-6)
  if vecmax(mask) le 0
    echo "Error: v2_released_mv not measured, no time point lies in its windows"
  else
    let v2_released_mv = vecmax(dev_v2*mask)
    print v2_released_mv
  end
  let dev_v1 = 1e3*abs(v(v1) - 0.333333*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 32714.844e-6)*(time le 33203.125e-6)
  let mask = mask + (time ge 36621.094e-6)*(time le 37109.375e-6)
  let mask = mask + (time ge 40527.344e-6)*(time le 41015.625e-6)
  let mask = mask + (time ge 44433.594e-6)*(time le 44921.875e-6)
  if vecmax(mask) le 0
    echo "Error: lit_v1_connected_mv not measured, no time point lies in its windows"
  else
    let lit_v1_connected_mv = vecmax(dev_v1*mask)
    print lit_v1_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 34667.969e-6)*(time le 35156.250e-6)
  let mask = mask + (time ge 38574.219e-6)*(time le 39062.500e-6)
  let mask = mask + (time ge 42480.469e-6)*(time le 42968.750e-6)
  let mask = mask + (time ge 46386.719e-6)*(time le 46875.000e-6)
  if vecmax(mask) le 0
    echo "Error: lit_v1_released_mv not measured, no time point lies in its windows"
  else
    let lit_v1_released_mv = vecmax(dev_v1*mask)
    print lit_v1_released_mv
  end
  let dev_v2 = 1e3*abs(v(v2) - 0.666667*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 34667.969e-6)*(time le 35156.250e-6)
  let mask = mask + (time ge 38574.219e-6)*(time le 39062.500e-6)
  let mask = mask + (time ge 42480.469e-6)*(time le 42968.750e-6)
  let mask = mask + (time ge 46386.719e-6)*(time le 46875.000e-6)
  if vecmax(mask) le 0
    echo "Error: lit_v2_connected_mv not measured, no time point lies in its windows"
  else
    let lit_v2_connected_mv = vecmax(dev_v2*mask)
    print lit_v2_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 32714.844e-6)*(time le 33203.125e-6)
  let mask = mask + (time ge 36621.094e-6)*(time le 37109.375e-6)
  let mask = mask + (time ge 40527.344e-6)*(time le 41015.625e-6)
  let mask = mask + (time ge 44433.594e-6)*(time le 44921.875e-6)
  if vecmax(mask) le 0
    echo "Error: lit_v2_released_mv not measured, no time point lies in its windows"
  else
    let lit_v2_released_mv = vecmax(dev_v2*mask)
    print lit_v2_released_mv
  end

  * the worse level of each kind, for the rows
  let level_connected_mv = v1_connected_mv
  if v2_connected_mv gt v1_connected_mv
    let level_connected_mv = v2_connected_mv
  end
  print level_connected_mv
  let level_released_mv = v1_released_mv
  if v2_released_mv gt v1_released_mv
    let level_released_mv = v2_released_mv
  end
  print level_released_mv
  let lit_level_connected_mv = lit_v1_connected_mv
  if lit_v2_connected_mv gt lit_v1_connected_mv
    let lit_level_connected_mv = lit_v2_connected_mv
  end
  print lit_level_connected_mv
  let lit_level_released_mv = lit_v1_released_mv
  if lit_v2_released_mv gt lit_v1_released_mv
    let lit_level_released_mv = lit_v2_released_mv
  end
  print lit_level_released_mv
end
.endc
.end
