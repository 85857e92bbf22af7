# ---------------------------------------------------------------------------
# bench.py  model parameters from block benches, model against transistors
# ---------------------------------------------------------------------------
"""Command bench `model`, at the corner that signoff gives: the model's
parameters from block benches on transistors (through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), its parameters file in $SIGNOFF_DIR, and the model run in
Icarus beside the whole circuit's .ac gain. Exits non-zero when a simulation
fails or a figure cannot be read.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import parameters  # noqa: E402
import rf  # noqa: E402
import tones  # noqa: E402

BOLTZMANN = 1.380649e-23
CODES = range(8)
TONES = (2.43e9, 2.45e9)
PRODUCTS = (2.41e9, 2.47e9)                     # 2 f1 - f2 and 2 f2 - f1
CENTRE = 2.44e9
BAND = np.arange(2.400e9, 2.4801e9, 5e6)        # the model's single tones
SETTLE = 6e-9                                    # tank and input loop, Q/(pi f) near 1 ns
WINDOW = 50e-9                                   # one period of the 20 MHz spacing
TANK_SWING = 0.5                                 # first two-tone peak at the tank, V a side
COMPRESSION_MIN = 1.0                            # percent, well above reltol
COMPRESSION_MAX = 6.0                            # percent, kept near the cubic's onset
COMPRESSION_AIM = 2.5                            # percent, for the tries after the first
STAGE_RETRIES   = 3                              # input-stage two-tone runs after the first
BUFFER_TONES = 0.30 * 10 ** (np.arange(8) / 20)  # per-tone source peaks, 1 dB apart
MODEL_SETTLE_NS = 20
MODEL_LEVELS = np.arange(-45.0, 0.5, 1.0)        # dBm, search of the 1 dB point
MODEL_TONE_DBM = -50.0                           # single tones across the band


class BenchError(RuntimeError):
    """A simulation failed or a figure could not be read."""


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
PREAMBLE = """\
.include {header}
.include {netlist}
"""

# input stage at the tank: fixture.inc's circuit read at outp/outn
STAGE_SMALL = """\
* duclna model bench: input stage at the tank, small signal
{preamble}.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include {root}/benches/fixture.inc
.include {root}/benches/source.inc
* unit current across the tank, for its source impedance
Iprobe xdut.outn xdut.outp DC 0 AC 0

.control
set num_threads=1
set suffix = .dat

* every code's tank curve
let k = 0
while k < 8
  alterparam code = $&k
  reset
  ac lin 181 2.0e9 2.9e9
  let tank = (v(xdut.outp) - v(xdut.outn)) / 0.5
  set curve_file = tank_code$&k$suffix
  wrdata $curve_file tank
  destroy
  let k = k + 1
end

.include {root}/benches/trim_select.inc

* best code at the tones and their products
ac lin 9 2.40e9 2.48e9
let tank = (v(xdut.outp) - v(xdut.outn)) / 0.5
wrdata tank_best.dat tank

* source impedance of the tank, differential
alter vs ac = 0
alter iprobe ac = 1
ac lin 1 2.44e9 2.44e9
let source_z = v(xdut.outp) - v(xdut.outn)
let source_r = real(source_z)
let source_x = imag(source_z)
echo "source_r_ohm = $&source_r"
echo "source_x_ohm = $&source_x"

* noise referred to Vs
alter iprobe ac = 0
alter vs ac = 1
noise v(xdut.outp, xdut.outn) vs lin 9 2.40e9 2.48e9
setplot previous
wrdata noise_best.dat inoise_spectrum
echo "trim_code = $&trim_code"
.endc
.end
"""

# whole circuit as benches/ac.sp, the figures that the model is compared with
WHOLE_SMALL = """\
* duclna model bench: whole circuit, small signal
{preamble}.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include {root}/benches/fixture.inc
.include {root}/benches/source.inc

