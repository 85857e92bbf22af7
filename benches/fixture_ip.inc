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

* mode pins: levels from the chip's logic through a driver's resistance
* pin_en = 1: on; pin_lg = 1: low gain. Decks change them by alterparam.
* The drivers are ideal sources: their current passes through no supply.
.param pin_en=1 pin_lg=0

* en's edge and the reference's supply. The defaults hold en at pin_en and
* feed Iref from vdd, rising with it: every bench's circuit but off's and
* wake's.
*   ten >= 0: en starts at 1 - pin_en and steps to pin_en at ten (after tup), a
*     real edge of tedge from the chip's logic, and the 100 uA steps with it
*     (design review P1). DC analyses (the trim search's .ac) see en on.
*   iref_chip = 1: Iref comes from the chip's own supply, Vchip, which ramps
*     as Vdd does, so that Vdd's current leaves it out (off.sp).
* A deck sets these after including the fixture: ngspice keeps a parameter's
* last definition, and .if reads it.
.param ten=-1 tedge=100p iref_chip=0
.if (ten < 0)
Een end 0 vdd 0 {pin_en}
.else
Vsw sw 0 DC 1 PWL(0 {1-pin_en} {ten} {1-pin_en} {ten+tedge} {pin_en})
Ben end 0 V = v(vdd) * v(sw)
.endif
Elg lgd 0 vdd 0 {pin_lg}
Ren end en 1k
Rlg lgd lg 1k

* reference current, 100 uA from the chip
.if (iref_chip == 1)
Vchip chip 0 DC {vdd} PWL(0 {start*vdd} {tup} {vdd})
.if (ten < 0)
Iref chip iref DC 100u PWL(0 {start*100u} {tup} 100u)
.else
Iref chip iref DC 100u PWL(0 {start*100u*(1-pin_en)} {tup} {100u*(1-pin_en)} {ten} {100u*(1-pin_en)} {ten+tedge} {100u*pin_en})
.endif
.else
.if (ten < 0)
Iref vdd iref DC 100u PWL(0 {start*100u} {tup} 100u)
.else
Iref vdd iref DC 100u PWL(0 {start*100u*(1-pin_en)} {tup} {100u*(1-pin_en)} {ten} {100u*(1-pin_en)} {ten+tedge} {100u*pin_en})
.endif
.endif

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
