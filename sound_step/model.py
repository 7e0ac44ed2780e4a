"""Error model of one conversion: the integrator, quantizer, residue sampling and SAR as difference equations."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from numba import njit
from scipy import fft, integrate, optimize, signal
from scipy.optimize import elementwise

from sound_step import digital, trim

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
COARSE_CYCLES = digital.COARSE_CYCLES
SAR_BITS = digital.SAR_BITS
SWITCHED_BITS = SAR_BITS - 1
CHOP_CYCLE = digital.CHOP_REQUEST_CYCLE
COUNTS_PER_VREF = 2**14
COARSE_WEIGHT = digital.COARSE_WEIGHT
LSB_COUNTS = 5 / 3
TRIM_WEIGHTS = (8, 4, 2, 1)
TRIM_CODES = range(-8, 8)


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Everything one conversion depends on, in volts, farads, seconds and kelvin."""

    vref: float
    temperature: float

    # capacitors, the mean of the P and N sides
    sampling: float
    integration: float
    trim_units: np.ndarray
    summing_parasitic: float
    sar_bits: np.ndarray
    sar_dummy: float

    # OTA in the integration phase
    gain_outputs: np.ndarray
    gains: np.ndarray
    ota_offset: float
    swap_outputs: np.ndarray
    swap_steps: np.ndarray
    unity_frequency: float
    phase_margin: float
    slew_rate: float
    settling_time: float
    integration_time: float
    ota_cycle_noise: float

    # charge step on u as ph2 ends, by the d of that integration: constant + odd d + even |d|
    ph2_end_constant: float
    ph2_end_odd: float
    ph2_end_even: float

    # reference across Cs's bottom plates as ph2 ends, below vref by its drop in the source resistance
    dac_reference: float

    # residue sampling onto the SAR array
    residue_unity_frequency: float
    residue_resistance: float
    track_time: float

    # comparators
    threshold_high: float
    threshold_low: float
    sar_offset: float
    sar_noise: float

    sources: dict = field(default_factory=dict)

    def trim_split(self, code):
        """Trim capacitance engaged in Ci and left on the summing node at one code."""
        if code not in TRIM_CODES:
            raise ModelError(f"trim code {code} lies outside -8..7")
        bits = code & 0xF
        engaged = np.array([1 - (bits >> 3 & 1), bits >> 2 & 1, bits >> 1 & 1, bits & 1], dtype=float)
        on = float(np.dot(engaged, self.trim_units))
        return on, float(np.sum(self.trim_units)) - on

    def interstage_gain(self, code):
        on, _ = self.trim_split(code)
        return self.sampling / (self.integration + on)

    def feedback_factor(self, code):
        on, off = self.trim_split(code)
        ci = self.integration + on
        return ci / (ci + self.sampling + self.summing_parasitic + off)


def nominal(vref=1.2, temperature=27.0):
    """An ideal converter at 5 fF a unit: no OTA error, exact thresholds and a silent SAR."""
    unit = 5e-15
    outputs = np.linspace(-1.2, 1.2, 5)
    return Parameters(
        vref=vref, temperature=temperature,
        sampling=200 * unit, integration=392 * unit, trim_units=np.array(TRIM_WEIGHTS, float) * unit,
        summing_parasitic=0.0, sar_bits=4e-15 * 2.0 ** np.arange(9, 0, -1), sar_dummy=2 * 4e-15,
        gain_outputs=outputs, gains=np.full(outputs.size, 1e12), ota_offset=0.0,
        swap_outputs=np.array([-0.86, 0.0, 0.86]), swap_steps=np.zeros(3),
        unity_frequency=1e12, phase_margin=90.0, slew_rate=1e15, settling_time=1e-15, integration_time=242e-9,
        ota_cycle_noise=0.0, ph2_end_constant=0.0, ph2_end_odd=0.0, ph2_end_even=0.0, dac_reference=vref,
        residue_unity_frequency=1e12, residue_resistance=0.0, track_time=450e-9,
        threshold_high=0.3 * vref, threshold_low=0.3 * vref, sar_offset=0.0, sar_noise=0.0,
        sources={"all": "ideal"})


# OTA figures the loop uses

