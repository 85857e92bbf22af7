# Kit noise check

Every noisy kit device that duclna uses was run alone in `.noise` and compared with its textbook
noise: 4kT gamma gm for the MOS drain, 4kT Re(Z) for the poly resistor. All of them make noise.
The RF model of the MOS also adds a gate resistance of about 41 ohm per instance, whatever the
width or finger count; its noise is correct, but it is large for this design (see the end).

## Run

```
cd benches/checks && ngspice -b device_noise.sp
```

The deck loads the kit's libraries and OSDI files itself through `$PDK_ROOT` (no `.spiceinit` is
needed; the kit's `.spiceinit` names `$PDK`, which must then be `ihp-sg13g2`). It writes no files.
Conditions: mos_tt, res_typ, 27 C (4kT = 1.6576e-20 J), Vgs 0.6251 V, Vds 0.5 V, each drain
held by a 0 V source whose current a 1 ohm transresistance turns into the `.noise` output, so
the output is the short-circuit drain noise current. Figures below are at 2.44 GHz from that run
(ngspice 45).

## MOS: sg13_lv_nmos w=98u l=0.13u ng=28

| quantity | rfmode=0 | rfmode=1 |
|---|---|---|
| Id | 2.80 mA | 2.80 mA |
| gm (.op; .ac at 2.44 GHz) | 25.90 mS; 25.92 mS | 25.90 mS; 25.88 mS |
| channel Sid from .op (`sid`) | 3.42e-22 A^2/Hz, gamma 0.80 | same |
| drain noise in .noise, total | 3.56e-22 A^2/Hz, gamma 0.83 | 9.72e-22 A^2/Hz, gamma 2.26 |
| of which channel (`idid`) | 2.78e-22 | 2.78e-22 |
| of which induced gate, correlated (`igig`) | 0.64e-22 | 0.64e-22 |
| of which gate resistance (`rgate`) | none | 4.58e-22 |
| of which substrate network (`rbulk`, `rwell`) | none | 1.69e-22 |
| gate resistance (.op `rg`) | none | 41.3 ohm |
| input resistance Re(1/Y11), 0.1 and 2.44 GHz | 1.07, 1.02 ohm | 42.3, 42.2 ohm |
| Cgg from .ac, Im(Y11)/w at 2.44 GHz | 123 fF | 126 fF |
| Cgg from .op (`cgg`) | 38.9 fF | 8.7 fF |

gamma is the drain noise over 4kT gm (.op gm). Channel plus induced-gate parts give the .op Sid
exactly (2.78e-22 + 0.64e-22 = 3.42e-22). The gate-resistance part is 4kT rg gm^2 to within 0.2%.
Flicker noise is under 1% of the total at 2.44 GHz and adds about 17% at 100 MHz.

The gate resistance barely follows the geometry: rg is 42.1 ohm at ng=14 and 41.1 ohm at ng=56
(w=98u), and 45.2 ohm for one of four w=24.5u ng=7 instances. Four such instances in parallel
(same total width and current) give 11.8 ohm input resistance and 5.17e-22 A^2/Hz of drain noise
(gamma 1.20) instead of 42.2 ohm and 9.72e-22.

The .op `cgg` of PSP leaves out the overlap capacitances, and with rfmode=1 also the channel charge
held in the non-quasi-static nodes: it cannot stand for the gate capacitance. Compare Cgg from .ac
(Im(Y11)/w), as the table does, for instance between schematic and extracted input devices.

## Poly resistor: rppd w=1u l=10u b=0

| quantity | 27 C | 105 C |
|---|---|---|
| Re(Z) at 0.1 / 2.44 GHz | 2639.2 / 2636.6 ohm | 2674.3 / 2671.6 ohm |
| noise voltage in .noise at 2.44 GHz | 4.370e-17 V^2/Hz | 5.579e-17 V^2/Hz |
| ratio to 4kT Re(Z) at 0.1, 1.27, 2.44 GHz | 1.000001 | 1.000001 |

The circuit temperature (`option temp=105`) reaches the resistor's noise.

## What this means for duclna

The RF model's gate resistance sits in series with the gate, ahead of the device. Against the
50 ohm half source it alone adds about rg/Rs = 41/50 = 0.8 to F - 1. That is about four times the
whole input-loop budget (0.22). It also adds 42 ohm to the loop resistance of the input match,
beside 10 ohm from Lg at Q = 10, against the 50 ohm target. Splitting M1 into several rfmode=1
instances in parallel (several RF cells in the layout) divides it by about the count.

The input pair now uses four such instances a side (cells/lna_pair.spice); the noise figure at
tt fell by about 0.5 dB (design failures, note 2).
