"""Real-number model of the column, its parameters from block runs at the corner"""

import math
import os
import re
import shutil
import subprocess

import numpy as np

from measure import cmp_delay, wave
from measure.rtl import latencies

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK_PERIOD = 10e-9
FULL_SCALE = 0.5
COLUMNS = 16
CODES = 1024
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# corners where the column runs on transistors beside the model; a run with compare=1 adds the others
COMPARED_CORNERS = ("tt",)

# histogram hits a code in CI, and dark conversions of the whole bank for the noise
HITS = 16
DARK_CONVERSIONS = 8
SWEEP_BELOW = 4
SWEEP_ABOVE = 4

# pixel run: first reset, a bright frame in steps, two short resets and a ramp (benches/model_pixel.sp)
FIRST_RESET = (0.2e-6, 9.2e-6)
STEP_LEVELS = (9.45e-6, 10.35e-6, 11.25e-6, 12.15e-6)
STEP_CHARGE = 6.2e-9 * 0.6e-6
SHORT_RESETS = ((12.4e-6, 13.4e-6), (16.4e-6, 17.4e-6))
RAMP_TEST = (17.95e-6, 18.6e-6, 18.8e-6)
LAW_SKIP = 1e-6
FEEDTHROUGH_WAIT = 200e-9

# ramp fit window, as fractions of the 0.5 V full scale above the reset level
RAMP_LOW = 0.05
RAMP_HIGH = 0.95

MODEL_SOURCES = ["model/pixel.sv", "model/ramp.sv", "model/comparator.sv", "model/channel.sv",
                 "model/tb_model.sv", "rtl/bank.sv", "rtl/column.sv"]


# Decks and their runs

def inline(text):
    """Deck text with every project include written in place and $ROOT resolved."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = os.path.join(ROOT, match.group(1))
            if not os.path.isfile(path):
                raise wave.MeasureError(f"deck includes {match.group(1)}, which is missing")
            with open(path) as handle:
                lines.append(inline(handle.read()))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def expand(deck, header, netlist, cells):
    """A plain bench deck with the corner's header, the cells and the kit's logic cells in front."""
    with open(os.path.join(ROOT, deck)) as handle:
        title, _, body = handle.read().partition("\n")
    lines = [title, f".include {header}", f".include {netlist}", f".include {cells}", inline(body)]
    return "\n".join(lines)


class Run:
    """One ngspice run of a deck in its own folder, started at once."""

    def __init__(self, name, deck, folder, environment):
        self.name = name
        self.folder = os.path.join(folder, name)
        os.makedirs(self.folder, exist_ok=True)
        self.path = os.path.join(self.folder, "run.sp")
        with open(self.path, "w") as handle:
            handle.write(expand(deck, *environment))
        print(f"model: simulating {name} ({deck})", flush=True)
        self.log = open(os.path.join(self.folder, "run.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.path], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def wait(self):
        status = self.process.wait()
        self.log.close()
        with open(os.path.join(self.folder, "run.log")) as handle:
            text = handle.read()
        if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
            raise wave.MeasureError(f"ngspice failed on {self.name}, see {self.folder}/run.log")
        if "Transient op" in text or "transient operating point" in text.lower():
            print(f"model: note: {self.name} fell back to a transient operating point")
        return self.folder


def parse_figures(text):
    """Every 'name = number' line of a measurement's output, a list of values a name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise wave.MeasureError(f"unparsed figure line: {line.strip()[:60]}")
    return found