def error_table(params):
    """Summing-node error against the differential output, the integral of du/A(u), on a fine grid."""
    outputs = np.asarray(params.gain_outputs, float)
    gains = np.asarray(params.gains, float)
    if outputs.ndim != 1 or outputs.size < 2 or outputs.shape != gains.shape or np.any(np.diff(outputs) <= 0):
        raise ModelError("the OTA gain table needs rising outputs and one gain each")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ModelError("the OTA gain table holds a gain that is not a positive number")
    grid = np.linspace(outputs[0], outputs[-1], 801)
    inverse = np.interp(grid, outputs, 1 / gains)
    error = integrate.cumulative_trapezoid(inverse, grid, initial=0.0)
    return grid, error - np.interp(0.0, grid, error)


def damping(phase_margin):
    """Damping of the two-pole closed loop that has this phase margin."""
    if not 0 < phase_margin < 90:
        return 1.0

    def excess(zeta):
        return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2))) - phase_margin

    # Margins beyond the bracket (above 76.3 deg or below 0.11 deg) keep its end.
    low, high = 1e-3, 1.0
    if excess(high) <= 0:
        return high
    if excess(low) >= 0:
        return low
    return optimize.brentq(excess, low, high, xtol=1e-15)


def settling(params):
    """Natural frequency and damping of the closed loop, and the error below which it settles linearly.

    The envelope decays with the time constant of the measured step response's tail, and the
    phase margin of the loop run sets the damping.
    """
    zeta = min(damping(params.phase_margin), 0.999)
    natural = 1 / (zeta * params.settling_time)
    return natural, zeta, params.slew_rate * params.settling_time


def residue_time_constant(params):
    array = float(np.sum(params.sar_bits) + params.sar_dummy)
    return 1 / (2 * math.pi * params.residue_unity_frequency) + params.residue_resistance * array


def noise_terms(params, code=0):
    """Input-referred noise of one conversion by source, volts rms, from kT/C and the OTA's sampled noise."""
    kt = BOLTZMANN * (params.temperature + CELSIUS)
    gain = params.interstage_gain(code)
    on, _ = params.trim_split(code)
    array = float(np.sum(params.sar_bits) + params.sar_dummy)
    to_input = 1 / (COARSE_CYCLES * gain)
    return {
        "sampling": math.sqrt(4 * kt / (params.sampling * COARSE_CYCLES)),
        "ota": params.ota_cycle_noise * math.sqrt(COARSE_CYCLES) * to_input,
        "integration_reset": math.sqrt(2 * kt / (params.integration + on)) * to_input,
        "sar_array": math.sqrt(2 * kt / array) * to_input,
        "sar_comparator": params.sar_noise * to_input,
    }


def chop_signs():
    return np.where(np.arange(1, COARSE_CYCLES + 1) <= CHOP_CYCLE, 1.0, -1.0)


