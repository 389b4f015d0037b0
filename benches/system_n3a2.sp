* lcdbias system bench, 1/3 duty and 1/2 bias with line inversion, into a panel of 3 COM lines and one SEG line
* generated from templates/bench/system.sp.j2 by abbuf.benches
.param vdd=3.3
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbias.spice
* as in the other transients of the buffer, whose stacked 10 um gates leave nanoamp internal nodes
.options reltol=1e-4 abstol=1e-15 trtol=3 cshunt=1e-15 klu

vsupply vlcd 0 {vdd}
vhalf half 0 {vdd}
xdut vlcd 0 half v1 v2 lcdbias

* panel: 1n per pixel between its COM line and the SEG line, 10k in series with each line
rline_com0 drive_com0 com0 10k
rline_com1 drive_com1 com1 10k
rline_com2 drive_com2 com2 10k
rline_seg drive_seg seg 10k
cpixel_com0 com0 seg 1n
cpixel_com1 com1 seg 1n
cpixel_com2 com2 seg 1n

* drive switches, one sg13_hv transmission gate for each line and level that the waveform uses
xgate_com0_vlcd_n drive_com0 gate_com0_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_vlcd_p drive_com0 gateb_com0_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_vlcd gate_com0_vlcd 0 pwl(0.0000u 3.3 2604.1667u 3.3 2604.1867u 0 15625.2000u 0 15625.2200u 3.3 18229.1667u 3.3 18229.1867u 0 31250.2000u 0 31250.2200u 3.3 33854.1667u 3.3 33854.1867u 0)
vgateb_com0_vlcd gateb_com0_vlcd 0 pwl(0.0000u 0 2604.1667u 0 2604.1867u 3.3 15625.2000u 3.3 15625.2200u 0 18229.1667u 0 18229.1867u 3.3 31250.2000u 3.3 31250.2200u 0 33854.1667u 0 33854.1867u 3.3)
xgate_com0_v1_n drive_com0 gate_com0_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_v1_p drive_com0 gateb_com0_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_v1 gate_com0_v1 0 pwl(0.0000u 0 5208.5333u 0 5208.5533u 3.3 7812.5000u 3.3 7812.5200u 0 10416.8667u 0 10416.8867u 3.3 13020.8333u 3.3 13020.8533u 0 20833.5333u 0 20833.5533u 3.3 23437.5000u 3.3 23437.5200u 0 26041.8667u 0 26041.8867u 3.3 28645.8333u 3.3 28645.8533u 0 36458.5333u 0 36458.5533u 3.3 39062.5000u 3.3 39062.5200u 0 41666.8667u 0 41666.8867u 3.3 44270.8333u 3.3 44270.8533u 0)
vgateb_com0_v1 gateb_com0_v1 0 pwl(0.0000u 3.3 5208.5333u 3.3 5208.5533u 0 7812.5000u 0 7812.5200u 3.3 10416.8667u 3.3 10416.8867u 0 13020.8333u 0 13020.8533u 3.3 20833.5333u 3.3 20833.5533u 0 23437.5000u 0 23437.5200u 3.3 26041.8667u 3.3 26041.8867u 0 28645.8333u 0 28645.8533u 3.3 36458.5333u 3.3 36458.5533u 0 39062.5000u 0 39062.5200u 3.3 41666.8667u 3.3 41666.8867u 0 44270.8333u 0 44270.8533u 3.3)
xgate_com0_v2_n drive_com0 gate_com0_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_v2_p drive_com0 gateb_com0_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_v2 gate_com0_v2 0 pwl(0.0000u 0 7812.7000u 0 7812.7200u 3.3 10416.6667u 3.3 10416.6867u 0 13021.0333u 0 13021.0533u 3.3 15625.0000u 3.3 15625.0200u 0 23437.7000u 0 23437.7200u 3.3 26041.6667u 3.3 26041.6867u 0 28646.0333u 0 28646.0533u 3.3 31250.0000u 3.3 31250.0200u 0 39062.7000u 0 39062.7200u 3.3 41666.6667u 3.3 41666.6867u 0 44271.0333u 0 44271.0533u 3.3)
vgateb_com0_v2 gateb_com0_v2 0 pwl(0.0000u 3.3 7812.7000u 3.3 7812.7200u 0 10416.6667u 0 10416.6867u 3.3 13021.0333u 3.3 13021.0533u 0 15625.0000u 0 15625.0200u 3.3 23437.7000u 3.3 23437.7200u 0 26041.6667u 0 26041.6867u 3.3 28646.0333u 3.3 28646.0533u 0 31250.0000u 0 31250.0200u 3.3 39062.7000u 3.3 39062.7200u 0 41666.6667u 0 41666.6867u 3.3 44271.0333u 3.3 44271.0533u 0)
xgate_com0_vss_n drive_com0 gate_com0_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com0_vss_p drive_com0 gateb_com0_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com0_vss gate_com0_vss 0 pwl(0.0000u 0 2604.3667u 0 2604.3867u 3.3 5208.3333u 3.3 5208.3533u 0 18229.3667u 0 18229.3867u 3.3 20833.3333u 3.3 20833.3533u 0 33854.3667u 0 33854.3867u 3.3 36458.3333u 3.3 36458.3533u 0)
vgateb_com0_vss gateb_com0_vss 0 pwl(0.0000u 3.3 2604.3667u 3.3 2604.3867u 0 5208.3333u 0 5208.3533u 3.3 18229.3667u 3.3 18229.3867u 0 20833.3333u 0 20833.3533u 3.3 33854.3667u 3.3 33854.3867u 0 36458.3333u 0 36458.3533u 3.3)
xgate_com1_vlcd_n drive_com1 gate_com1_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_vlcd_p drive_com1 gateb_com1_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_vlcd gate_com1_vlcd 0 pwl(0.0000u 0 5208.5333u 0 5208.5533u 3.3 7812.5000u 3.3 7812.5200u 0 20833.5333u 0 20833.5533u 3.3 23437.5000u 3.3 23437.5200u 0 36458.5333u 0 36458.5533u 3.3 39062.5000u 3.3 39062.5200u 0)
vgateb_com1_vlcd gateb_com1_vlcd 0 pwl(0.0000u 3.3 5208.5333u 3.3 5208.5533u 0 7812.5000u 0 7812.5200u 3.3 20833.5333u 3.3 20833.5533u 0 23437.5000u 0 23437.5200u 3.3 36458.5333u 3.3 36458.5533u 0 39062.5000u 0 39062.5200u 3.3)
xgate_com1_v1_n drive_com1 gate_com1_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_v1_p drive_com1 gateb_com1_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_v1 gate_com1_v1 0 pwl(0.0000u 3.3 2604.1667u 3.3 2604.1867u 0 10416.8667u 0 10416.8867u 3.3 13020.8333u 3.3 13020.8533u 0 15625.2000u 0 15625.2200u 3.3 18229.1667u 3.3 18229.1867u 0 26041.8667u 0 26041.8867u 3.3 28645.8333u 3.3 28645.8533u 0 31250.2000u 0 31250.2200u 3.3 33854.1667u 3.3 33854.1867u 0 41666.8667u 0 41666.8867u 3.3 44270.8333u 3.3 44270.8533u 0)
vgateb_com1_v1 gateb_com1_v1 0 pwl(0.0000u 0 2604.1667u 0 2604.1867u 3.3 10416.8667u 3.3 10416.8867u 0 13020.8333u 0 13020.8533u 3.3 15625.2000u 3.3 15625.2200u 0 18229.1667u 0 18229.1867u 3.3 26041.8667u 3.3 26041.8867u 0 28645.8333u 0 28645.8533u 3.3 31250.2000u 3.3 31250.2200u 0 33854.1667u 0 33854.1867u 3.3 41666.8667u 3.3 41666.8867u 0 44270.8333u 0 44270.8533u 3.3)
xgate_com1_v2_n drive_com1 gate_com1_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_v2_p drive_com1 gateb_com1_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_v2 gate_com1_v2 0 pwl(0.0000u 0 2604.3667u 0 2604.3867u 3.3 5208.3333u 3.3 5208.3533u 0 13021.0333u 0 13021.0533u 3.3 15625.0000u 3.3 15625.0200u 0 18229.3667u 0 18229.3867u 3.3 20833.3333u 3.3 20833.3533u 0 28646.0333u 0 28646.0533u 3.3 31250.0000u 3.3 31250.0200u 0 33854.3667u 0 33854.3867u 3.3 36458.3333u 3.3 36458.3533u 0 44271.0333u 0 44271.0533u 3.3)
vgateb_com1_v2 gateb_com1_v2 0 pwl(0.0000u 3.3 2604.3667u 3.3 2604.3867u 0 5208.3333u 0 5208.3533u 3.3 13021.0333u 3.3 13021.0533u 0 15625.0000u 0 15625.0200u 3.3 18229.3667u 3.3 18229.3867u 0 20833.3333u 0 20833.3533u 3.3 28646.0333u 3.3 28646.0533u 0 31250.0000u 0 31250.0200u 3.3 33854.3667u 3.3 33854.3867u 0 36458.3333u 0 36458.3533u 3.3 44271.0333u 3.3 44271.0533u 0)
xgate_com1_vss_n drive_com1 gate_com1_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com1_vss_p drive_com1 gateb_com1_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com1_vss gate_com1_vss 0 pwl(0.0000u 0 7812.7000u 0 7812.7200u 3.3 10416.6667u 3.3 10416.6867u 0 23437.7000u 0 23437.7200u 3.3 26041.6667u 3.3 26041.6867u 0 39062.7000u 0 39062.7200u 3.3 41666.6667u 3.3 41666.6867u 0)
vgateb_com1_vss gateb_com1_vss 0 pwl(0.0000u 3.3 7812.7000u 3.3 7812.7200u 0 10416.6667u 0 10416.6867u 3.3 23437.7000u 3.3 23437.7200u 0 26041.6667u 0 26041.6867u 3.3 39062.7000u 3.3 39062.7200u 0 41666.6667u 0 41666.6867u 3.3)
xgate_com2_vlcd_n drive_com2 gate_com2_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_vlcd_p drive_com2 gateb_com2_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_vlcd gate_com2_vlcd 0 pwl(0.0000u 0 10416.8667u 0 10416.8867u 3.3 13020.8333u 3.3 13020.8533u 0 26041.8667u 0 26041.8867u 3.3 28645.8333u 3.3 28645.8533u 0 41666.8667u 0 41666.8867u 3.3 44270.8333u 3.3 44270.8533u 0)
vgateb_com2_vlcd gateb_com2_vlcd 0 pwl(0.0000u 3.3 10416.8667u 3.3 10416.8867u 0 13020.8333u 0 13020.8533u 3.3 26041.8667u 3.3 26041.8867u 0 28645.8333u 0 28645.8533u 3.3 41666.8667u 3.3 41666.8867u 0 44270.8333u 0 44270.8533u 3.3)
xgate_com2_v1_n drive_com2 gate_com2_v1 v1 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_v1_p drive_com2 gateb_com2_v1 v1 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_v1 gate_com2_v1 0 pwl(0.0000u 3.3 2604.1667u 3.3 2604.1867u 0 5208.5333u 0 5208.5533u 3.3 7812.5000u 3.3 7812.5200u 0 15625.2000u 0 15625.2200u 3.3 18229.1667u 3.3 18229.1867u 0 20833.5333u 0 20833.5533u 3.3 23437.5000u 3.3 23437.5200u 0 31250.2000u 0 31250.2200u 3.3 33854.1667u 3.3 33854.1867u 0 36458.5333u 0 36458.5533u 3.3 39062.5000u 3.3 39062.5200u 0)
vgateb_com2_v1 gateb_com2_v1 0 pwl(0.0000u 0 2604.1667u 0 2604.1867u 3.3 5208.5333u 3.3 5208.5533u 0 7812.5000u 0 7812.5200u 3.3 15625.2000u 3.3 15625.2200u 0 18229.1667u 0 18229.1867u 3.3 20833.5333u 3.3 20833.5533u 0 23437.5000u 0 23437.5200u 3.3 31250.2000u 3.3 31250.2200u 0 33854.1667u 0 33854.1867u 3.3 36458.5333u 3.3 36458.5533u 0 39062.5000u 0 39062.5200u 3.3)
xgate_com2_v2_n drive_com2 gate_com2_v2 v2 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_v2_p drive_com2 gateb_com2_v2 v2 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_v2 gate_com2_v2 0 pwl(0.0000u 0 2604.3667u 0 2604.3867u 3.3 5208.3333u 3.3 5208.3533u 0 7812.7000u 0 7812.7200u 3.3 10416.6667u 3.3 10416.6867u 0 18229.3667u 0 18229.3867u 3.3 20833.3333u 3.3 20833.3533u 0 23437.7000u 0 23437.7200u 3.3 26041.6667u 3.3 26041.6867u 0 33854.3667u 0 33854.3867u 3.3 36458.3333u 3.3 36458.3533u 0 39062.7000u 0 39062.7200u 3.3 41666.6667u 3.3 41666.6867u 0)
vgateb_com2_v2 gateb_com2_v2 0 pwl(0.0000u 3.3 2604.3667u 3.3 2604.3867u 0 5208.3333u 0 5208.3533u 3.3 7812.7000u 3.3 7812.7200u 0 10416.6667u 0 10416.6867u 3.3 18229.3667u 3.3 18229.3867u 0 20833.3333u 0 20833.3533u 3.3 23437.7000u 3.3 23437.7200u 0 26041.6667u 0 26041.6867u 3.3 33854.3667u 3.3 33854.3867u 0 36458.3333u 0 36458.3533u 3.3 39062.7000u 3.3 39062.7200u 0 41666.6667u 0 41666.6867u 3.3)
xgate_com2_vss_n drive_com2 gate_com2_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_com2_vss_p drive_com2 gateb_com2_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_com2_vss gate_com2_vss 0 pwl(0.0000u 0 13021.0333u 0 13021.0533u 3.3 15625.0000u 3.3 15625.0200u 0 28646.0333u 0 28646.0533u 3.3 31250.0000u 3.3 31250.0200u 0 44271.0333u 0 44271.0533u 3.3)
vgateb_com2_vss gateb_com2_vss 0 pwl(0.0000u 3.3 13021.0333u 3.3 13021.0533u 0 15625.0000u 0 15625.0200u 3.3 28646.0333u 3.3 28646.0533u 0 31250.0000u 0 31250.0200u 3.3 44271.0333u 3.3 44271.0533u 0)
xgate_seg_vlcd_n drive_seg gate_seg_vlcd vlcd 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_seg_vlcd_p drive_seg gateb_seg_vlcd vlcd vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_seg_vlcd gate_seg_vlcd 0 pwl(0.0000u 0 2604.3667u 0 2604.3867u 3.3 7812.5000u 3.3 7812.5200u 0 10416.8667u 0 10416.8867u 3.3 13020.8333u 3.3 13020.8533u 0 18229.3667u 0 18229.3867u 3.3 23437.5000u 3.3 23437.5200u 0 26041.8667u 0 26041.8867u 3.3 28645.8333u 3.3 28645.8533u 0 33854.3667u 0 33854.3867u 3.3 36458.3333u 3.3 36458.3533u 0 39062.7000u 0 39062.7200u 3.3 41666.6667u 3.3 41666.6867u 0 44271.0333u 0 44271.0533u 3.3)
vgateb_seg_vlcd gateb_seg_vlcd 0 pwl(0.0000u 3.3 2604.3667u 3.3 2604.3867u 0 7812.5000u 0 7812.5200u 3.3 10416.8667u 3.3 10416.8867u 0 13020.8333u 0 13020.8533u 3.3 18229.3667u 3.3 18229.3867u 0 23437.5000u 0 23437.5200u 3.3 26041.8667u 3.3 26041.8867u 0 28645.8333u 0 28645.8533u 3.3 33854.3667u 3.3 33854.3867u 0 36458.3333u 0 36458.3533u 3.3 39062.7000u 3.3 39062.7200u 0 41666.6667u 0 41666.6867u 3.3 44271.0333u 3.3 44271.0533u 0)
xgate_seg_vss_n drive_seg gate_seg_vss 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xgate_seg_vss_p drive_seg gateb_seg_vss 0 vlcd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
vgate_seg_vss gate_seg_vss 0 pwl(0.0000u 3.3 2604.1667u 3.3 2604.1867u 0 7812.7000u 0 7812.7200u 3.3 10416.6667u 3.3 10416.6867u 0 13021.0333u 0 13021.0533u 3.3 18229.1667u 3.3 18229.1867u 0 23437.7000u 0 23437.7200u 3.3 26041.6667u 3.3 26041.6867u 0 28646.0333u 0 28646.0533u 3.3 33854.1667u 3.3 33854.1867u 0 36458.5333u 0 36458.5533u 3.3 39062.5000u 3.3 39062.5200u 0 41666.8667u 0 41666.8867u 3.3 44270.8333u 3.3 44270.8533u 0)
vgateb_seg_vss gateb_seg_vss 0 pwl(0.0000u 0 2604.1667u 0 2604.1867u 3.3 7812.7000u 3.3 7812.7200u 0 10416.6667u 0 10416.6867u 3.3 13021.0333u 3.3 13021.0533u 0 18229.1667u 0 18229.1867u 3.3 23437.7000u 3.3 23437.7200u 0 26041.6667u 0 26041.6867u 3.3 28646.0333u 3.3 28646.0533u 0 33854.1667u 0 33854.1867u 3.3 36458.5333u 3.3 36458.5533u 0 39062.5000u 0 39062.5200u 3.3 41666.8667u 3.3 41666.8867u 0 44270.8333u 0 44270.8533u 3.3)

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
    * theoretical ratio of abbuf.lcd for N = 3, a = 2
    let ratio_theory = 1.732051
    let ratio_err_pct = 100*abs(ratio/ratio_theory - 1)
    print von_rms voff_rms ratio ratio_theory
    print ratio_err_pct
  end

  * each level's deviation from its ideal tap over the last quarter of every half-slot
  let dev_v1 = 1e3*abs(v(v1) - 0.500000*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 17578.125e-6)*(time le 18229.167e-6)
  let mask = mask + (time ge 22786.458e-6)*(time le 23437.500e-6)
  let mask = mask + (time ge 27994.792e-6)*(time le 28645.833e-6)
  if vecmax(mask) le 0
    echo "Error: v1_connected_mv not measured, no time point lies in its windows"
  else
    let v1_connected_mv = vecmax(dev_v1*mask)
    print v1_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 20182.292e-6)*(time le 20833.333e-6)
  let mask = mask + (time ge 25390.625e-6)*(time le 26041.667e-6)
  let mask = mask + (time ge 30598.958e-6)*(time le 31250.000e-6)
  if vecmax(mask) le 0
    echo "Error: v1_released_mv not measured, no time point lies in its windows"
  else
    let v1_released_mv = vecmax(dev_v1*mask)
    print v1_released_mv
  end
  let dev_v2 = 1e3*abs(v(v2) - 0.500000*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 20182.292e-6)*(time le 20833.333e-6)
  let mask = mask + (time ge 25390.625e-6)*(time le 26041.667e-6)
  let mask = mask + (time ge 30598.958e-6)*(time le 31250.000e-6)
  if vecmax(mask) le 0
    echo "Error: v2_connected_mv not measured, no time point lies in its windows"
  else
    let v2_connected_mv = vecmax(dev_v2*mask)
    print v2_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 17578.125e-6)*(time le 18229.167e-6)
  let mask = mask + (time ge 22786.458e-6)*(time le 23437.500e-6)
  let mask = mask + (time ge 27994.792e-6)*(time le 28645.833e-6)
  if vecmax(mask) le 0
    echo "Error: v2_released_mv not measured, no time point lies in its windows"
  else
    let v2_released_mv = vecmax(dev_v2*mask)
    print v2_released_mv
  end
  let dev_v1 = 1e3*abs(v(v1) - 0.500000*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 33203.125e-6)*(time le 33854.167e-6)
  let mask = mask + (time ge 38411.458e-6)*(time le 39062.500e-6)
  let mask = mask + (time ge 43619.792e-6)*(time le 44270.833e-6)
  if vecmax(mask) le 0
    echo "Error: lit_v1_connected_mv not measured, no time point lies in its windows"
  else
    let lit_v1_connected_mv = vecmax(dev_v1*mask)
    print lit_v1_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 35807.292e-6)*(time le 36458.333e-6)
  let mask = mask + (time ge 41015.625e-6)*(time le 41666.667e-6)
  let mask = mask + (time ge 46223.958e-6)*(time le 46875.000e-6)
  if vecmax(mask) le 0
    echo "Error: lit_v1_released_mv not measured, no time point lies in its windows"
  else
    let lit_v1_released_mv = vecmax(dev_v1*mask)
    print lit_v1_released_mv
  end
  let dev_v2 = 1e3*abs(v(v2) - 0.500000*v(vlcd))
  let mask = 0*time
  let mask = mask + (time ge 35807.292e-6)*(time le 36458.333e-6)
  let mask = mask + (time ge 41015.625e-6)*(time le 41666.667e-6)
  let mask = mask + (time ge 46223.958e-6)*(time le 46875.000e-6)
  if vecmax(mask) le 0
    echo "Error: lit_v2_connected_mv not measured, no time point lies in its windows"
  else
    let lit_v2_connected_mv = vecmax(dev_v2*mask)
    print lit_v2_connected_mv
  end
  let mask = 0*time
  let mask = mask + (time ge 33203.125e-6)*(time le 33854.167e-6)
  let mask = mask + (time ge 38411.458e-6)*(time le 39062.500e-6)
  let mask = mask + (time ge 43619.792e-6)*(time le 44270.833e-6)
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
