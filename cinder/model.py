"""The timed real-number model of the channel: its parameters from the block
runs, and conversions of the model with the conversion logic in Icarus."""

import math
import re
import shutil
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import bench, ramp
from .spice import ROOT, SimulationError, read_table
from .trim import CODES

SOURCES = [ROOT / "rtl" / "ctrl.sv", ROOT / "model" / "channel_model.sv", ROOT / "model" / "model_tb.sv"]
CYCLE = bench.CYCLE
LSB = ramp.LSB
# az opens on the falling clock edge of the last pre-run cycle, 7.5 cycles after the ramp's release
AZ_OPEN_CODES = 7.5
# the ramp is held this long before its release in the trim search's transient
RESET_HOLD = 4 * CYCLE
RESULT = re.compile(
    r"^conversion (\d+) signal_v (\S+) code (\d+) cds (-?\d+) over ([01]) under ([01]) "
    r"reset_count (\d+) reset_crossing (\S+)$", re.MULTILINE)


@dataclass
class Parameters:
    slope_trim0: float     # V/s at the reset level, trim code 0
    slope_per_code: float  # V/s a trim code
    ramp_droop: float      # 1/V
    ramp_reset: float      # V
    ramp_delay: float      # s
    az_offset: float       # V of ramp over its auto-zero level at the balance
    t_i: float             # s
    noise_cds: float       # V rms after CDS
    seed: int = 1

    def slope(self, trim):
        return self.slope_trim0 + trim * self.slope_per_code

    def plusargs(self, noise=True):
        values = asdict(self)
        if not noise:
            values["noise_cds"] = 0.0
        return [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
                for name, value in values.items()]


def rise(elapsed, slope, droop):
    """The model's ramp above its reset level, elapsed seconds after its rise begins."""
    if elapsed <= 0:
        return 0.0
    x = droop * slope * elapsed
    if abs(x) < 1e-9:
        return slope * elapsed
    return (1.0 - math.exp(-x)) / droop


@dataclass
class RampShape:
    slope: float   # V/s at the reset level
    droop: float   # 1/V
    reset: float   # V
    delay: float   # s