def sampled_noise(frequencies, density, period, split=4e6, signs=None):
    """Per-cycle rms that gives the variance of the chopped sum of 64 samples of a noise of this density.

    Below split the sum's own response is integrated against the density on a fine grid, so the
    flicker noise that the chop cancels is left out. Above it the response averages to 64.
    """
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 10:
        raise ModelError("a noise spectrum needs one density for each frequency")
    if np.any(np.diff(frequencies) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise spectrum is garbled")
    if frequencies[-1] <= split:
        raise ModelError(f"the noise spectrum ends at {frequencies[-1]:g} Hz, below {split:g} Hz")
    low = frequencies[0]
    grid = np.concatenate([np.geomspace(low, 1e4, 400, endpoint=False), np.arange(1e4, split, 50.0)])
    power = np.exp(np.interp(np.log(grid), np.log(frequencies), 2 * np.log(density)))
    signs = chop_signs() if signs is None else np.asarray(signs, float)
    _, sum_response = signal.freqz(signs, worN=grid, fs=1 / period)
    response = np.abs(sum_response) ** 2
    below = np.trapezoid(power * response, grid)
    above_frequencies = frequencies[frequencies >= split]
    above_power = density[frequencies >= split] ** 2
    above = COARSE_CYCLES * np.trapezoid(above_power, above_frequencies)
    return math.sqrt((below + above) / COARSE_CYCLES)


def total_noise(params, code=0):
    return math.sqrt(sum(value**2 for value in noise_terms(params, code).values()))


# One conversion

@njit(cache=True)
def _settled(step, time, natural, zeta, linear, slew_rate):
    """What is left of one step at the end of the phase: slewing first, then second-order settling."""
    size = abs(step)
    if size == 0.0:
        return 0.0
    start = 0.0
    if size > linear:
        start = min((size - linear) / slew_rate, time)
        size = linear
    left = time - start
    if left <= 0.0:
        return math.copysign(abs(step) - slew_rate * time, step)
    root = math.sqrt(1 - zeta * zeta)
    ringing = math.cos(natural * root * left) + zeta / root * math.sin(natural * root * left)
    return math.copysign(size, step) * math.exp(-zeta * natural * left) * ringing


@njit(cache=True)
def _error(u, grid, table):
    """Linear interpolation on the uniform grid of error_table, held at its ends."""
    position = (u - grid[0]) / (grid[1] - grid[0])
    if position <= 0.0:
        return table[0]
    last = table.size - 1
    if position >= last:
        return table[last]
    index = int(position)
    fraction = position - index
    return table[index] + fraction * (table[index + 1] - table[index])


@njit(cache=True)
def _swap_step(u, outputs, steps):
    if u <= outputs[0]:
        return steps[0]
    for index in range(1, outputs.size):
        if u <= outputs[index]:
            fraction = (u - outputs[index - 1]) / (outputs[index] - outputs[index - 1])
            return steps[index - 1] + fraction * (steps[index] - steps[index - 1])
    return steps[outputs.size - 1]


@njit(cache=True)
def _convert(vins, vref, vdac, cs, ci, cp, grid, table, offset, swap_outputs, swap_steps,
             natural, zeta, linear, slew_rate, slew_time, cycle_noise, kt_sampling,
             step_constant, step_odd, step_even, track_fraction, kt_array, high, low, caps, total, sar_offset, sar_noise,
             seed, noisy, codes, coarse, fine, residues):
    if noisy:
        np.random.seed(seed)
    count = vins.size
    for index in range(count):
        vin = vins[index]
        u = 0.0
        error = offset
        d = 0
        n = 0

        # coarse cycles
        for cycle in range(1, COARSE_CYCLES + 1):
            sign = 1.0 if cycle <= CHOP_CYCLE else -1.0
            sample = vin
            if noisy:
                sample += kt_sampling * np.random.standard_normal()
            target = u + cs / ci * (sample - d * vdac)

            # the summing node ends at the error voltage of the new output, so solve for it
            new_error = sign * offset + _error(target, grid, table)
            for _ in range(3):
                settled = u + cs / ci * (sample - d * vdac) - ((ci + cs + cp) * new_error - (ci + cp) * error) / ci
                new_error = sign * offset + _error(settled, grid, table)
            settled -= _settled(settled - u, slew_time, natural, zeta, linear, slew_rate)
            if noisy:
                settled += cycle_noise * np.random.standard_normal()

            # Charge reaches Ci as ph2 opens, and its part that follows d acts as an error of the DAC step.
            # The trim matches the interstage gain to that step, so it stays as a gain error of the whole word.
            u = settled + step_constant + step_odd * d + step_even * abs(d)
            error = new_error

            # the swap after the strobe of cycle 32 moves the held output
            if cycle == CHOP_CYCLE:
                u += _swap_step(u, swap_outputs, swap_steps)
                new_error = -offset + _error(u, grid, table)
                u -= (ci + cp) * (new_error - error) / ci
                error = new_error

            hi = 1 if u > high else 0
            lo = 1 if u < -low else 0
            if cycle < COARSE_CYCLES:
                n += hi - lo
            d = hi - lo

        # residue onto the array and the SAR search
        residue = u * track_fraction
        if noisy:
            residue += kt_array * np.random.standard_normal()
        level = 0.0
        s = 0
        for bit in range(SAR_BITS - 1, -1, -1):
            drive = residue - level - sar_offset
            if noisy:
                drive += sar_noise * np.random.standard_normal()
            decided = 1 if drive >= 0.0 else 0
            s = 2 * s + decided
            if bit > 0:
                level += (2 * decided - 1) * caps[SAR_BITS - 1 - bit] * vref / total
        codes[index] = 256 * n + s - 512
        coarse[index] = n
        fine[index] = s
        residues[index] = u


@dataclass
class Result:
    codes: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    residues: np.ndarray


def run(params, vins, trim_code=0, seed=None):
    """Convert every input of vins at one trim code. A seed turns the noise on, None leaves it off."""
    vins = np.ascontiguousarray(np.atleast_1d(np.asarray(vins, dtype=float)))
    if not np.all(np.isfinite(vins)):
        raise ModelError("an input is not a finite number")
    on, off = params.trim_split(trim_code)
    ci = params.integration + on
    cp = params.summing_parasitic + off
    grid, table = error_table(params)
    natural, zeta, linear = settling(params)
    kt = BOLTZMANN * (params.temperature + CELSIUS)
    caps = np.ascontiguousarray(params.sar_bits, dtype=float)
    if caps.shape != (SWITCHED_BITS,):
        raise ModelError(f"the SAR array needs {SWITCHED_BITS} switched capacitors, got {caps.shape}")
    total = float(np.sum(caps) + params.sar_dummy)
    track_fraction = 1 - math.exp(-params.track_time / residue_time_constant(params))
    swap_outputs = np.ascontiguousarray(params.swap_outputs, dtype=float)
    swap_steps = np.ascontiguousarray(params.swap_steps, dtype=float)
    size = vins.size
    codes = np.empty(size, np.int64)
    coarse = np.empty(size, np.int64)
    fine = np.empty(size, np.int64)
    residues = np.empty(size, float)
    _convert(vins, params.vref, params.dac_reference, params.sampling, ci, cp, grid, table, params.ota_offset,
             swap_outputs, swap_steps,
             natural, zeta, linear, params.slew_rate, params.integration_time, params.ota_cycle_noise,
             math.sqrt(4 * kt / params.sampling), params.ph2_end_constant, params.ph2_end_odd,
             params.ph2_end_even, track_fraction, math.sqrt(2 * kt / total),
             params.threshold_high, params.threshold_low, caps, total, params.sar_offset, params.sar_noise,
             0 if seed is None else int(seed), seed is not None, codes, coarse, fine, residues)
    return Result(codes, coarse, fine, residues)


def codes(params, vins, trim_code=0, seed=None):
    """Output words D of the given DC inputs."""
    return run(params, vins, trim_code, seed).codes


def dout14(words):
    """round(0.6 D) saturated to 14 bits, as ss_control computes it."""
    words = np.asarray(words, dtype=np.int64)
    return np.clip((words * digital.DOUT14_GAIN + (1 << 15)) >> 16, digital.DOUT14_MIN, digital.DOUT14_MAX)


# Capacitor mismatch

@dataclass
class Mismatch:
    """Relative sigma of one unit capacitor of each array, as the kit draws it for one instance."""

    integrator_unit: float
    sar_unit: float


def draw(params, mismatch, units, seed):
    """One mismatch sample: every instance on each side drawn on its own, sides averaged.

    units holds the unit counts of the instances: sampling, integration, trim groups and SAR bits.
    The kit scales the sigma of an instance with the square root of its multiplier.
    """
    rng = np.random.default_rng(seed)

    def scaled(value, count, sigma):
        sides = value * (1 + sigma / math.sqrt(count) * rng.standard_normal(2))
        return float(np.mean(sides))

    trim = np.array([scaled(value, count, mismatch.integrator_unit)
                     for value, count in zip(params.trim_units, units["trim"])])
    sar = np.array([scaled(value, count, mismatch.sar_unit) for value, count in zip(params.sar_bits, units["sar"])])
    return replace(params,
                   sampling=scaled(params.sampling, units["sampling"], mismatch.integrator_unit),
                   integration=scaled(params.integration, units["integration"], mismatch.integrator_unit),
                   trim_units=trim, sar_bits=sar,
                   sar_dummy=scaled(params.sar_dummy, units["sar_dummy"], mismatch.sar_unit))


# Figures

def ramp(vref, low=-1.0, high=1.0, lsb_fraction=0.25):
    """Inputs a fraction of the specification's LSB apart over [low, high] volts."""
    step = lsb_fraction * 2.0 / 2**14
    return low + step * np.arange(int(round((high - low) / step)) + 1)


def linearity(vins, words):
    """INL (end-point line) and DNL of dout14 in LSB from the code density of a uniform ramp.

    Code density copes with a seam that makes the output step back, where transition levels would not.
    The two end codes are left out because the ramp starts and ends inside them.
    """
    vins = np.asarray(vins, float)
    steps = np.diff(vins)
    if steps.size < 2 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ModelError("linearity needs a rising ramp of equal steps")
    out = dout14(words)
    first, last = int(out.min()), int(out.max())
    if last - first < 4:
        raise ModelError("the ramp crosses too few codes")
    levels = np.arange(first + 1, last)
    widths = np.bincount(out - first, minlength=last - first + 1)[1:-1] * steps.mean()
    ideal = widths.sum() / widths.size
    dnl = widths / ideal - 1
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    inl = (edges - ideal * np.arange(edges.size)) / ideal
    return {"inl": inl, "dnl": dnl, "levels": levels, "missing": int(np.sum(widths == 0)),
            "falling": int(np.sum(np.diff(out) < 0))}


def transitions(params, trim_code=0, low=-1.0, high=1.0):
    """Inputs where the coarse count changes, located to a microvolt."""
    grid = np.linspace(low, high, 20001)
    coarse = run(params, grid, trim_code).coarse
    where = np.nonzero(np.diff(coarse))[0]

    def changed(vins, count):
        return np.where(run(params, vins, trim_code).coarse == count, -0.5, 0.5)

    found = elementwise.find_root(changed, (grid[where], grid[where + 1]), args=(coarse[where],),
                                  tolerances={"xatol": 6e-12, "xrtol": 0.0})
    if not np.all(found.success):
        raise ModelError("a coarse transition could not be located")
    return 0.5 * (found.bracket[0] + found.bracket[1])


def seam_steps(params, trim_code=0, places=None, spread_counts=16, points=8):
    """Step of D in counts at each coarse transition, with the slope between the points taken out.

    Each side is the mean of D over points inputs spread over one count, so the fine code's own
    quantization averages out.
    """
    places = transitions(params, trim_code) if places is None else np.asarray(places, float)
    count = params.vref / COUNTS_PER_VREF
    offsets = (np.arange(points) / points) * count
    below = (places[:, None] - spread_counts * count + offsets[None, :]).ravel()
    above = (places[:, None] + spread_counts * count + offsets[None, :]).ravel()
    words_below = codes(params, below, trim_code).reshape(places.size, points).mean(axis=1)
    words_above = codes(params, above, trim_code).reshape(places.size, points).mean(axis=1)

    # Between transitions D follows the input with the fine part's gain 1 + e, and an interstage gain
    # error puts a step of -256 e at the transition, so the difference holds both.
    apart = 2 * spread_counts
    return places, COARSE_WEIGHT * (words_above - words_below - apart) / (COARSE_WEIGHT - apart)


def sine_record(params, trim_code, seed, amplitude_dbfs=-1.0, frequency=100.0, length=4096, period=38e-6):
    """SNDR of a coherent sine, one conversion every period seconds, noise on."""
    rate = 1 / period
    cycles = round(frequency * length / rate)
    if cycles % 2 == 0:
        cycles += 1
    tone = cycles * rate / length
    amplitude = 10 ** (amplitude_dbfs / 20)
    times = np.arange(length) / rate
    vins = amplitude * np.sin(2 * np.pi * tone * times)
    words = dout14(codes(params, vins, trim_code, seed)).astype(float)
    spectrum = np.abs(fft.rfft(words - words.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum.sum() - signal
    return {"sndr_db": 10 * math.log10(signal / rest), "tone_hz": tone, "cycles": cycles}


def converter(params):
    """The trim procedure's view of the model: a batch of DC inputs in, output words out."""
    def convert(inputs, code):
        return [int(word) for word in codes(params, inputs, code)]
    return convert


def find_trim(params):
    """The product trim procedure run on the model, at the transition that the tester uses."""
    return trim.find_code(converter(params), trim.nominal_transition(params.vref), vref=params.vref)
