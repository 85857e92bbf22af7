# ---------------------------------------------------------------------------
# bench.py  model parameters from block benches, model against transistors
# ---------------------------------------------------------------------------
"""Command bench `model`, at the corner that signoff gives: the model's
parameters in both gain modes from block benches on transistors (through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST), its parameters file in $SIGNOFF_DIR,
and the model run in Icarus beside the whole circuit's .ac gain in each mode.
Exits non-zero when a simulation fails or a figure cannot be read.
"""

import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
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
MODES = parameters.MODES                         # "" high gain, "_low" low gain: suffix of names
PIN_LG = {"": 0, "_low": 1}                      # the fixture's pin_lg in each mode
MODE_NAME = {"": "high gain", "_low": "low gain"}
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
GROWTH = {"": 5, "_low": 4}                      # compression near 1-6% against drive: its power
BUFFER_TONES = 0.30 * 10 ** (np.arange(8) / 20)  # per-tone source peaks, 1 dB apart
BUFFER_START = 3                                 # the search's first level (answers 1-5 seen)
MODEL_SETTLE_NS = 20
MODEL_LEVELS = {"": np.arange(-45.0, 0.5, 1.0),   # dBm, search of the 1 dB point in each mode
                "_low": np.arange(-35.0, 10.5, 1.0)}
MODEL_TONE_DBM = -50.0                           # single tones across the band
SPICE_AT_ONCE = 2                                # ngspice runs side by side, as before the modes


class BenchError(RuntimeError):
    """A simulation failed or a figure could not be read."""


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
PREAMBLE = """\
.include {header}
.include {netlist}
"""

# input stage at the tank: fixture.inc's circuit read at outp/outn, pin_lg set for the mode
STAGE_SMALL = """\
* duclna model bench: input stage at the tank, small signal, pin_lg = {lg}
{preamble}.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include {root}/benches/fixture.inc
.include {root}/benches/source.inc
* unit current across the tank, for its source impedance
Iprobe xdut.outn xdut.outp DC 0 AC 0

.control
set num_threads=1
set suffix = .dat
alterparam pin_lg = {lg}

* every code's tank curve
let k = 0
while k < 8
  alterparam code = $&k
  reset
  ac lin 181 2.0e9 2.9e9
  let tank = (v(xdut.outp) - v(xdut.outn)) / 0.5
  set curve_file = tank{mode}_code$&k$suffix
  wrdata $curve_file tank
  destroy
  let k = k + 1
end

* the code of the high-gain search in either mode: the chip trims once, and lg changes the gain alone
alterparam pin_lg = 0
.include {root}/benches/trim_select.inc
alterparam pin_lg = {lg}
reset

* best code at the tones and their products
ac lin 9 2.40e9 2.48e9
let tank = (v(xdut.outp) - v(xdut.outn)) / 0.5
wrdata tank_best{mode}.dat tank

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
wrdata noise_best{mode}.dat inoise_spectrum
echo "trim_code = $&trim_code"
.endc
.end
"""

# whole circuit as benches/ac.sp, the figures that the model is compared with
WHOLE_SMALL = """\
* duclna model bench: whole circuit, small signal, pin_lg = {lg}
{preamble}.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include {root}/benches/fixture.inc
.include {root}/benches/source.inc

.control
set num_threads=1
* the code of the high-gain search in either mode, as benches/ac.sp's gain step
alterparam pin_lg = 0
.include {root}/benches/trim_select.inc
alterparam pin_lg = {lg}
reset
ac lin 81 2.40e9 2.48e9
let gain = (v(mixp) - v(mixn)) / 0.5
wrdata whole_gain{mode}.dat gain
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
* duclna model bench: input stage at the tank, two tones, pin_lg = {lg}
{preamble}.param code={code} kload=0.6 tup=1n start=1 amplitude={amplitude:.6g}
.include {root}/benches/fixture.inc
{port}
.control
set num_threads=1
alterparam pin_lg = {lg}
reset
save v(vs) v(xdut.outp) v(xdut.outn)
tran 5p {stop:.6g} 0 5p
linearize v(vs) v(xdut.outp) v(xdut.outn)
let incident = v(vs) / 2
let tank = v(xdut.outp) - v(xdut.outn)
wrdata {data} incident tank
.endc
.end
"""

