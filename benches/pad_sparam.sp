* duclna pad sweep, match: a capacitance from each input pin to vss
* ---------------------------------------------------------------------------
* pad_sparam.sp  S11 with the pad and its ESD devices, outside CI (make pad-sweep)
* ---------------------------------------------------------------------------
* The ports, their coupling and the trim search are sparam.sp's. Cpadp and
* Cpadn stand for the pad and its ESD devices on a chip: ideal capacitors,
* cpad_ff a side, stepped 0 to 300 fF by 25 fF (13 steps, a fixed list).
* At each step the search trims with the pad on, as the chip is trimmed, then
* high gain and low gain at that code write sparam_cN.dat and sparam_low_cN.dat
* (N in fF); benches/pad_post.py reads them and prints the figures.
.param code=4 kload=0.6 tup=1n start=1 ports=1 cpad_ff=0
.include benches/fixture.inc

* the pad, one a side
Cpadp rfin_p 0 {cpad_ff * 1e-15}
Cpadn rfin_n 0 {cpad_ff * 1e-15}

* ports: inputs direct (Cb blocks dc inside), outputs through 1 nF
Vp1 rfin_p 0 DC 0 AC 1 portnum 1 z0 50
Vp2 rfin_n 0 DC 0 AC 1 180 portnum 2 z0 50
Vp3 po3 0 DC 0 portnum 3 z0 50
Vp4 po4 0 DC 0 portnum 4 z0 50
XCc3 po3 pc3 cap_cmim w=820u l=820u
XCc4 po4 pc4 cap_cmim w=820u l=820u

* output ports' switch, as in sparam.sp: ports = 0 takes them out for the trim search
Rsw3 pc3 mixp r={1m + (1 - ports) * 1T}
Rsw4 pc4 mixn r={1m + (1 - ports) * 1T}

.control
set num_threads=1

let pad_caps = vector(13) * 25
let pad_k = 0
while pad_k < 13
  let pad_c = pad_caps[pad_k]
  set pad_name = "$&pad_c"
  alterparam cpad_ff = $&pad_c

  * trim search on the mixer loads alone, then the ports in at the chosen code
  alterparam ports = 0
  alterparam pin_lg = 0
  .include benches/trim_select.inc
  alterparam ports = 1
  reset
  echo "pad step: cpad $pad_name fF a side, trim code $&trim_code"

  * high gain, then low gain at the same code
  sp lin 991 0.1e9 10e9
  set pad_file = sparam_c{$pad_name}.dat
  wrdata $pad_file S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  destroy
  alterparam pin_lg = 1
  reset
  sp lin 991 0.1e9 10e9
  set pad_file = sparam_low_c{$pad_name}.dat
  wrdata $pad_file S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  destroy
  setplot const
  let pad_k = pad_k + 1
end

* the code at the last step, which the deck leaves applied; each step's code is in the log
echo "trim_code = $&trim_code"
.endc
.end
