# ---------------------------------------------------------------------------
# iip3_check.py  transistors' two-tone intercept beside the model's
# ---------------------------------------------------------------------------
"""Run by hand, outside CI (`make iip3-check`): a two-tone transient of the
whole circuit at the tones, level and trim code of the model's IIP3 run, read
at the mixer load like the model's. Takes the folder of a run of the model
bench (header.spice, cells.spice and figures.txt, as signoff leaves them) and
works in it; SPICE_USERINIT_DIR must name the run's spice folder, whose
.spiceinit loads the kit's device models. Exits non-zero when the simulation
fails or a figure is missing.
"""

import os
import sys
from pathlib import Path

import bench
import rf
import tones

DECK = """\
* duclna model check: whole circuit, two tones at the model's IIP3 level
{preamble}.param code={code} kload=0.6 tup=1n start=1 amplitude={amplitude:.6g}
.include {root}/benches/fixture.inc
{port}
.control
set num_threads=1
save v(vs) v(mixp) v(mixn)
tran 5p {stop:.6g} 0 5p
linearize v(vs) v(mixp) v(mixn)
let incident = v(vs) / 2
let mixer = v(mixp) - v(mixn)
wrdata whole_tones.dat incident mixer
.endc
.end
"""


def main(folder):
    folder = Path(folder).resolve()
    if not (Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit").is_file():
        raise bench.BenchError("iip3_check: SPICE_USERINIT_DIR names no folder with a .spiceinit")
    model = rf.figures((folder / "figures.txt").read_text(),
                       ("trim_code", "iip3_tone_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"),
                       "iip3_check: figures.txt")
    tone_dbm = model["iip3_tone_dbm"]
    preamble = bench.PREAMBLE.format(header=folder / "header.spice", netlist=folder / "cells.spice")
    text = DECK.format(preamble=preamble, root=bench.ROOT, code=int(model["trim_code"]),
                       amplitude=2 * tones.peak_of_dbm(tone_dbm), port=bench.TWO_TONE_PORT,
                       stop=bench.SETTLE + bench.WINDOW + 1e-9)
    bench.simulate(folder, [("whole_tones", text)])
    times, (incident, mixer) = bench.waves(folder / "whole_tones.dat", 2)
    times, incident, mixer = bench.window(times, incident, mixer)
    drive = abs(tones.phasor(times, incident, bench.TONES[0]))
    fundamentals = [tones.phasor(times, mixer, f) for f in bench.TONES]
    products = [tones.phasor(times, mixer, f) for f in bench.PRODUCTS]
    low = tones.iip3_dbm(tone_dbm, fundamentals[0], products[0])
    high = tones.iip3_dbm(tone_dbm, fundamentals[1], products[1])
    print(f"tone_dbm = {tone_dbm:.6g}")
    print(f"tone_read_dbm = {tones.dbm(drive):.6g}")
    print(f"iip3_low_transistor_dbm = {low:.6g}")
    print(f"iip3_high_transistor_dbm = {high:.6g}")
    print(f"iip3_transistor_dbm = {min(low, high):.6g}")
    print(f"iip3_low_model_dbm = {model['iip3_low_dbm']:.6g}")
    print(f"iip3_high_model_dbm = {model['iip3_high_dbm']:.6g}")
    print(f"iip3_model_dbm = {model['iip3_dbm']:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: iip3_check.py FOLDER_OF_A_MODEL_BENCH_RUN")
    try:
        main(sys.argv[1])
    except (OSError, ValueError, bench.BenchError) as error:
        sys.exit(str(error))