# sf_buffer alone, driven from the tank's source resistance into the mixer load, one level a
# deck; the first deck also takes the small-signal ratio. The gain mode does not reach this
# circuit (lg steers the pair's current, not the buffer's), so both modes share it.
BUFFER = """\
* duclna model bench: sf_buffer from the tank's source resistance into 250 fF
{preamble}.param amplitude={amplitude:.6g}
Vdd vdd 0 DC {{vdd}}
Iref vdd iref DC 100u
Xbias iref gp gn vcas vcas_hg vcas_lg ibsf vmid replica rgate vdd 0 vdd 0 bias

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
{small}save v(outp) v(outn) v(mixp) v(mixn)
tran 5p {stop:.6g} 0 5p
linearize v(outp) v(outn) v(mixp) v(mixn)
let tank = v(outp) - v(outn)
let mixer = v(mixp) - v(mixn)
wrdata {data} tank mixer
.endc
.end
"""

BUFFER_SMALL = """\
ac lin 9 2.40e9 2.48e9
let buffer = (v(mixp) - v(mixn)) / (v(outp) - v(outn))
wrdata buffer_small.dat buffer
"""


# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------
# At most SPICE_AT_ONCE ngspice runs at a time, whichever of the bench's threads asks.
_SPICE_SLOTS = threading.BoundedSemaphore(SPICE_AT_ONCE)


