# duclna design failures

Each note gives what failed, its cause and the fix. They are in the order met.

## 1. Load tank resonated at 5.5 GHz
The first tank, built with a hand-made centre-tapped load, peaked at 5.5 GHz instead of near
2.4 GHz. Cause: the second half-winding was written from the far end to the centre tap, so the
coupling subtracted and the differential inductance was 2 La (1 - k) instead of 2 La (1 + k).
Fix: both halves are oriented along the differential current (p to centre tap, centre tap to n),
as the generated load model does; its AC test compares the differential impedance with the fit at
k = 0.6 and 0.3.

## 2. Noise figure 0.5 dB high from the RF transistor model
With each input device as one instance of 28 fingers, the noise figure at tt read 2.75 dB. Cause:
the kit's RF model adds about 41 ohm of gate resistance per instance whatever its width or finger
count (docs/kit-noise.md), which alone adds about 0.8 to F - 1 against a 50 ohm half source.
Fix: each input device is four instances of 7 fingers in parallel (about 10 ohm); the noise
figure at tt fell to about 2.2 dB.

## 3. Inductor fit stalled
The first fitter located the Q peak with a scalar maximiser, too coarse for the fit's Jacobian, and
the least-squares fit stopped far from the table. Fix: the peak is found as the zero of a central
difference of Q.

## 4. Generated model left unreadable to others
The fitter wrote the model through a temporary file that kept mode 0600. Fix: the mode is set from
the umask before the rename.

## 5. Measure results read as figures
In the kick bench, `meas` results (printed as "name = value" with extra fields) were read by the
sign-off as figures, once per run of the loop. Fix: windows are taken by vector slicing on a
linearized grid, and every figure is echoed once after the loop; tests/test_benches.py forbids
`meas` and `print` in the decks and figures printed inside loops.
