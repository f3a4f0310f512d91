# ============================================================================
#  measure.py            figures from simulated responses and waveforms
# ============================================================================

import math

import numpy as np

BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
HALF_POWER  = 10.0 * math.log10(2.0)
PASSBAND    = 1950e6
STOPBAND    = 2110e6


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
#  Input checks
# ----------------------------------------------------------------------------

def _axis(values, name, minimum=2):
    try:
        axis = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from error
    if axis.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {axis.shape}")
    if axis.size == 0:
        raise MeasurementError(f"{name} is empty")
    if axis.size < minimum:
        raise MeasurementError(f"{name} has {axis.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(axis)):
        raise MeasurementError(f"{name} holds non-finite values")
    if np.any(np.diff(axis) <= 0.0):
        index = int(np.argmax(np.diff(axis) <= 0.0))
        raise MeasurementError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({axis[index]:.6g} then {axis[index + 1]:.6g})")
    return axis


def _samples(values, name, length, complex_data=True):
    try:
        data = np.asarray(values, dtype=complex if complex_data else float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from error
    if data.ndim != 1 or data.size != length:
        raise MeasurementError(f"{name} has shape {data.shape}, expected ({length},)")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{name} holds non-finite values")
    return data


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {number}")
    if positive and number <= 0.0:
        raise MeasurementError(f"{name} must be positive, not {number:.6g}")
    return number


def _scalar_complex(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise MeasurementError(f"{name} is not finite: {number}")
    return number


def _magnitude_db(h, name):
    magnitude = np.abs(h)
    if np.any(magnitude <= 0.0):
        raise MeasurementError(f"{name} is zero at {int(np.sum(magnitude <= 0.0))} points")
    return 20.0 * np.log10(magnitude)


def _inside(freq, at, name="frequency"):
    at = _scalar(at, name)
    if at < freq[0] or at > freq[-1]:
        raise MeasurementError(
            f"{name} {at:.6g} Hz is outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return at


# ----------------------------------------------------------------------------
#  Frequency response
# ----------------------------------------------------------------------------

def gain_db(freq, h, at):
    """20 log10 |h| at one frequency, linear in dB between sweep points."""
    freq = _axis(freq, "frequency")
    level = _magnitude_db(_samples(h, "response", freq.size), "response")
    at = _inside(freq, at)
    return float(np.interp(at, freq, level))


def _peak(freq, h):
    freq = _axis(freq, "frequency", minimum=3)
    level = _magnitude_db(_samples(h, "response", freq.size), "response")
    index = int(np.argmax(level))
    if index == 0 or index == freq.size - 1:
        raise MeasurementError(
            f"the largest |h| is at the sweep end {freq[index]:.6g} Hz, so no peak lies inside")

    # parabola through the three points around the largest sample
    scale = freq[index + 1] - freq[index - 1]
    x = (freq[index - 1:index + 2] - freq[index]) / scale
    y = level[index - 1:index + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0.0:
        return freq, level, index, freq[index], level[index]
    offset = min(max(-b / (2.0 * a), x[0]), x[2])
    top = a * offset * offset + b * offset + c
    return freq, level, index, freq[index] + offset * scale, top


def peak(freq, h):
    """Frequency of the |h| maximum, refined by a parabola in dB."""
    return float(_peak(freq, h)[3])


def rejection_db(freq, h, passband=PASSBAND, stopband=STOPBAND):
    """Gain at the passband frequency minus gain at the stopband frequency."""
    return gain_db(freq, h, passband) - gain_db(freq, h, stopband)


def _crossing(freq, level, start, stop, step, target):
    for index in range(start, stop, step):
        if level[index] <= target:
            inner = index - step
            fraction = (level[inner] - target) / (level[inner] - level[index])
            return freq[inner] + fraction * (freq[index] - freq[inner])
    return None


def loaded_q(freq, h):
    """Peak frequency over the half-power (-3.01 dB) bandwidth."""
    freq, level, index, centre, top = _peak(freq, h)
    target = top - HALF_POWER
    lower = _crossing(freq, level, index - 1, -1, -1, target)
    upper = _crossing(freq, level, index + 1, freq.size, 1, target)
    if lower is None or upper is None:
        side = "lower" if lower is None else "upper"
        raise MeasurementError(f"the {side} -3 dB point lies outside the sweep")
    return float(centre / (upper - lower))


def zero_crossing(freq, y):
    """Frequency where imag(y) changes sign, and real(y) there.

    Of every interval where imag(y) changes sign (or touches zero), the one
    whose centre is nearest the centre of the sweep is taken, the lower one
    on a tie. Both parts are linear between sweep points. Returns (f, g).
    """
    freq = _axis(freq, "frequency")
    admittance = _samples(y, "admittance", freq.size)
    susceptance = admittance.imag
    conductance = admittance.real

    candidates = []
    for index in range(freq.size - 1):
        left, right = susceptance[index], susceptance[index + 1]
        if left == 0.0:
            crossing = freq[index]
        elif left * right < 0.0:
            crossing = freq[index] + left / (left - right) * (freq[index + 1] - freq[index])
        else:
            continue
        middle = 0.5 * (freq[index] + freq[index + 1])
        candidates.append((abs(middle - 0.5 * (freq[0] + freq[-1])), crossing))
    if susceptance[-1] == 0.0:
        candidates.append((abs(freq[-1] - 0.5 * (freq[0] + freq[-1])), freq[-1]))
    if not candidates:
        raise MeasurementError("imag(y) never changes sign over the sweep")

    distance = min(candidate[0] for candidate in candidates)
    crossing = min(f for d, f in candidates if d == distance)
    return float(crossing), float(np.interp(crossing, freq, conductance))


# ----------------------------------------------------------------------------
#  Large signal
# ----------------------------------------------------------------------------

def compression_point(pin_dbm, pout_dbm, small_signal_points=3):
    """Output power (dBm) where the gain has fallen 1 dB from small signal.

    The small-signal gain is the mean over the lowest input powers. The
    first fall through 1 dB is interpolated linearly in input power.
    """
    if int(small_signal_points) != small_signal_points or small_signal_points < 1:
        raise MeasurementError("small_signal_points must be a positive integer")
    pin = _axis(pin_dbm, "input power", minimum=small_signal_points + 1)
    pout = _samples(pout_dbm, "output power", pin.size, complex_data=False)
    gain = pout - pin
    small_signal = float(np.mean(gain[:small_signal_points]))
    fall = small_signal - gain

    beyond = np.nonzero(fall >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(
            f"the gain falls at most {np.max(fall):.3f} dB up to {pin[-1]:.2f} dBm input, "
            f"never 1 dB")
    index = int(beyond[0])
    if index < small_signal_points:
        raise MeasurementError(
            f"the gain already falls 1 dB at {pin[index]:.2f} dBm, inside the "
            f"small-signal points")

    fraction = (1.0 - fall[index - 1]) / (fall[index] - fall[index - 1])
    pin_1db = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return float(pin_1db + small_signal - 1.0)


# ----------------------------------------------------------------------------
#  Transient
# ----------------------------------------------------------------------------

def tone_amplitude(t, v, freq, t_start, t_stop):
    """Amplitude of a sinusoid of known frequency inside a time window, the
    magnitude of its phasor. For a 0.8 V tone at 1950 MHz with 20 mV of
    100 MHz ripple and an offset, over a 100 ns window of random steps, the
    error is within 1e-6 of the amplitude for steps of 2 to 20 ps and within
    2e-5 for steps of 2 to 100 ps.
    """
    return abs(tone_phasor(t, v, freq, t_start, t_stop))


def tone_phasor(t, v, freq, t_start, t_stop):
    """Complex amplitude P of a tone inside a time window, the tone being
    Re(P exp(j 2 pi f t)) with t counted from zero, so that phasors from
    one run share their reference. Cosine, sine and offset are fitted by
    least squares, each sample weighted by its share of the window
    (trapezoid rule), so that uneven simulator steps do not bias the fit."""
    time = _axis(t, "time", minimum=3)
    wave = _samples(v, "waveform", time.size, complex_data=False)
    freq = _scalar(freq, "tone frequency", positive=True)
    t_start = _scalar(t_start, "window start")
    t_stop = _scalar(t_stop, "window stop")
    if t_stop <= t_start:
        raise MeasurementError(f"window stop {t_stop:.6g} s is not after its start {t_start:.6g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s is outside the data "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    if (t_stop - t_start) * freq < 1.0:
        raise MeasurementError("the window holds less than one period of the tone")

    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(window, time, wave)
    if window.size < 4.0 * (t_stop - t_start) * freq:
        raise MeasurementError(
            f"{window.size} samples in the window, fewer than 4 per period of the tone")

    spans = np.diff(window)
    weight = np.sqrt(0.5 * (np.concatenate((spans, [0.0])) + np.concatenate(([0.0], spans))))
    phase = 2.0 * np.pi * freq * window
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    solution = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)[0]
    return complex(solution[0], -solution[1])


def envelope_decay_db(t, v, freq, early, late):
    """Tone amplitude in the early window over the late one, in dB."""
    windows = []
    for name, window in (("early", early), ("late", late)):
        try:
            start, stop = window
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"the {name} window must be (start, stop): {window!r}") from error
        windows.append((start, stop))
    first = tone_amplitude(t, v, freq, *windows[0])
    last = tone_amplitude(t, v, freq, *windows[1])
    if first <= 0.0 or last <= 0.0:
        raise MeasurementError("a window holds no tone at all")
    return 20.0 * math.log10(first / last)


# ----------------------------------------------------------------------------
#  Rise with amplitude
# ----------------------------------------------------------------------------

def _curve(amplitude, value):
    level = _axis(amplitude, "amplitude")
    if level[0] <= 0.0:
        raise MeasurementError(f"amplitudes must be positive, the first is {level[0]:.6g}")
    return level, _samples(value, "values", level.size, complex_data=False)


def rise_point(amplitude, conductance, rise):
    """Amplitude at which the conductance first exceeds its value at the
    first, small-signal point by the fraction rise, linear in amplitude
    squared between points."""
    level, conductance = _curve(amplitude, conductance)
    rise = _scalar(rise, "rise", positive=True)
    if conductance[0] <= 0.0:
        raise MeasurementError(
            f"the small-signal conductance is {conductance[0]:.6g}, a rise needs it positive")

    relative = conductance / conductance[0] - 1.0
    beyond = np.nonzero(relative >= rise)[0]
    if beyond.size == 0:
        raise MeasurementError(
            f"the conductance rises at most {100.0 * np.max(relative):.2f} % up to "
            f"{level[-1]:.6g}, never {100.0 * rise:.2f} %")
    index = int(beyond[0])
    fraction = (rise - relative[index - 1]) / (relative[index] - relative[index - 1])
    square = level[index - 1] ** 2 + fraction * (level[index] ** 2 - level[index - 1] ** 2)
    return float(math.sqrt(square))


def at_amplitude(amplitude, value, at):
    """Value at one amplitude, linear in amplitude squared between points.

    Below the first point its value holds, as that point is small signal.
    """
    level, value = _curve(amplitude, value)
    at = _scalar(at, "amplitude", positive=True)
    if at > level[-1]:
        raise MeasurementError(f"amplitude {at:.6g} is above the last point {level[-1]:.6g}")
    return float(np.interp(at * at, level * level, value))


def square_fit(amplitude, value, up_to):
    """Intercept and slope of value against amplitude squared, fitted by
    least squares over the points at or below up_to."""
    level, value = _curve(amplitude, value)
    up_to = _scalar(up_to, "amplitude limit", positive=True)
    chosen = level <= up_to
    if np.count_nonzero(chosen) < 2:
        raise MeasurementError(
            f"{np.count_nonzero(chosen)} points at or below {up_to:.6g}, at least 2 are needed")
    slope, intercept = np.polyfit(level[chosen] ** 2, value[chosen], 1)
    return float(intercept), float(slope)


def compression_shares(small, large, conductance_small, conductance_large):
    """Split the fall of the gain from input pins to output between the
    stages, in dB. small and large hold the peak amplitudes at the input
    pins, the tank and the output for a small and a large drive. The cell's
    share is the rise of the net tank conductance, the gm stage takes the
    rest of the fall from input to tank, and the buffer the fall from tank
    to output."""
    amplitudes = {}
    for label, drive in (("small", small), ("large", large)):
        try:
            amplitudes[label] = [_scalar(drive[node], f"{label} {node} amplitude", positive=True)
                                 for node in ("input", "tank", "output")]
        except (KeyError, TypeError) as error:
            raise MeasurementError(f"the {label} drive lacks an amplitude: {error}") from error
    g_small = _scalar(conductance_small, "small-signal conductance", positive=True)
    g_large = _scalar(conductance_large, "large-signal conductance", positive=True)

    def fall(first, second):
        ratio_small = amplitudes["small"][second] / amplitudes["small"][first]
        ratio_large = amplitudes["large"][second] / amplitudes["large"][first]
        return 20.0 * math.log10(ratio_small / ratio_large)

    front = fall(0, 1)
    cell = 20.0 * math.log10(g_large / g_small)
    return {"total": fall(0, 2), "cell": cell, "gm": front - cell, "buffer": fall(1, 2)}


def largest_dnl(currents):
    """Largest differential nonlinearity, in LSB, of an output current
    taken at every code from the lowest up. The LSB is the end-point
    step, full scale over the number of steps."""
    try:
        current = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"DAC current is not numeric: {error}") from error
    if current.ndim != 1 or current.size < 3:
        raise MeasurementError(f"DAC current needs at least 3 codes in one row, not shape {current.shape}")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("a DAC current is not a number")
    lsb = (current[-1] - current[0]) / (current.size - 1)
    if lsb <= 0.0:
        raise MeasurementError(f"the DAC current falls or stays flat over its codes ({lsb:.4g} A a step)")
    return float(np.max(np.abs(np.diff(current) / lsb - 1.0)))


def signed_q(quality, conductance):
    """Loaded Q with the sign of the tank's net conductance at f0. An AC
    response peaks alike for a small positive or negative conductance, so
    a tank that would oscillate reads negative."""
    quality = _scalar(quality, "loaded Q", positive=True)
    conductance = _scalar(conductance, "net conductance")
    if conductance == 0.0:
        raise MeasurementError("the net conductance is exactly zero, the tank sits at onset")
    return quality if conductance > 0.0 else -quality


def settling(time, values, target, start, period, band, window):
    """How a waveform reaches a target after start: the error of its mean
    over the last window and its peak-to-peak there, both in percent of the
    target, and the time after start at which its moving average over one
    period last lay outside the band (a share of the target), zero where it
    never did. The waveform is resampled onto a grid of a twentieth of a
    period."""
    time = _axis(time, "time")
    values = _samples(values, "waveform", time.size, complex_data=False)
    target = _scalar(target, "target", positive=True)
    start = _scalar(start, "start")
    period = _scalar(period, "period", positive=True)
    band = _scalar(band, "band", positive=True)
    window = _scalar(window, "window", positive=True)
    if time[-1] - max(start, time[0]) < max(2 * period, window):
        raise MeasurementError(f"the waveform ends {time[-1] - start:.3g} s after start, "
                               f"under two periods or the window")

    grid = np.arange(time[0], time[-1], period / 20)
    sampled = np.interp(grid, time, values)
    smooth = np.convolve(sampled, np.ones(20) / 20, mode="valid")
    centre = grid[10:10 + smooth.size]
    last = grid >= time[-1] - window
    error = abs(sampled[last].mean() / target - 1.0) * 100.0
    ripple = float(np.ptp(sampled[last])) / target * 100.0
    outside = np.nonzero((np.abs(smooth / target - 1.0) > band) & (centre >= start))[0]
    settle = float(centre[outside[-1]] - start) if outside.size else 0.0
    return error, ripple, settle


# ----------------------------------------------------------------------------
#  Selection over back-off codes
# ----------------------------------------------------------------------------

def worst(values, key, pick=min):
    """The worst figure over several results, and the entry it came from.

    values maps an entry (a back-off code, say) to its figures, or is a
    sequence of figures indexed by position. Returns (value, entry), the
    first entry on a tie.
    """
    if pick not in (min, max):
        raise MeasurementError("pick must be min or max")
    try:
        entries = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    except TypeError as error:
        raise MeasurementError(f"results are not a collection: {error}") from error
    if not entries:
        raise MeasurementError("no results to choose from")

    figures = []
    for entry, result in entries:
        try:
            figure = result[key]
        except (KeyError, IndexError, TypeError) as error:
            raise MeasurementError(f"entry {entry!r} has no figure {key!r}") from error
        figures.append((_scalar(figure, f"{key} of entry {entry!r}"), entry))

    chosen = pick(figure for figure, entry in figures)
    return chosen, next(entry for figure, entry in figures if figure == chosen)


# ----------------------------------------------------------------------------
#  Noise, supply rejection, power
# ----------------------------------------------------------------------------

def noise_figure_db(input_noise_v_per_rthz, source_ohm=100.0, *, temp_c):
    """Noise figure with the source resistor taken at 290 K."""
    density = _scalar(input_noise_v_per_rthz, "input noise", positive=True)
    source_ohm = _scalar(source_ohm, "source resistance", positive=True)
    temp_c = _scalar(temp_c, "temperature")
    if temp_c + KELVIN <= 0.0:
        raise MeasurementError(f"temperature {temp_c:.6g} C is below absolute zero")

    # The input-referred density of .noise holds the source resistor's own
    # noise at the simulation temperature. That part is removed and the rest
    # is compared with the source at 290 K, as the standard noise factor has it.
    source = 4.0 * BOLTZMANN * (temp_c + KELVIN) * source_ohm
    reference = 4.0 * BOLTZMANN * 290.0 * source_ohm
    total = density * density
    if total < source * (1.0 - 1e-9):
        raise MeasurementError(
            f"input noise {density:.4g} V/rtHz is below the source's own "
            f"{math.sqrt(source):.4g} V/rtHz")
    added = max(total - source, 0.0)
    return 10.0 * math.log10(1.0 + added / reference)


def psrr_db(supply_ac, out_diff_ac):
    """20 log10 of the supply amplitude over the differential output."""
    supply = abs(_scalar_complex(supply_ac, "supply amplitude"))
    output = abs(_scalar_complex(out_diff_ac, "output amplitude"))
    if supply == 0.0:
        raise MeasurementError("the supply amplitude is zero")
    if output == 0.0:
        raise MeasurementError("the differential output is exactly zero, so the ratio is infinite")
    return 20.0 * math.log10(supply / output)


def dbm(v_peak_diff, load_ohm=100.0):
    """Power of a differential sine of this peak amplitude into the load."""
    amplitude = _scalar(v_peak_diff, "peak amplitude", positive=True)
    load_ohm = _scalar(load_ohm, "load resistance", positive=True)
    return 10.0 * math.log10(amplitude * amplitude / (2.0 * load_ohm) / 1e-3)
