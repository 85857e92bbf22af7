* duclna package s-parameter bench: stability with bond wires in the supplies
* ---------------------------------------------------------------------------
* sparam_pkg.sp  mixed-mode stability through the package
* ---------------------------------------------------------------------------
* Package model: the supply source stands on the board's ground (node board);
* 1 nH of bond wire runs from it to the IP's vdd, 0.5 nH from the IP's vss to
* the board's ground, both lossless (undamped, the worse case). The input ports
* return to the board's ground, where the balun is. The mixer loads and the
* output ports beside them sit on the IP's vss: the mixer is on the die and
* takes its input against that vss. Node 0 is the IP's vss, as in
* fixture_ip.inc; the core's and the load inductor's substrate return there.
.param code=4 kload=0.6 tup=1n start=1 pkg=1 ports=1
.include benches/fixture_ip.inc

* supply behind the package; pkg = 0 shorts the bond wires
Vdd vdd_board board DC {vdd}
Lpkg_vdd vdd_board vdd {pkg*1n}
Lpkg_vss 0 board {pkg*0.5n}

* ports: inputs direct (Cb blocks dc inside), outputs through 1 nF
Vp1 rfin_p board DC 0 AC 1 portnum 1 z0 50
Vp2 rfin_n board DC 0 AC 1 180 portnum 2 z0 50
Vp3 po3 0 DC 0 portnum 3 z0 50
Vp4 po4 0 DC 0 portnum 4 z0 50
XCc3 po3 pc3 cap_cmim w=820u l=820u
XCc4 po4 pc4 cap_cmim w=820u l=820u

* output ports' switch, as in the sparam bench: ports = 0 takes them out
Rsw3 pc3 mixp r={1m + (1 - ports) * 1T}
Rsw4 pc4 mixn r={1m + (1 - ports) * 1T}

.control
set num_threads=1

* trim search on the mixer load alone, as the other benches see the amplifier
alterparam pkg = 0
alterparam ports = 0
.include benches/trim_select.inc
echo "trim_code = $&trim_code"

* s-parameters through the package, coupling 0.6 and then 0.3
alterparam pkg = 1
alterparam ports = 1
reset
sp lin 991 0.1e9 10e9
wrdata sparam_pkg.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alterparam kload = 0.3
reset
sp lin 991 0.1e9 10e9
wrdata sparam_pkg_k03.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
