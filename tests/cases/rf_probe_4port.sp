* ---------------------------------------------------------------------------
* rf_probe_4port.sp  known 4-port for the wrdata reader
* ---------------------------------------------------------------------------
* ports: 1 in_p, 2 in_n, 3 out_p, 4 out_n, 50 ohm
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
V4 p4 0 dc 0 ac 0 portnum 4 z0 50
* identical lines
Rline1 p1 p3 20
Rline2 p2 p4 20
Cout1 p3 0 1p
Cout2 p4 0 1p
* differential only: shunt and forward gain
Racross p1 p2 200
Gforward1 0 p3 p1 p2 10m
Gforward2 0 p4 p2 p1 10m
.control
set num_threads=1
sp lin 5 1e9 9e9
wrdata rf_probe_4port.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
