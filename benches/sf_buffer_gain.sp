sf_buffer_gain: the buffer alone, from the tank's source resistance into 250 fF
* ---------------------------------------------------------------------------
* sf_buffer_gain.sp  gain of the buffer block alone at 2.44 GHz
* ---------------------------------------------------------------------------
* The tank drives the followers' gates through its own real part: 272 ohm a
* side at resonance (buffer_source_ohm at tt in doc/model.md, half of Re Z of
* the high-gain tank across outp - outn; 245-296 ohm over the corners). The
* source sits on vdd, where the load's centre tap holds the tank. ibsf takes
* the bias block's 400 uA, en is high, and each output carries the mixer's
* 250 fF (cap_cmim, as in the amplifier's fixture) and the top level's 10 fF
* of wire. gain_db is the model's b1: mixer over tank, the differential
* voltage on mixp - mixn over that on outp - outn, where the followers' input
* loads the source; source_gain_db is mixer over the source's open voltage.

.param rtank=272
Vdd   vdd 0 DC {vdd}
Ibsf  vdd ibsf DC 400u
Ven   en  0 DC {vdd}

Vsig  sig 0 DC 0 AC 1
Esp   srcp vdd sig 0 0.5
Esn   srcn vdd sig 0 -0.5
Rsp   srcp outp {rtank}
Rsn   srcn outn {rtank}

xdut  outp outn mixp mixn ibsf en vdd 0 sf_buffer

XCmixp mixp 0 cap_cmim w=12.9u l=12.9u
XCmixn mixn 0 cap_cmim w=12.9u l=12.9u
XCwmp  mixp 0 cparasitic c=10f
XCwmn  mixn 0 cparasitic c=10f

.control
set num_threads=1
op
let v_mix = v(mixp)
let v_ibsf = v(ibsf)
let i_vdd = -i(Vdd)
set mix_text = "$&v_mix"
set ibsf_text = "$&v_ibsf"
set ivdd_text = "$&i_vdd"
ac lin 1 2.44g 2.44g
let gain = mag((v(mixp) - v(mixn)) / (v(outp) - v(outn)))
let src = mag(v(mixp) - v(mixn))
let gain_db = db(gain)
let source_gain_db = db(src)
set gain_text = "$&gain"
set gain_db_text = "$&gain_db"
set source_text = "$&source_gain_db"
echo "gain = $gain_text"
echo "gain_db = $gain_db_text"
echo "source_gain_db = $source_text"
echo "mix_dc_v = $mix_text"
echo "ibsf_v = $ibsf_text"
echo "idd_a = $ivdd_text"
.endc
.end