.control
set num_threads=1
.include {root}/benches/trim_select.inc
ac lin 81 2.40e9 2.48e9
let gain = (v(mixp) - v(mixn)) / 0.5
wrdata whole_gain.dat gain
echo "trim_code = $&trim_code"
.endc
.end
"""

# two-tone port: source.inc's port, its source split in two tones
TWO_TONE_PORT = """\
Vs vs vs_second DC 0 SIN(0 {{amplitude}} {f1:.6g})
Vs_second vs_second 0 DC 0 SIN(0 {{amplitude}} {f2:.6g})
Esp vsp 0 vs 0 0.5
Esn vsn 0 vs 0 -0.5
Rsp vsp rfin_p 50 noisy=0
Rsn vsn rfin_n 50 noisy=0
""".format(f1=TONES[0], f2=TONES[1])

# Powered from the start; 5 ps steps throughout, since every step is read.
STAGE_TONES = """\
* duclna model bench: input stage at the tank, two tones
{preamble}.param code={code} kload=0.6 tup=1n start=1 amplitude={amplitude:.6g}
.include {root}/benches/fixture.inc
{port}
.control
set num_threads=1
save v(vs) v(xdut.outp) v(xdut.outn)
tran 5p {stop:.6g} 0 5p
linearize v(vs) v(xdut.outp) v(xdut.outn)
let incident = v(vs) / 2
let tank = v(xdut.outp) - v(xdut.outn)
wrdata {data} incident tank
.endc
.end
"""

# sf_buffer alone, driven from the tank's source resistance into the mixer load
BUFFER = """\
* duclna model bench: sf_buffer from the tank's source resistance into 250 fF
{preamble}.param amplitude=0.3
Vdd vdd 0 DC {{vdd}}
Iref vdd iref DC 100u
Xbias iref gp gn vcas vcas_hg vcas_lg ibsf vmid vdd 0 vdd 0 bias

* two tones across the tank's source resistance, centred on vdd like the tank
Vtone1 tones tone2 DC 0 SIN(0 {{amplitude}} {f1:.6g}) AC 1
Vtone2 tone2 0 DC 0 SIN(0 {{amplitude}} {f2:.6g})
Esp sourcep vdd tones 0 0.5
Esn sourcen vdd tones 0 -0.5
Rsp sourcep outp {resistance:.6g}
Rsn sourcen outn {resistance:.6g}

Xbuf outp outn mixp mixn ibsf vdd vdd 0 sf_buffer

* mixer load as fixture.inc, wire loads as the top level
XCmixp mixp 0 cap_cmim w=12.9u l=12.9u
XCmixn mixn 0 cap_cmim w=12.9u l=12.9u
XCwmp mixp 0 cparasitic c=10f
XCwmn mixn 0 cparasitic c=10f

.control
set num_threads=1
set suffix = .dat
let k = 0
ac lin 9 2.40e9 2.48e9
let buffer = (v(mixp) - v(mixn)) / (v(outp) - v(outn))
wrdata buffer_small.dat buffer
foreach level {levels}
  alterparam amplitude = $level
  reset
  save v(outp) v(outn) v(mixp) v(mixn)
  tran 5p {stop:.6g} 0 5p
  linearize v(outp) v(outn) v(mixp) v(mixn)
  let tank = v(outp) - v(outn)
  let mixer = v(mixp) - v(mixn)
  set tones_file = buffer_tones$&k$suffix
  wrdata $tones_file tank mixer
  destroy
  let k = k + 1
end
.endc
.end
"""


# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------
def simulate(folder, jobs):
    """Runs ngspice on each (name, text) of jobs, at most two at a time;
    returns each log. Raises BenchError on any failure."""
    logs = {}
    pending = list(jobs)
    while pending:
        batch, pending = pending[:2], pending[2:]
        running = []
        for name, text in batch:
            (Path(folder) / f"{name}.sp").write_text(text)
            running.append((name, subprocess.Popen(
                ["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)))
        for name, process in running:
            output, _ = process.communicate()
            (Path(folder) / f"{name}.log").write_text(output)
            if process.returncode != 0 or "Error" in output:
                raise BenchError(f"model: ngspice failed on {name}.sp, see {name}.log")
            logs[name] = output
    return logs


def table(path, complex_values=True):
    """Frequency and values of a wrdata file of one vector."""
    frequencies, values = rf.read_wrdata(str(path), 1, complex_values)
    return frequencies, values[:, 0]


def waves(path, count):
    """Time and real columns of a wrdata file of count transient vectors."""
    times, values = rf.read_wrdata(str(path), count, complex_values=False)
    return times, [values[:, k] for k in range(count)]


def window(times, *columns):
    """The samples of the reading window: whole periods after the settling."""
    keep = (times >= SETTLE - 1e-15) & (times < SETTLE + WINDOW - 1e-15)
    if keep.sum() != round(WINDOW / 5e-12):
        raise BenchError(f"model: {keep.sum()} samples in the reading window, not a 5 ps grid")
    return [times[keep]] + [column[keep] for column in columns]


def at(frequencies, values, frequency):
    """The value at frequency, which must lie on the grid."""
    index = int(np.argmin(abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1.0:
        raise BenchError(f"model: no point at {frequency:.6g} Hz")
    return values[index]


# ---------------------------------------------------------------------------
# input stage
# ---------------------------------------------------------------------------
def band_pass(frequency, centre, q):
    """Second-order band-pass of unit peak."""
    ratio = frequency / centre
    return 1.0 / (1.0 + 1j * q * (ratio - 1.0 / ratio))


def fit_tank(frequencies, gain):
    """Centre, Q and peak of the second-order band-pass that fits |gain| in dB
    within 100 MHz of its peak."""
    magnitude = abs(gain)
    top = int(np.argmax(magnitude))
    if top in (0, len(magnitude) - 1):
        raise BenchError(f"model: tank peak at the sweep's edge, {frequencies[top]:.6g} Hz")
    near = abs(frequencies - frequencies[top]) <= 100e6

    def error(point):
        peak, centre, q = point
        return 20 * np.log10(peak * abs(band_pass(frequencies[near], centre, q)) / magnitude[near])

    result = least_squares(error, [magnitude[top], frequencies[top], 8.0])
    if not result.success:
        raise BenchError("model: tank fit failed")
    peak, centre, q = result.x
    return centre, q, peak


def third_order(products, drives, responses):
    """Cubic coefficient of a stage, referred to its input: products at
    2 f1 - f2 and 2 f2 - f1, drives the input tones' phasors, responses the
    linear path from the cubic's output to where the products are read, at
    each product. Each side gives (3/4) c3 x1^2 x2* = product / response.
    The products lag the fundamental (the follower's distortion current
    charges its load), so the cubic takes the sides' mean magnitude, signed
    by their mean real part: the model's products then match in size."""
    first, second = drives
    lower = products[0] / (0.75 * first * first * np.conj(second) * responses[0])
    upper = products[1] / (0.75 * second * second * np.conj(first) * responses[1])
    return math.copysign((abs(lower) + abs(upper)) / 2, lower.real + upper.real)


