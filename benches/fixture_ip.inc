* ---------------------------------------------------------------------------
* fixture_ip.inc  reference, trim pins, mixer loads and the amplifier
* ---------------------------------------------------------------------------
* Everything of the fixture that sits on the IP's own pins: node 0 is the
* IP's vss, node vdd its supply pin. fixture.inc puts the supply source
* there; the package bench puts it behind the bond wires.

* trim code bits
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

* mode pins: static levels from the chip's logic through a driver's resistance
* pin_en = 1: on; pin_lg = 1: low gain. Decks change them by alterparam.
.param pin_en=1 pin_lg=0
Een end 0 vdd 0 {pin_en}
Elg lgd 0 vdd 0 {pin_lg}
Ren end en 1k
Rlg lgd lg 1k

* reference current
Iref vdd iref DC 100u PWL(0 {start*100u} {tup} 100u)

* static trim levels through a driver's resistance
Et0 t0d 0 vdd 0 {bit0}
Et1 t1d 0 vdd 0 {bit1}
Et2 t2d 0 vdd 0 {bit2}
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k

* passive mixer input, 250 fF a side
XCmixp mixp 0 cap_cmim w=12.9u l=12.9u
XCmixn mixn 0 cap_cmim w=12.9u l=12.9u

* amplifier
.include cells/duclna.spice
Xdut rfin_p rfin_n mixp mixn iref t0 t1 t2 en lg vdd 0 duclna kload={kload}
