decap_z: the decoupling's impedance at 0.9 and 2.44 GHz
* ---------------------------------------------------------------------------
* decap_z.sp  impedance of the decoupling block alone, vdd to vss
* ---------------------------------------------------------------------------
* A 1 A AC current into vdd reads the block's impedance as v(vdd). 0.9 GHz is
* where the package's 1.5 nH of bond wire resonates with the caps; 2.44 GHz is
* the band; the row takes the largest magnitude from one to the other. The supply sits at vdd through 1 Gohm (the caps and the rppd take
* their bias from it); the damping's real part is printed beside the magnitude.

Vsupply supply 0 DC {vdd}
Rsupply supply vdd 1g
Iz      0 vdd DC 0 AC 1
xdut    vdd 0 decap

.control
set num_threads=1
* 0.9 to 2.44 GHz in 10 MHz steps: the ends, and the largest between them
ac lin 155 0.9g 2.44g
let z = mag(v(vdd))
let r = real(v(vdd))
let last = length(z) - 1
let z_low = z[0]
let r_low = r[0]
let z_band = z[last]
let r_band = r[last]
let z_max = vecmax(z)
set z_low_text = "$&z_low"
set r_low_text = "$&r_low"
set z_band_text = "$&z_band"
set r_band_text = "$&r_band"
set z_max_text = "$&z_max"
echo "z_09_ohm = $z_low_text"
echo "r_09_ohm = $r_low_text"
echo "z_244_ohm = $z_band_text"
echo "r_244_ohm = $r_band_text"
echo "z_max_ohm = $z_max_text"
.endc
.end