def ramp_shape(t, v, release=bench.RAMP_RELEASE, low=bench.FIT_LOW, high=bench.FIT_HIGH):
    """Reset level, release delay, initial slope and droop of one ramp transient.

    A quadratic in time stands for the model's exponential rise, whose droop is
    far below 1 over the span, so the two agree to its square.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    held = (t >= release - RESET_HOLD) & (t < release)
    if np.count_nonzero(held) < 3:
        raise ValueError("too few points while the ramp is held")
    reset = float(np.mean(v[held]))
    tw, vw = ramp.window(t, v, low, high)
    c2, c1, c0 = np.polyfit(tw - release, vw - reset, 2)
    if not c1 > 0:
        raise ValueError("the ramp does not rise")
    # time after the release at which the fitted rise leaves the reset level
    start = -c0 / c1
    if c2 != 0:
        roots = np.roots([c2, c1, c0])
        roots = roots[np.isreal(roots)].real
        if roots.size == 0:
            raise ValueError("the fitted ramp never leaves its reset level")
        start = float(roots[np.argmin(np.abs(roots - start))])
    slope = c1 + 2 * c2 * start
    return RampShape(slope=float(slope), droop=float(-2 * c2 / slope ** 2), reset=reset, delay=float(start))


def parameters(run, trim_code, slopes, view, search_name="trim_search", seed=1):
    """Model parameters from one trim search and one noise run at the same corner.

    The slopes at codes 0 and 31 set the slope per code, scaled from the line
    fits to the slope at the reset level that the chosen code's own transient
    shows. The stored offset is the ramp's rise from its level when az opens to
    the dark reset crossing of the transistor channel.
    """
    for code in (CODES[0], CODES[-1], trim_code):
        if code not in slopes:
            raise SimulationError(f"the trim search did not measure code {code}")
    table = read_table(run.path(f"{search_name}_{trim_code}.txt"), ["time", "v(ramp)"])
    try:
        shape = ramp_shape(table["time"], table["v(ramp)"])
    except ValueError as error:
        raise SimulationError(f"ramp at trim code {trim_code}: {error}") from None
    scale = shape.slope / slopes[trim_code]
    per_code = (slopes[CODES[-1]] - slopes[CODES[0]]) / (CODES[-1] - CODES[0])
    crossing = view.dark.get("reset_crossing_code")
    if crossing is None:
        raise SimulationError("the noise run gave no reset crossing")
    result = Parameters(slope_trim0=slopes[CODES[0]] * scale,
                        slope_per_code=per_code * scale,
                        ramp_droop=shape.droop,
                        ramp_reset=shape.reset,
                        ramp_delay=shape.delay,
                        az_offset=0.0,
                        t_i=view.t_i,
                        noise_cds=math.sqrt(view.worst(1024)[0]),
                        seed=seed)
    result.az_offset = stored_offset(result, trim_code, crossing)
    return result


def stored_offset(parameters, trim_code, crossing_code):
    """az_offset that puts the model's reset crossing at crossing_code after the ramp's release."""
    slope = parameters.slope(trim_code)

    def height(codes):
        return rise(codes * CYCLE - parameters.ramp_delay, slope, parameters.ramp_droop)

    return height(crossing_code) - height(AZ_OPEN_CODES)


def build(directory):
    """Compile the logic, the model and its testbench into directory/model.vvp."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise SimulationError("iverilog not found")
    image = Path(directory) / "model.vvp"
    done = subprocess.run([compiler, "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise SimulationError("iverilog failed: " + (done.stdout + done.stderr).strip())
    return image


def convert(directory, parameters, trim_code, conversions, name="model", noise=False, idle=2e-6):
    """Convert (signal in V, ramp length) pairs on the model, the first from idle
    and the rest back to back; returns one dict a conversion."""
    directory = Path(directory)
    image = directory / "model.vvp"
    if not image.is_file():
        image = build(directory)
    conversions = list(conversions)
    if not conversions:
        raise ValueError("no conversion asked for")
    listing = directory / f"{name}_signals.txt"
    listing.write_text("".join(f"{signal:.9e} {int(length)}\n" for signal, length in conversions))
    runner = shutil.which("vvp")
    if runner is None:
        raise SimulationError("vvp not found")
    command = [runner, "-n", str(image), f"+signals={listing}", f"+trim={trim_code}", f"+idle={idle:.6e}",
               *parameters.plusargs(noise)]
    log = directory / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=directory, stdout=out, stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise SimulationError(f"model run {name} failed (exit code {done.returncode}), see {log}")
    rows = RESULT.findall(text)
    if len(rows) != len(conversions) or f"done {len(conversions)} conversions" not in text:
        raise SimulationError(f"model run {name}: {len(rows)} of {len(conversions)} results, see {log}")
    results = []
    for index, row in enumerate(rows):
        number, signal, code, cds, over, under, reset_count, crossing = row
        if int(number) != index + 1:
            raise SimulationError(f"model run {name}: results out of order")
        results.append({"signal": float(signal), "code": int(code), "cds": int(cds),
                        "over": over == "1", "under": under == "1",
                        "reset_count": int(reset_count), "reset_crossing_code": float(crossing)})
    return results


def transitions(levels, codes):
    """Input levels at which the code first reaches each value, taken halfway
    between the two sweep points around it; codes must not fall as the input rises."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.ndim != 1 or levels.shape != codes.shape or levels.size < 3:
        raise ValueError("levels and codes must be matching columns of at least 3 points")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("the sweep levels must rise")
    if np.any(np.diff(codes) < 0):
        falls = int(np.count_nonzero(np.diff(codes) < 0))
        raise ValueError(f"the code falls {falls} times as the input rises")
    values = np.arange(codes[0] + 1, codes[-1] + 1)
    if values.size < 3:
        raise ValueError("the sweep covers fewer than 3 code transitions")
    first = np.searchsorted(codes, values, side="left")
    return values, 0.5 * (levels[first - 1] + levels[first])


def linearity(levels, codes):
    """Largest |INL| and |DNL| in LSB against the best-fit line through the
    transition levels; a missing code reads as a DNL of -1."""
    values, levels = transitions(levels, codes)
    width, offset = np.polyfit(values, levels, 1)
    if not width > 0:
        raise ValueError("the transfer does not rise")
    inl = (levels - (offset + width * values)) / width
    dnl = np.diff(levels) / width - 1.0
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), width


def sweep_plan(points, low=-0.5 * LSB, high=1024.5 * LSB, margin_codes=96, longest=1088):
    """Evenly spaced inputs over the span, each with a signal ramp that ends
    margin_codes past its code, to keep the run short."""
    levels = np.linspace(low, high, points)
    lengths = np.minimum(longest, np.ceil(np.maximum(levels, 0) / LSB) + margin_codes).astype(int)
    return list(zip(levels, lengths))


def transfer_error(levels, codes, bin_codes=16):
    """Distance of the codes from their best-fit line in LSB: its rms over the
    sweep, and the largest of its means over bins of bin_codes codes, which
    averages the noise and the quantisation out of an INL taken with noise on."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != codes.shape:
        raise ValueError("levels and codes must be matching columns")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("the sweep levels must rise")
    gain, offset = np.polyfit(levels, codes, 1)
    if not gain > 0:
        raise ValueError("the transfer does not rise")
    fitted = gain * levels + offset
    error = codes - fitted
    bins = np.floor((fitted - fitted[0]) / bin_codes).astype(int)
    counts = np.bincount(bins)
    whole = counts[:-1] if counts.size > 1 else counts
    if whole.size < 4 or whole.min() < 8:
        raise ValueError("fewer than 4 bins, or fewer than 8 points in a bin")
    means = np.bincount(bins, weights=error)[:whole.size] / whole
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(means)))
