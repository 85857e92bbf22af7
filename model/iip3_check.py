# ---------------------------------------------------------------------------
# iip3_check.py  transistors' two-tone intercept beside the model's, both modes
# ---------------------------------------------------------------------------
"""Run by hand, outside CI (`make iip3-check`): in each gain mode, a two-tone
transient of the whole circuit at the tones and level of the model's IIP3
run in that mode, at the trim code of both (the high-gain search's), read at
the mixer load like the model's. Takes the folder of a run of the model bench
(header.spice, cells.spice and figures.txt, as signoff leaves them) and works
in it; SPICE_USERINIT_DIR must name the run's spice folder, whose .spiceinit
loads the kit's device models. Exits non-zero when a simulation fails or a
figure is missing.
"""

import os
import sys
from pathlib import Path

import bench
import rf
import tones

DECK = """\
* duclna model check: whole circuit, two tones at the model's IIP3 level, pin_lg = {lg}
{preamble}.param code={code} kload=0.6 tup=1n start=1 amplitude={amplitude:.6g}
.include {root}/benches/fixture.inc
{port}
.control
set num_threads=1
alterparam pin_lg = {lg}
reset
save v(vs) v(mixp) v(mixn)
tran 5p {stop:.6g} 0 5p
linearize v(vs) v(mixp) v(mixn)
let incident = v(vs) / 2
let mixer = v(mixp) - v(mixn)
wrdata whole_tones{mode}.dat incident mixer
.endc
.end
"""


def main(folder):
    folder = Path(folder).resolve()
    if not (Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit").is_file():
        raise bench.BenchError("iip3_check: SPICE_USERINIT_DIR names no folder with a .spiceinit")
    names = ["trim_code"]
    for mode in bench.MODES:
        names += [f"iip3_tone{mode}_dbm", f"iip3_lower{mode}_dbm", f"iip3_upper{mode}_dbm", f"iip3{mode}_dbm"]
    model = rf.figures((folder / "figures.txt").read_text(), names, "iip3_check: figures.txt")
    preamble = bench.PREAMBLE.format(header=folder / "header.spice", netlist=folder / "cells.spice")
    jobs = [(f"whole_tones{mode}",
             DECK.format(preamble=preamble, root=bench.ROOT, code=int(model["trim_code"]),
                         lg=bench.PIN_LG[mode], mode=mode,
                         amplitude=2 * tones.peak_of_dbm(model[f"iip3_tone{mode}_dbm"]),
                         port=bench.TWO_TONE_PORT, stop=bench.SETTLE + bench.WINDOW + 1e-9))
            for mode in bench.MODES]
    bench.simulate(folder, jobs)
    for mode in bench.MODES:
        tone_dbm = model[f"iip3_tone{mode}_dbm"]
        times, (incident, mixer) = bench.waves(folder / f"whole_tones{mode}.dat", 2)
        times, incident, mixer = bench.window(times, incident, mixer)
        drive = abs(tones.phasor(times, incident, bench.TONES[0]))
        fundamentals = [tones.phasor(times, mixer, f) for f in bench.TONES]
        products = [tones.phasor(times, mixer, f) for f in bench.PRODUCTS]
        lower = tones.iip3_dbm(tone_dbm, fundamentals[0], products[0])
        upper = tones.iip3_dbm(tone_dbm, fundamentals[1], products[1])
        print(f"tone{mode}_dbm = {tone_dbm:.6g}")
        print(f"tone_read{mode}_dbm = {tones.dbm(drive):.6g}")
        print(f"iip3_lower_transistor{mode}_dbm = {lower:.6g}")
        print(f"iip3_upper_transistor{mode}_dbm = {upper:.6g}")
        print(f"iip3_transistor{mode}_dbm = {min(lower, upper):.6g}")
        print(f"iip3_lower_model{mode}_dbm = {model[f'iip3_lower{mode}_dbm']:.6g}")
        print(f"iip3_upper_model{mode}_dbm = {model[f'iip3_upper{mode}_dbm']:.6g}")
        print(f"iip3_model{mode}_dbm = {model[f'iip3{mode}_dbm']:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: iip3_check.py FOLDER_OF_A_MODEL_BENCH_RUN")
    try:
        main(sys.argv[1])
    except (OSError, ValueError, bench.BenchError) as error:
        sys.exit(str(error))
