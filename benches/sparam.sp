* duclna s-parameter bench: match and stability, ports beside the mixer loads
* ---------------------------------------------------------------------------
* sparam.sp  mixed-mode match and stability
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=1n start=1 ports=1
.include benches/fixture.inc

* ports: inputs direct (Cb blocks dc inside), outputs through 1 nF
Vp1 rfin_p 0 DC 0 AC 1 portnum 1 z0 50
Vp2 rfin_n 0 DC 0 AC 1 180 portnum 2 z0 50
Vp3 po3 0 DC 0 portnum 3 z0 50
Vp4 po4 0 DC 0 portnum 4 z0 50
XCc3 po3 pc3 cap_cmim w=820u l=820u
XCc4 po4 pc4 cap_cmim w=820u l=820u

* output ports' switch
* ports = 1: 1 mohm, the ports in; ports = 0: 1 Tohm, the ports out. The trim
* search runs with the ports out (alterparam ports = 0 before it, whose reset
* applies it), so that it sees the mixer loads alone as every other bench does;
* alterparam ports = 1 and reset put them back at the chosen code. A deck with
* output ports takes the same switch.
Rsw3 pc3 mixp r={1m + (1 - ports) * 1T}
Rsw4 pc4 mixn r={1m + (1 - ports) * 1T}

.control
set num_threads=1

* trim search on the mixer loads alone, then the ports in at the chosen code
alterparam ports = 0
.include benches/trim_select.inc
alterparam ports = 1
reset

* supply current with the ports connected
op
let i_supply = -i(Vdd) * 1000
echo "trim_code = $&trim_code"
echo "i_supply_ma = $&i_supply"

* s-parameters, coupling 0.6 and then 0.3, then low gain at 0.6
sp lin 991 0.1e9 10e9
wrdata sparam.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alterparam kload = 0.3
reset
sp lin 991 0.1e9 10e9
wrdata sparam_k03.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* low gain at the same code, coupling 0.6
alterparam kload = 0.6
alterparam pin_lg = 1
reset
sp lin 991 0.1e9 10e9
wrdata sparam_low.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
