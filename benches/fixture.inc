* ---------------------------------------------------------------------------
* fixture.inc  supply, reference, trim pins, mixer loads and the amplifier
* ---------------------------------------------------------------------------
* Every deck defines code, kload, tup and start before including this file.
* start = 1 begins a transient already powered; start = 0 ramps from zero.

* supply on the IP's pins
Vdd vdd 0 DC {vdd} PWL(0 {start*vdd} {tup} {vdd})

.include benches/fixture_ip.inc