def spice(folder, name, text):
    """Runs ngspice on one deck, waiting for a free slot; returns its log.
    Raises BenchError on any failure."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    # stdout and stderr apart: ngspice buffers the one and not the other, and
    # merged, a note on stderr can land in the middle of a figure's line
    with _SPICE_SLOTS:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                                 capture_output=True)
    (folder / f"{name}.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or "Error" in process.stdout + process.stderr:
        raise BenchError(f"model: ngspice failed on {name}.sp, see {name}.log")
    return process.stdout


def simulate(folder, jobs):
    """Runs ngspice on each (name, text) of jobs, SPICE_AT_ONCE at a time;
    returns each log. Raises BenchError on any failure."""
    return side_by_side({name: (spice, folder, name, text) for name, text in jobs})


def side_by_side(tasks):
    """Runs each task (function, arguments...) in its own thread and returns
    each result by name; the first failure is raised once all have ended."""
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {name: pool.submit(*task) for name, task in tasks.items()}
    return {name: future.result() for name, future in futures.items()}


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


def stage_tones_deck(preamble, code, lg, amplitude, name):
    """Two-tone deck of the input stage at incident amplitude per tone."""
    return STAGE_TONES.format(preamble=preamble, root=ROOT, code=code, lg=lg, amplitude=2 * amplitude,
                              port=TWO_TONE_PORT, stop=SETTLE + WINDOW + 1e-9, data=f"{name}.dat")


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


def stage_two_tones(folder, preamble, code, mode, amplitude, small):
    """The input stage's two-tone runs in one gain mode: the first at amplitude
    (incident, a tone), then again while its compression lies outside its range.
    In high gain the same tank swing compresses 0.2% at fast and 3% at slow;
    near 1% the compression grows about as the fifth power of the drive (the
    tank's swing), further below it more slowly (a tank off its centre), so the
    scaling is retried. In low gain the tank swings a quarter as far for the
    same drive and the compression grows more slowly: as the drive to the
    power 2.4-2.9 near 1-2% at tt, 5.7 at fast; the retries take 4.
    Returns (amplitude, compression, drives, products) of the last run."""
    name = f"stage_tones{mode}"
    for attempt in range(STAGE_RETRIES + 1):
        if attempt:
            amplitude *= min(1.6, max(0.7, (COMPRESSION_AIM / max(squeeze, 1e-3)) ** (1 / GROWTH[mode])))
            name = f"stage_tones{mode}_try{attempt}"
        spice(folder, name, stage_tones_deck(preamble, code, PIN_LG[mode], amplitude, name))
        drives, fundamentals, products = stage_tones(folder, name)
        squeeze = compression(fundamentals, drives, small)
        if COMPRESSION_MIN <= squeeze <= COMPRESSION_MAX:
            break
    return amplitude, squeeze, drives, products


# ---------------------------------------------------------------------------
# buffer
# ---------------------------------------------------------------------------
def buffer_two_tones(folder, preamble, resistance):
    """The buffer's two-tone runs, one deck a level: the least level of
    BUFFER_TONES that compresses the fundamental by COMPRESSION_MIN (or the
    last). The compression grows with the level, so the search starts at
    BUFFER_START, where the corners' answers lie within two levels, and steps
    down while the level below compresses enough, or up until one does.
    Returns b1, b3, the tank-side tone and its compression."""
    runs, ratio = {}, {}

    def run(k):
        """Runs level k; true when it compresses by COMPRESSION_MIN."""
        name = f"buffer_tones{k}"
        spice(folder, name, BUFFER.format(preamble=preamble, f1=TONES[0], f2=TONES[1],
                                          amplitude=BUFFER_TONES[k], resistance=resistance,
                                          small="" if ratio else BUFFER_SMALL,
                                          stop=SETTLE + WINDOW + 1e-9, data=f"{name}.dat"))
        if not ratio:
            ratio["frequencies"], ratio["values"] = table(Path(folder) / "buffer_small.dat")
        times, (tank_side, mixer) = waves(Path(folder) / f"{name}.dat", 2)
        times, tank_side, mixer = window(times, tank_side, mixer)
        inputs = [tones.phasor(times, tank_side, f) for f in TONES + PRODUCTS]
        outputs = [tones.phasor(times, mixer, f) for f in TONES + PRODUCTS]
        small = [at(ratio["frequencies"], ratio["values"], f) for f in TONES]
        runs[k] = (inputs, outputs, compression(outputs[:2], inputs[:2], small))
        return runs[k][2] >= COMPRESSION_MIN

    k = BUFFER_START
    if run(k):
        while k > 0 and run(k - 1):
            k -= 1
    else:
        while k < len(BUFFER_TONES) - 1:
            k += 1
            if run(k):
                break
    inputs, outputs, squeeze = runs[k]
    b1 = abs(at(ratio["frequencies"], ratio["values"], CENTRE))
    # products less the linear path's share of the products already at the input
    through = [at(ratio["frequencies"], ratio["values"], f) for f in PRODUCTS]
    own = [outputs[2 + side] - through[side] * inputs[2 + side] for side in range(2)]
    b3 = third_order(own, inputs[:2], [s / b1 for s in through])
    return b1, b3, abs(inputs[0]), squeeze


# ---------------------------------------------------------------------------
# model in Icarus
# ---------------------------------------------------------------------------
def run_model(folder, name, parameter_file, segments):
    """Runs the model on segments (settle_ns, window_ns, a1, f1, a2, f2, code,
    lg), en high throughout; returns each segment's (times, vout)."""
    folder = Path(folder)
    stimulus = folder / f"{name}.stimulus"
    samples = folder / f"{name}.samples"
    # lines "settle_ns window_ns amplitude1 frequency1 amplitude2 frequency2 code en lg"
    stimulus.write_text("".join(" ".join(f"{value:.10g}" for value in segment[:7] + (1,) + segment[7:]) + "\n"
                                for segment in segments))
    build = ["iverilog", "-g2012", "-Wall", "-s", "duclna_model_play", "-o", str(folder / f"{name}.vvp"),
             "-P", f'duclna_model_play.PARAMETERS="{parameter_file}"',
             "-P", f'duclna_model_play.STIMULUS="{stimulus}"',
             "-P", f'duclna_model_play.SAMPLES="{samples}"',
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
    samples.unlink()  # up to 30 MB a run, and every figure of it is printed
    result = []
    for index, segment in enumerate(segments):
        rows = data[data[:, 0] == index]
        if len(rows) != round(segment[1] * 1e3 / 20):
            raise BenchError(f"model: {name}: segment {index} has {len(rows)} samples")
        result.append((rows[:, 1], rows[:, 2]))
    return result


def model_figures(folder, parameter_file, mode, code):
    """The model in one gain mode at code: single tones across the band against
    the whole circuit's .ac gain, the 1 dB compression point at 2.44 GHz, then
    two tones 10 dB under it, rounded down to a whole dBm, for the intercept."""
    out = {}
    lg = PIN_LG[mode]
    level = tones.peak_of_dbm(MODEL_TONE_DBM)
    segments = [(MODEL_SETTLE_NS, 200, level, f, 0, f, code, lg) for f in BAND]
    segments += [(MODEL_SETTLE_NS, 100, tones.peak_of_dbm(p), CENTRE, 0, CENTRE, code, lg)
                 for p in MODEL_LEVELS[mode]]
    result = run_model(folder, f"model_tones{mode}", parameter_file, segments)
    model_gain = [20 * math.log10(abs(tones.phasor(t, y, f)) / level)
                  for f, (t, y) in zip(BAND, result[:len(BAND)])]
    whole_frequencies, whole_gain = table(Path(folder) / f"whole_gain{mode}.dat")
    transistor_gain = [20 * math.log10(abs(at(whole_frequencies, whole_gain, f))) for f in BAND]
    errors = [abs(m - t) for m, t in zip(model_gain, transistor_gain)]
    centre_index = int(np.argmin(abs(BAND - CENTRE)))
    out[f"gain_244_model{mode}_db"] = model_gain[centre_index]
    out[f"gain_244_transistor{mode}_db"] = transistor_gain[centre_index]
    out[f"gain_err{mode}_db"] = max(errors)
    level_gains = [20 * math.log10(abs(tones.phasor(t, y, CENTRE)) / tones.peak_of_dbm(p))
                   for p, (t, y) in zip(MODEL_LEVELS[mode], result[len(BAND):])]
    try:
        p1db = tones.compression_point(list(MODEL_LEVELS[mode]), level_gains)
    except ValueError as error:
        raise BenchError(f"model: {MODE_NAME[mode]}: {error}") from None
    out[f"p1db{mode}_dbm"] = p1db

    tone_dbm = math.floor(p1db - 10)
    level = tones.peak_of_dbm(tone_dbm)
    (times, vout), = run_model(folder, f"model_iip3{mode}", parameter_file,
                               [(MODEL_SETTLE_NS, 100, level, TONES[0], level, TONES[1], code, lg)])
    fundamentals = [tones.phasor(times, vout, f) for f in TONES]
    products = [tones.phasor(times, vout, f) for f in PRODUCTS]
    out[f"iip3_tone{mode}_dbm"] = tone_dbm
    out[f"iip3_lower{mode}_dbm"] = tones.iip3_dbm(tone_dbm, fundamentals[0], products[0])
    out[f"iip3_upper{mode}_dbm"] = tones.iip3_dbm(tone_dbm, fundamentals[1], products[1])
    out[f"iip3{mode}_dbm"] = min(out[f"iip3_lower{mode}_dbm"], out[f"iip3_upper{mode}_dbm"])
    return out


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    preamble = PREAMBLE.format(header=header, netlist=netlist)
    out = {}

    # small signal in both modes: input stage at the tank, whole circuit at the mixer load
    jobs = []
    for mode in MODES:
        jobs += [(f"stage_small{mode}", STAGE_SMALL.format(preamble=preamble, root=ROOT, mode=mode,
                                                           lg=PIN_LG[mode])),
                 (f"whole_small{mode}", WHOLE_SMALL.format(preamble=preamble, root=ROOT, mode=mode,
                                                           lg=PIN_LG[mode]))]
    logs = simulate(folder, jobs)
    stage, codes = {}, set()
    for mode in MODES:
        stage[mode] = rf.figures(logs[f"stage_small{mode}"], ("trim_code", "source_r_ohm", "source_x_ohm"),
                                 f"model: stage_small{mode}")
        whole = rf.figures(logs[f"whole_small{mode}"], ("trim_code",), f"model: whole_small{mode}")
        codes |= {int(stage[mode]["trim_code"]), int(whole["trim_code"])}
    if len(codes) != 1:
        raise BenchError(f"model: the small-signal decks chose different codes: {sorted(codes)}")
    code = {mode: min(codes) for mode in MODES}     # each mode at the one code, kept per mode

    # tank of every code, input stage gain at 2.44 GHz and its linear coefficient, noise estimate
    centres, qs, peaks, tank, small, a1, nf_est_db = {}, {}, {}, {}, {}, {}, {}
    for mode in MODES:
        centres[mode], qs[mode], peaks[mode] = {}, {}, {}
        for k in CODES:
            frequencies, gain = table(folder / f"tank{mode}_code{k}.dat")
            centres[mode][k], qs[mode][k], peaks[mode][k] = fit_tank(frequencies, gain)
        tank[mode] = table(folder / f"tank_best{mode}.dat")   # best code at the tones and products
        gain_centre = abs(at(*tank[mode], CENTRE))
        a1[mode] = gain_centre / abs(band_pass(CENTRE, centres[mode][code[mode]], qs[mode][code[mode]]))
        small[mode] = [at(*tank[mode], f) for f in TONES]
        # noise figure estimate at 2.44 GHz, the source term added at 290 K
        noise_frequencies, inoise = table(folder / f"noise_best{mode}.dat", complex_values=False)
        density = abs(at(noise_frequencies, inoise, CENTRE)) ** 2
        nf_est_db[mode] = 10 * math.log10(1 + density / (4 * BOLTZMANN * 290 * 100))
    for k in CODES:
        out[f"tune_mhz_code{k}"] = centres[""][k] / 1e6
    out["tune_step_min_mhz"] = min(centres[""][k - 1] - centres[""][k] for k in CODES if k > 0) / 1e6
    for k in CODES:
        out[f"tune_mhz_low_code{k}"] = centres["_low"][k] / 1e6

    # two tones: the buffer alone from the tank's source resistance, and the input stage in
    # each mode from the drive that swings its tank to TANK_SWING, side by side
    # The buffer is driven from high gain's tank resistance; low gain's, printed beside it,
    # is 2-5% lower, well inside what moves the buffer's cubic.
    lanes = {"buffer": (buffer_two_tones, folder, preamble, stage[""]["source_r_ohm"] / 2)}  # a side
    for mode in MODES:
        lanes[mode] = (stage_two_tones, folder, preamble, code[mode], mode,
                       TANK_SWING / abs(at(*tank[mode], CENTRE)), small[mode])
    done = side_by_side(lanes)
    b1, b3, buffer_tone, buffer_squeeze = done["buffer"]
    a3, squeeze = {}, {}
    for mode in MODES:
        amplitude, squeeze[mode], drives, products = done[mode]
        out[f"stage_tone{mode}_dbm"] = tones.dbm(amplitude)
        out[f"stage_compression{mode}_pct"] = squeeze[mode]
        responses = [at(*tank[mode], f) / a1[mode] for f in PRODUCTS]
        a3[mode] = third_order(products, drives, responses)
    out["buffer_source_ohm"] = stage[""]["source_r_ohm"] / 2
    out["buffer_source_low_ohm"] = stage["_low"]["source_r_ohm"] / 2
    out["buffer_tone_v"] = buffer_tone
    out["buffer_compression_pct"] = buffer_squeeze
    if min(*squeeze.values(), buffer_squeeze) < COMPRESSION_MIN:
        print_figures(out)
        raise BenchError(f"model: a two-tone run compressed its fundamental under {COMPRESSION_MIN}%")

    # parameters file
    values = {"b1": b1, "b3": b3}
    for mode in MODES:
        values.update({f"a1{mode}": a1[mode], f"a3{mode}": a3[mode], f"nf_est{mode}_db": nf_est_db[mode]})
        for k in CODES:
            values[f"centre_hz{mode}_code{k}"] = centres[mode][k]
            values[f"q{mode}_code{k}"] = qs[mode][k]
            values[f"peak{mode}_code{k}"] = peaks[mode][k] / peaks[mode][code[mode]]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    parameter_file = folder / "duclna_model.par"
    parameters.write(parameter_file, values, [
        f"duclna model parameters, corner {corner}, from model/bench.py",
        f"netlist {netlist}",
        "high gain (lg = 0) without suffix, low gain (lg = 1) with _low; b1 and b3, the buffer's, serve both",
        f"nf_est_db and nf_est_low_db are estimates from .noise of the input stage at 2.44 GHz, "
        f"code {code['']}"])
    values = parameters.read(parameter_file)
    out.update(b1=values["b1"], b3=values["b3"])
    for mode in MODES:
        out.update({f"a1{mode}": values[f"a1{mode}"], f"a3{mode}": values[f"a3{mode}"],
                    f"q_tank{mode}": values[f"q{mode}_code{code[mode]}"],
                    f"nf_est{mode}_db": values[f"nf_est{mode}_db"]})

    # model, each mode at its best code, the two modes side by side
    lanes = {mode: (model_figures, folder, parameter_file, mode, code[mode]) for mode in MODES}
    for mode, figures in side_by_side(lanes).items():
        out.update(figures)
    out["iip3_rise_low_db"] = out["iip3_low_dbm"] - out["iip3_dbm"]
    out["trim_code"] = code[""]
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