def stage_tones_deck(preamble, code, amplitude, name):
    """Two-tone deck of the input stage at incident amplitude per tone."""
    return (name, STAGE_TONES.format(preamble=preamble, root=ROOT, code=code, amplitude=2 * amplitude,
                                     port=TWO_TONE_PORT, stop=SETTLE + WINDOW + 1e-9,
                                     data=f"{name}.dat"))


def stage_tones(folder, name):
    """Incident tones, tank fundamentals and tank products of a two-tone run."""
    times, (incident, tank) = waves(Path(folder) / f"{name}.dat", 2)
    times, incident, tank = window(times, incident, tank)
    drives = [tones.phasor(times, incident, f) for f in TONES]
    fundamentals = [tones.phasor(times, tank, f) for f in TONES]
    products = [tones.phasor(times, tank, f) for f in PRODUCTS]
    return drives, fundamentals, products


def compression(fundamentals, drives, small):
    """Least compression of the two fundamentals against the small signal, percent."""
    return min(100 * (1 - abs(y) / abs(s * x)) for y, x, s in zip(fundamentals, drives, small))


# ---------------------------------------------------------------------------
# model in Icarus
# ---------------------------------------------------------------------------
def run_model(folder, name, parameter_file, code, segments):
    """Runs the model on segments (settle_ns, window_ns, a1, f1, a2, f2);
    returns each segment's (times, vout)."""
    folder = Path(folder)
    stimulus = folder / f"{name}.stimulus"
    samples = folder / f"{name}.samples"
    stimulus.write_text("".join(" ".join(f"{value:.10g}" for value in segment) + "\n"
                                for segment in segments))
    build = ["iverilog", "-g2012", "-Wall", "-o", str(folder / f"{name}.vvp"),
             "-P", f'duclna_model_tb.PARAMETERS="{parameter_file}"',
             "-P", f'duclna_model_tb.STIMULUS="{stimulus}"',
             "-P", f'duclna_model_tb.SAMPLES="{samples}"',
             "-P", f"duclna_model_tb.CODE={code}",
             str(ROOT / "model/duclna_model.sv"), str(ROOT / "model/duclna_model_tb.sv")]
    compiled = subprocess.run(build, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError(f"model: iverilog: {compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(folder / f"{name}.vvp")], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "arning" in run.stdout + run.stderr:
        raise BenchError(f"model: vvp failed on {name}, see {name}.log")
    data = np.loadtxt(samples, ndmin=2)
    samples.unlink()  # up to 16 MB a run, and every figure of it is printed
    result = []
    for index, segment in enumerate(segments):
        rows = data[data[:, 0] == index]
        if len(rows) != round(segment[1] * 1e3 / 20):
            raise BenchError(f"model: {name}: segment {index} has {len(rows)} samples")
        result.append((rows[:, 1], rows[:, 2]))
    return result


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    preamble = PREAMBLE.format(header=header, netlist=netlist)
    out = {}

    # small signal: input stage at the tank, whole circuit at the mixer load
    logs = simulate(folder, [("stage_small", STAGE_SMALL.format(preamble=preamble, root=ROOT)),
                             ("whole_small", WHOLE_SMALL.format(preamble=preamble, root=ROOT))])
    stage = rf.figures(logs["stage_small"], ("trim_code", "source_r_ohm", "source_x_ohm"),
                       "model: stage_small")
    whole = rf.figures(logs["whole_small"], ("trim_code",), "model: whole_small")
    code = int(whole["trim_code"])
    if int(stage["trim_code"]) != code:
        raise BenchError("model: the input stage and the whole circuit chose different codes")

    # tank of every code
    centres, qs, peaks = {}, {}, {}
    for k in CODES:
        frequencies, gain = table(folder / f"tank_code{k}.dat")
        centres[k], qs[k], peaks[k] = fit_tank(frequencies, gain)
    for k in CODES:
        out[f"tune_mhz_code{k}"] = centres[k] / 1e6
    out["tune_step_min_mhz"] = min(centres[k - 1] - centres[k] for k in CODES if k > 0) / 1e6

    # input stage gain at 2.44 GHz, and its linear coefficient
    frequencies, tank = table(folder / "tank_best.dat")
    gain_centre = abs(at(frequencies, tank, CENTRE))
    a1 = gain_centre / abs(band_pass(CENTRE, centres[code], qs[code]))

    # noise figure estimate at 2.44 GHz, the source term added at 290 K
    noise_frequencies, inoise = table(folder / "noise_best.dat", complex_values=False)
    density = abs(at(noise_frequencies, inoise, CENTRE)) ** 2
    nf_est_db = 10 * math.log10(1 + density / (4 * BOLTZMANN * 290 * 100))

    # two tones: input stage at TANK_SWING a side, buffer alone from the tank's source resistance
    small = [at(frequencies, tank, f) for f in TONES]
    amplitude = TANK_SWING / gain_centre
    buffer_deck = BUFFER.format(preamble=preamble, f1=TONES[0], f2=TONES[1],
                                resistance=stage["source_r_ohm"] / 2,  # a side
                                levels=" ".join(f"{level:.6g}" for level in BUFFER_TONES),
                                stop=SETTLE + WINDOW + 1e-9)
    simulate(folder, [stage_tones_deck(preamble, code, amplitude, "stage_tones"), ("buffer", buffer_deck)])
    drives, fundamentals, products = stage_tones(folder, "stage_tones")
    squeeze = compression(fundamentals, drives, small)

    # again while the input stage's compression lies outside its range
    # The same tank swing compresses 0.2% at fast and 3% at slow; near 1% the
    # compression grows about as the fifth power of the drive, further below
    # it more slowly (a tank off its centre), so the scaling is retried.
    for attempt in range(1, STAGE_RETRIES + 1):
        if COMPRESSION_MIN <= squeeze <= COMPRESSION_MAX:
            break
        scale = min(1.6, max(0.7, (COMPRESSION_AIM / max(squeeze, 1e-3)) ** 0.2))
        amplitude *= scale
        name = f"stage_tones_try{attempt}"
        simulate(folder, [stage_tones_deck(preamble, code, amplitude, name)])
        drives, fundamentals, products = stage_tones(folder, name)
        squeeze = compression(fundamentals, drives, small)
    out["stage_tone_dbm"] = tones.dbm(amplitude)
    out["stage_compression_pct"] = squeeze
    responses = [at(frequencies, tank, f) / a1 for f in PRODUCTS]
    a3 = third_order(products, drives, responses)

    # buffer: the least drive that compresses its fundamental by COMPRESSION_MIN
    buffer_frequencies, buffer = table(folder / "buffer_small.dat")
    b1 = abs(at(buffer_frequencies, buffer, CENTRE))
    small_buffer = [at(buffer_frequencies, buffer, f) for f in TONES]
    for k in range(len(BUFFER_TONES)):
        times, (tank_side, mixer) = waves(folder / f"buffer_tones{k}.dat", 2)
        times, tank_side, mixer = window(times, tank_side, mixer)
        inputs = [tones.phasor(times, tank_side, f) for f in TONES + PRODUCTS]
        outputs = [tones.phasor(times, mixer, f) for f in TONES + PRODUCTS]
        buffer_squeeze = compression(outputs[:2], inputs[:2], small_buffer)
        if buffer_squeeze >= COMPRESSION_MIN:
            break
    # products less the linear path's share of the products already at the input
    through = [at(buffer_frequencies, buffer, f) for f in PRODUCTS]
    own = [outputs[2 + side] - through[side] * inputs[2 + side] for side in range(2)]
    b3 = third_order(own, inputs[:2], [s / b1 for s in through])
    out["buffer_source_ohm"] = stage["source_r_ohm"] / 2
    out["buffer_tone_v"] = abs(inputs[0])
    out["buffer_compression_pct"] = buffer_squeeze
    if min(squeeze, buffer_squeeze) < COMPRESSION_MIN:
        print_figures(out)
        raise BenchError(f"model: a two-tone run compressed its fundamental under {COMPRESSION_MIN}%")

    # parameters file
    values = {"a1": a1, "a3": a3, "b1": b1, "b3": b3, "nf_est_db": nf_est_db}
    for k in CODES:
        values[f"centre_hz_code{k}"] = centres[k]
        values[f"q_code{k}"] = qs[k]
        values[f"peak_code{k}"] = peaks[k] / peaks[code]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    parameter_file = folder / "duclna_model.par"
    parameters.write(parameter_file, values, [
        f"duclna model parameters, corner {corner}, from model/bench.py",
        f"netlist {netlist}",
        f"nf_est_db is an estimate from .noise of the input stage at 2.44 GHz, code {code}"])
    values = parameters.read(parameter_file)
    out.update(a1=values["a1"], a3=values["a3"], b1=values["b1"], b3=values["b3"],
               q_tank=values[f"q_code{code}"], nf_est_db=values["nf_est_db"])

    # model: single tones across the band, then the 1 dB compression point at 2.44 GHz
    level = tones.peak_of_dbm(MODEL_TONE_DBM)
    segments = [(MODEL_SETTLE_NS, 200, level, f, 0, f) for f in BAND]
    segments += [(MODEL_SETTLE_NS, 100, tones.peak_of_dbm(p), CENTRE, 0, CENTRE) for p in MODEL_LEVELS]
    result = run_model(folder, "model_tones", parameter_file, code, segments)
    model_gain = [20 * math.log10(abs(tones.phasor(t, y, f)) / level)
                  for f, (t, y) in zip(BAND, result[:len(BAND)])]
    whole_frequencies, whole_gain = table(folder / "whole_gain.dat")
    transistor_gain = [20 * math.log10(abs(at(whole_frequencies, whole_gain, f))) for f in BAND]
    errors = [abs(m - t) for m, t in zip(model_gain, transistor_gain)]
    centre_index = int(np.argmin(abs(BAND - CENTRE)))
    out["gain_244_model_db"] = model_gain[centre_index]
    out["gain_244_transistor_db"] = transistor_gain[centre_index]
    out["gain_err_db"] = max(errors)
    level_gains = [20 * math.log10(abs(tones.phasor(t, y, CENTRE)) / tones.peak_of_dbm(p))
                   for p, (t, y) in zip(MODEL_LEVELS, result[len(BAND):])]
    try:
        p1db = tones.compression_point(list(MODEL_LEVELS), level_gains)
    except ValueError as error:
        raise BenchError(f"model: {error}") from None
    out["p1db_dbm"] = p1db

    # model: two tones 10 dB under the 1 dB point, rounded down to a whole dBm
    tone_dbm = math.floor(p1db - 10)
    level = tones.peak_of_dbm(tone_dbm)
    (times, vout), = run_model(folder, "model_iip3", parameter_file, code,
                               [(MODEL_SETTLE_NS, 100, level, TONES[0], level, TONES[1])])
    fundamentals = [tones.phasor(times, vout, f) for f in TONES]
    products = [tones.phasor(times, vout, f) for f in PRODUCTS]
    out["iip3_tone_dbm"] = tone_dbm
    out["iip3_low_dbm"] = tones.iip3_dbm(tone_dbm, fundamentals[0], products[0])
    out["iip3_high_dbm"] = tones.iip3_dbm(tone_dbm, fundamentals[1], products[1])
    out["iip3_dbm"] = min(out["iip3_low_dbm"], out["iip3_high_dbm"])
    out["trim_code"] = code
    print_figures(out, folder)


def print_figures(out, folder=None):
    """Prints the figures, and keeps a copy in folder for model/iip3_check.py."""
    text = "".join(f"{name} = {value:.6g}\n" for name, value in out.items())
    print(text, end="")
    if folder is not None:
        (Path(folder) / "figures.txt").write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BenchError) as error:
        sys.exit(str(error))