def post(module, folder):
    """Run a bench's own measurement on a run folder and return its figures."""
    result = subprocess.run(["python3", "-m", f"measure.{module}"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise wave.MeasureError(f"measure.{module} failed, see {folder}/post.log")
    return parse_figures(result.stdout)


def single(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise wave.MeasureError(f"expected one value of {name}, found {len(values)}")
    return values[0]


# Pixel law

def soft_reset_law(time, pd, rise, fall):
    """Fit pd = level + slope ln(t) over a long soft reset, t from rst rising, skipping its start."""
    inside = (time >= rise + LAW_SKIP) & (time <= fall - 5e-9)
    if np.count_nonzero(inside) < 10:
        raise wave.MeasureError("soft reset window holds too few points")
    slope, level = np.polyfit(np.log(time[inside] - rise), pd[inside], 1)
    if not 0.005 < slope < 0.2:
        raise wave.MeasureError(f"soft reset creeps by {slope * 1e3:.1f} mV a decade of e, not subthreshold")
    return float(level), float(slope)


def reset_after(level, slope, feedthrough, start_level, elapsed):
    """pd after a soft reset of the given length, from start_level before rst's rise couples it up."""
    return level + slope * math.log(elapsed + math.exp((start_level + feedthrough - level) / slope))


def feedthrough(time, pd, fall):
    """Drop of pd from rst falling to a moment after it, with no photocurrent."""
    return wave.at(time, pd, fall) - wave.at(time, pd, fall + FEEDTHROUGH_WAIT)


def photodiode_capacitance(levels, charge):
    """Capacitance from the pd levels between equal charge steps."""
    drops = -np.diff(levels)
    if np.any(drops <= 0):
        raise wave.MeasureError("photodiode does not discharge under the photocurrent")
    return float(charge * len(drops) / np.sum(drops))


def follower(pd_levels, col_levels):
    """Settled column against pd: reference, offset, gain and bend of the follower about the first level."""
    if len(pd_levels) < 4:
        raise wave.MeasureError("too few settled levels for the follower")
    reference = float(pd_levels[0])
    bend, gain, offset = np.polyfit(np.asarray(pd_levels) - reference, col_levels, 2)
    if not 0.5 < gain < 1.0:
        raise wave.MeasureError(f"follower gain {gain:.3f} out of range")
    return reference, float(offset), float(gain), float(bend)


def column_follow(time, col, ramp, before, first, last):
    """Column's rise over the ramp's slope while a ramp couples into it through the comparator's caps, s."""
    slope = (wave.at(time, ramp, last) - wave.at(time, ramp, first)) / (last - first)
    if slope <= 0:
        raise wave.MeasureError("test ramp does not rise")
    return (wave.at(time, col, last) - wave.at(time, col, before)) / slope


def pixel_law(folder, kelvin):
    table = wave.load(os.path.join(folder, "pixel.txt"), ["rst", "pd", "col", "ramp"])
    time, pd, col = table["time"], table["pd"], table["col"]
    level, slope = soft_reset_law(time, pd, *FIRST_RESET)
    step = feedthrough(time, pd, SHORT_RESETS[-1][1])

    # check the law on the short resets after the bright and the dark frame
    misses = []
    for rise, fall in SHORT_RESETS:
        predicted = reset_after(level, slope, step, wave.at(time, pd, rise), fall - rise)
        misses.append(predicted - wave.at(time, pd, fall))

    pd_levels = [wave.at(time, pd, moment) for moment in STEP_LEVELS]
    col_levels = [wave.at(time, col, moment) for moment in STEP_LEVELS]
    capacitance = photodiode_capacitance(pd_levels, STEP_CHARGE)
    reference, offset, gain, bend = follower(pd_levels, col_levels)
    return {
        "PIXEL_RESET_LEVEL": level,
        "PIXEL_RESET_SLOPE": slope,
        "PIXEL_FEEDTHROUGH": step,
        "PIXEL_CAPACITANCE": capacitance,
        "PIXEL_REFERENCE": reference,
        "PIXEL_OFFSET": offset,
        "PIXEL_GAIN": gain,
        "PIXEL_BEND": bend,
        "COLUMN_FOLLOW": column_follow(time, col, table["ramp"], *RAMP_TEST),
        "reset_misses": misses,
        "reset_noise": math.sqrt(BOLTZMANN * kelvin / (2 * capacitance)),
    }


# Ramp law

def ramp_law(time, ramp, release, end):
    """Fit ramp = S t + K t^2 after its start, t counted from the start that the fit finds, and its stop.

    The fit runs from 5 % of full scale above the level at release to 95 %, or
    to 90 % of what the ramp reached if it stops below that. The start is where
    the fitted curve leaves the release level, and the stop is the highest
    level of the run.
    """
    base = wave.at(time, ramp, release)
    inside = (time >= release) & (time <= end)
    reached = float(np.max(ramp[inside])) - base
    if reached < 2 * RAMP_LOW * FULL_SCALE:
        raise wave.MeasureError("ramp does not rise in its run")
    top = min(RAMP_HIGH * FULL_SCALE, 0.9 * reached)
    low = wave.crossing(time, ramp, base + RAMP_LOW * FULL_SCALE, after=release)
    high = wave.crossing(time, ramp, base + top, after=low)
    grid = np.linspace(low, high, 2001)
    samples = np.interp(grid, time, ramp) - base
    curvature, slope, constant = np.polyfit(grid - release, samples, 2)
    roots = np.roots([curvature, slope, constant]) if curvature != 0 else np.array([-constant / slope])
    roots = [float(root.real) for root in np.atleast_1d(roots) if abs(root.imag) < 1e-18 and 0 <= root.real < low - release]
    if not roots:
        raise wave.MeasureError("fitted ramp does not leave its reset level after release")
    start = min(roots)
    return start, float(slope + 2 * curvature * start), float(curvature), reached


def release_windows(time, run, fast):
    """ramp_run's pulses, each with its slope setting."""
    level = 0.5 * float(np.max(run))
    rises = wave.crossings(time, run, level, rising=True)
    falls = wave.crossings(time, run, level, rising=False)
    windows = {}
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is None:
            raise wave.MeasureError("ramp_run still high at the end")
        name = "8X" if wave.at(time, fast, rise) > level else "1X"
        if name in windows:
            raise wave.MeasureError(f"two {name} runs")
        windows[name] = (rise, fall)
    if set(windows) != {"1X", "8X"}:
        raise wave.MeasureError("expected one 1x and one 8x run")
    return windows


def ramp_parameters(folder):
    table = wave.load(os.path.join(folder, "ramp.txt"), ["run", "fast", "ramp"])
    parameters = {}
    for name, (rise, fall) in release_windows(table["time"], table["run"], table["fast"]).items():
        start, slope, curvature, stop = ramp_law(table["time"], table["ramp"], rise, fall)
        parameters[f"RAMP_START_{name}"] = start
        parameters[f"RAMP_SLOPE_{name}"] = slope
        parameters[f"RAMP_CURVATURE_{name}"] = curvature
        parameters[f"RAMP_STOP_{name}"] = stop
    return parameters


def ramp_inl(slope, curvature):
    """Largest deviation of the ramp law from its least-squares line over 10 to 90 % of full scale, V."""
    first = 0.1 * FULL_SCALE / slope
    last = 0.9 * FULL_SCALE / slope
    grid = np.linspace(first, last, 2001)
    for _ in range(20):
        rise = slope * grid + curvature * grid ** 2
        first = float(np.interp(0.1 * FULL_SCALE, rise, grid))
        last = float(np.interp(0.9 * FULL_SCALE, rise, grid))
        grid = np.linspace(first, last, 2001)
    rise = slope * grid + curvature * grid ** 2
    line = np.polyval(np.polyfit(grid, rise, 1), grid)
    return float(np.max(np.abs(rise - line)))


# Comparator delay law

def delay_law(points, offset):
    """Fit delay = D (s / s8)^-n to the delays less the offset's share, given (slope, delay) points.

    The delay that cmp_delay measures runs from the balance, so the time the
    ramp takes to cover the offset is taken out, and the model adds it back
    through its trip level.
    """
    slopes = np.array([slope for slope, _ in points])
    intrinsic = np.array([delay - offset / slope for slope, delay in points])
    if np.any(intrinsic <= 0):
        raise wave.MeasureError("a delay is shorter than the ramp's time to cover the offset")
    if slopes.max() < 2 * slopes.min():
        raise wave.MeasureError("delays cover too narrow a range of slopes")
    exponent, constant = np.polyfit(np.log(slopes), np.log(intrinsic), 1)
    reference = float(np.exp(np.mean(np.log(slopes[slopes > math.sqrt(slopes.max() * slopes.min())]))))
    return float(np.exp(constant) * reference ** exponent), reference, float(-exponent)


def delay_points(folder):
    names = ["ramp", "az"] + [f"{kind}{index}" for index in range(1, cmp_delay.LEVELS + 1) for kind in ("col", "out")]
    table = wave.load(os.path.join(folder, "delay.txt"), names)
    time, ramp = table["time"], table["ramp"]
    points = []
    for _, start, stop in cmp_delay.SLOPE_WINDOWS:
        for index in range(1, cmp_delay.LEVELS + 1):
            delay, equal = cmp_delay.decision_timing(time, ramp, table[f"col{index}"], table[f"out{index}"],
                                                     table["az"], start, stop)
            slope = (wave.at(time, ramp, equal + 20e-9) - wave.at(time, ramp, equal - 20e-9)) / 40e-9
            if slope <= 0:
                raise wave.MeasureError("ramp not rising at a decision")
            points.append((slope, delay))
    return points


# Stimulus of the column bench

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(expression, known):
    """Value of a SPICE parameter expression that uses numbers with suffixes, names, + - * / and a ? b : c."""
    text = expression.strip().strip("{}").strip()
    ternary = re.fullmatch(r"(.+?)\?(.+?):(.+)", text)
    if ternary:
        condition, first, second = ternary.groups()
        return spice_value(first if spice_value(condition, known) else second, known)
    comparison = re.fullmatch(r"(.+?)(<|>)(.+)", text)
    if comparison:
        left, sign, right = comparison.groups()
        left, right = spice_value(left, known), spice_value(right, known)
        return float(left < right if sign == "<" else left > right)
    tokens = re.findall(r"\d+\.?\d*(?:e[-+]?\d+)?(?:meg|[fpnumk])?|[a-z_]\w*|[-+*/()]|\S", text.lower())
    python = []
    for token in tokens:
        number = re.fullmatch(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])?", token)
        if number:
            python.append(repr(float(number.group(1)) * SI.get(number.group(2) or "", 1.0)))
        elif re.fullmatch(r"[a-z_]\w*", token):
            if token not in known:
                raise wave.MeasureError(f"parameter {token} is not defined")
            python.append(repr(known[token]))
        elif token in "+-*/()":
            python.append(token)
        else:
            raise wave.MeasureError(f"unparsed token '{token}' in {expression}")
    try:
        return float(eval(" ".join(python), {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError) as error:
        raise wave.MeasureError(f"cannot evaluate {expression}: {error}")


def deck_parameters(text, known):
    """Every .param of a deck in order, each evaluated with those before it."""
    values = dict(known)
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            values[name.lower()] = spice_value(expression, values)
    return values


def photocurrent_pulses(text, values):
    """Equivalent rectangular pulses of the deck's Iph source: start, width and current of each."""
    match = re.search(r"^Iph\s+\S+\s+\S+\s+PWL\((.*?)\)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise wave.MeasureError("deck has no Iph PWL source")
    fields = re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1).replace("\n+", " "))
    points = [(spice_value(fields[index], values), spice_value(fields[index + 1], values))
              for index in range(0, len(fields) - 1, 2)]
    pulses = []
    for index in range(1, len(points) - 3, 4):
        (begin, low), (top, current), (last, held), (end, back) = points[index:index + 4]
        if low != 0 or back != 0 or held != current or current <= 0:
            raise wave.MeasureError("Iph is not a train of trapezoids from 0")
        charge = current * ((last - top) + 0.5 * (top - begin) + 0.5 * (end - last))
        pulses.append((0.5 * (begin + top), charge / current, current))
    if len(pulses) != 3:
        raise wave.MeasureError(f"expected three photocurrent pulses, found {len(pulses)}")
    return pulses


def stimulus():
    """Start moments and photocurrent pulses of the column bench at 8x."""
    with open(os.path.join(ROOT, "benches", "conversions.spice")) as handle:
        text = handle.read()
    values = deck_parameters(text, {"slope8x": 1.0})
    starts = [values[f"tstart{index}"] for index in (1, 2, 3)]
    return starts, photocurrent_pulses(text, values)


# Model runs

def write_parameters(path, parameters):
    lines = ["// Model parameters of one corner, written by measure/model.py", "",
             "package model_parameters;"]
    for name, value in parameters.items():
        if isinstance(value, int):
            lines.append(f"  localparam int  {name} = {value};")
        else:
            lines.append(f"  localparam real {name} = {value:.9e};")
    lines.append("endpackage")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compile_model(folder, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise wave.MeasureError(f"{tool} not found")
    package = os.path.join(folder, "model_parameters.sv")
    write_parameters(package, parameters)
    program = os.path.join(folder, "model.vvp")
    sources = [package] + [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", program, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise wave.MeasureError("model does not compile: " + result.stderr.strip()[-300:])
    return program


def run_model(program, folder, mode, arguments):
    print(f"model: running the model, {mode}", flush=True)
    result = subprocess.run(["vvp", "-n", program, f"+mode={mode}", *arguments], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{mode}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "tb_model: done" not in result.stdout:
        raise wave.MeasureError(f"model run {mode} failed, see model_{mode}.log")
    return read_codes(result.stdout)


def read_codes(text):
    """Rows 'code CONVERSION COLUMN CODE OVERFLOW UNDERFLOW' of the model's output."""
    rows = []
    for line in text.splitlines():
        if line.startswith("code "):
            fields = line.split()
            if len(fields) != 6 or not all(field.isdigit() for field in fields[1:]):
                raise wave.MeasureError(f"unparsed code line: {line.strip()[:60]}")
            rows.append(tuple(int(field) for field in fields[1:]))
    if not rows:
        raise wave.MeasureError("model printed no codes")
    return rows


# Figures of the model's codes

def histogram_figures(codes, low, high):
    """DNL and best-fit INL in LSB from the codes of an even sweep, codes 1 to 1022.

    The sweep runs from low to high in LSB, so each inner code expects the
    same share of the samples. A code never hit reads a DNL of -1.
    """
    values = np.asarray(codes)
    if values.size == 0 or np.any(values < 0) or np.any(values >= CODES):
        raise wave.MeasureError("histogram codes missing or outside 0 to 1023")
    counts = np.bincount(values, minlength=CODES)[:CODES]
    inner = counts[1:CODES - 1].astype(float)
    expected = len(values) / (high - low)
    dnl = inner / expected - 1.0
    edges = np.concatenate(([0.0], np.cumsum(inner / expected)))
    steps = np.arange(len(edges), dtype=float)
    inl = edges - steps
    inl = inl - np.polyval(np.polyfit(steps, inl, 1), steps)
    return dnl, inl


def dynamic_range(codes):
    """Range from the mean dark code to the top code over the dark codes' rms spread, dB."""
    values = np.asarray(codes, dtype=float)
    if len(values) < 16:
        raise wave.MeasureError("too few dark codes for a noise figure")
    spread = float(np.std(values))
    if spread <= 0:
        raise wave.MeasureError("dark codes do not spread, so the noise is not resolved")
    return 20 * math.log10((CODES - 1 - float(np.mean(values))) / spread), spread


def agreement(model_codes, transistor_codes):
    """Model code less the transistors' code, conversion by conversion."""
    if len(model_codes) != len(transistor_codes):
        raise wave.MeasureError(f"{len(model_codes)} model codes against {len(transistor_codes)} from transistors")
    return [model - transistor for model, transistor in zip(model_codes, transistor_codes)]


# Bench

def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk:
        raise wave.MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST or PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise wave.MeasureError("ngspice not found")
    cells = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    return header, netlist, cells


def measure():
    folder = wave.run_dir()
    setting = environment()
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise wave.MeasureError("SIGNOFF_TEMP is not set")
    kelvin = float(temperature) + KELVIN
    hits = int(float(os.environ.get("SIGNOFF_HITS", HITS)))
    if not os.path.isfile(os.path.join(ROOT, "build", "rtl", "cosim.vvp")):
        raise wave.MeasureError("build/rtl/cosim.vvp missing, run make rtl")

    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise wave.MeasureError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    # Run the two long decks beside the short ones, three ngspice runs at most
    # The column on transistors takes about 7 minutes, so it runs only at the
    # corners where the model is compared with it.
    corner = os.environ.get("SIGNOFF_CORNER", "")
    compared = corner in COMPARED_CORNERS or float(os.environ.get("SIGNOFF_COMPARE", "0")) > 0
    column = Run("column", "benches/column.sp", folder, setting) if compared else None
    delay_run = Run("cmp_delay", "benches/cmp_delay.sp", folder, setting)
    try:
        model_and_blocks(folder, column, delay_run, setting, kelvin, hits)
    finally:
        for run in (column, delay_run):
            if run is not None:
                run.stop()


def model_and_blocks(folder, column, delay_run, setting, kelvin, hits):
    """Fit the block runs, run the model, and compare it with the column on transistors."""
    blocks = {}
    for name, deck in (("pixel", "benches/model_pixel.sp"), ("ramp", "benches/model_ramp.sp"),
                       ("cmp_offset", "benches/cmp_offset.sp"), ("cmp_noise", "benches/cmp_noise.sp")):
        blocks[name] = Run(name, deck, folder, setting).wait()
    blocks["cmp_delay"] = delay_run.wait()

    # fit the blocks' laws
    pixel = pixel_law(blocks["pixel"], kelvin)
    ramp = ramp_parameters(blocks["ramp"])
    offset_figures = post("cmp_offset", blocks["cmp_offset"])
    offset = single(offset_figures, "offset_mv") * 1e-3
    hysteresis = single(offset_figures, "hysteresis_mv") * 1e-3
    noise = single(post("cmp_noise", blocks["cmp_noise"]), "column_uv") * 1e-6
    delay, reference, exponent = delay_law(delay_points(blocks["cmp_delay"]), offset)

    parameters = dict(latencies())
    parameters["SEED"] = 1
    parameters["TEMPERATURE"] = kelvin
    parameters.update({name: value for name, value in pixel.items() if name.startswith("PIXEL_")})
    parameters["COMPARATOR_COLUMN_FOLLOW"] = pixel["COLUMN_FOLLOW"]
    parameters.update(ramp)
    parameters["COMPARATOR_OFFSET"] = offset
    parameters["COMPARATOR_HYSTERESIS"] = hysteresis
    parameters["COMPARATOR_NOISE"] = noise
    parameters["COMPARATOR_DELAY_8X"] = delay * (ramp["RAMP_SLOPE_8X"] / reference) ** (-exponent)
    parameters["COMPARATOR_DELAY_EXPONENT"] = exponent
    program = compile_model(folder, parameters)

    # report the parameters
    print("model: parameters from the block runs at this corner")
    wave.emit("pixel_reset_slope_mv", pixel["PIXEL_RESET_SLOPE"] * 1e3)
    wave.emit("pixel_reset_check_mv", max(abs(miss) for miss in pixel["reset_misses"]) * 1e3)
    wave.emit("pixel_feedthrough_mv", pixel["PIXEL_FEEDTHROUGH"] * 1e3)
    wave.emit("pixel_capacitance_ff", pixel["PIXEL_CAPACITANCE"] * 1e15)
    wave.emit("pixel_gain", pixel["PIXEL_GAIN"])
    wave.emit("pixel_reset_noise_uv", pixel["reset_noise"] * 1e6)
    wave.emit("column_follow_mv_8x", pixel["COLUMN_FOLLOW"] * ramp["RAMP_SLOPE_8X"] * 1e3)
    for name in ("1X", "8X"):
        wave.emit(f"ramp_start_{name.lower()}_ns", ramp[f"RAMP_START_{name}"] * 1e9)
        wave.emit(f"ramp_slope_{name.lower()}_mv_us", ramp[f"RAMP_SLOPE_{name}"] * 1e-3)
        wave.emit(f"ramp_reached_{name.lower()}_v", ramp[f"RAMP_STOP_{name}"])
    wave.emit("ramp_inl_lsb", ramp_inl(ramp["RAMP_SLOPE_1X"], ramp["RAMP_CURVATURE_1X"])
              / (ramp["RAMP_SLOPE_1X"] * CLOCK_PERIOD))
    wave.emit("offset_mv", offset * 1e3)
    wave.emit("hysteresis_mv", hysteresis * 1e3)
    wave.emit("noise_uv", noise * 1e6)
    wave.emit("delay_8x_ns", parameters["COMPARATOR_DELAY_8X"] * 1e9)
    wave.emit("delay_exponent", exponent)

    # dark frames and the histogram at 1x on the model
    dark = run_model(program, folder, "dark", [f"+conversions={DARK_CONVERSIONS}"])
    range_db, spread = dynamic_range([row[2] for row in dark])
    wave.emit("dark_rms_lsb", spread)
    wave.emit("dr_db", range_db)
    conversions = math.ceil(hits * (CODES + SWEEP_BELOW + SWEEP_ABOVE) / COLUMNS)
    sweep = run_model(program, folder, "histogram", [f"+conversions={conversions}", f"+below={SWEEP_BELOW}",
                                                     f"+above={SWEEP_ABOVE}"])
    codes = [row[2] for row in sweep]
    with open(os.path.join(folder, "histogram.txt"), "w") as handle:
        handle.write("\n".join(str(code) for code in codes) + "\n")
    dnl, inl = histogram_figures(codes, -SWEEP_BELOW, CODES + SWEEP_ABOVE)
    print(f"model: histogram of {len(codes)} codes at 1x from {conversions} conversions of the bank, {hits} a code")
    wave.emit("missing_codes", int(np.count_nonzero(dnl <= -1.0)))
    wave.emit("dnl_lsb", float(np.max(np.abs(dnl))))
    wave.emit("inl_lsb", float(np.max(np.abs(inl))))

    # the column bench's conversions on the model and on transistors
    starts, pulses = stimulus()
    arguments = [f"+start{index}={start * 1e9:.6f}" for index, start in enumerate(starts, 1)]
    for index, (begin, width, current) in enumerate(pulses, 1):
        arguments += [f"+integrate{index}={begin * 1e9:.6f}", f"+width{index}={width * 1e9:.6f}",
                      f"+current{index}={current:.6e}"]
    model_codes = [row[2] for row in run_model(program, folder, "agreement", arguments)]
    if column is None:
        print("model: codes " + " ".join(map(str, model_codes)) + ", the column on transistors is not run at this corner")
        return
    transistor = post("column", column.wait())
    transistor_codes = [int(round(code)) for code in transistor.get("code", [])]
    print("model: codes " + " ".join(map(str, model_codes)) + ", transistors " + " ".join(map(str, transistor_codes)))
    for error in agreement(model_codes, transistor_codes):
        wave.emit("error_counts", error)


if __name__ == "__main__":
    wave.main(measure)
