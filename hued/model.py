# =============================================================================
# model.py : behavioural model of the Hued loop
# =============================================================================
"""Difference equations of the Hued modulator with its non-idealities, the
parameter file that sets them, and the SNDR of a sine input.

Every level is a differential voltage in volts. With the 1 V differential
full scale of the bench reference, a level in volts and in FS units is the
same number. The loop, as README section 1 states it, is

    x1[n+1] = x1[n] + a1 (u[n] - v[n])
    x2[n+1] = x2[n] + a2 x1[n] + b2 u[n] - c2 v[n]
    v[n]    = +1 if x2[n] > 0.25, -1 if x2[n] < -0.25, else 0

In phase 1 of cycle n integrator1 samples u[n], integrator2 samples x1[n] on
Cs2a and u[n] on Cs2b, and the comparators decide v[n] on x2[n], held from
the end of the previous phase 2. Both integrators transfer their charge in
phase 2 with the DAC at v[n].

On transistors integrator1's charge per cycle depends on the code and the
input level, so a parameter file carries integrator1's measured transfer
(hued.transfer): the error of each step beyond a1 (u - v) by level and code,
and the split DAC's toggle term, from a step bench on the extracted
integrator at the same corner. It takes the place of integrator1's finite
gain, settling and slew, which the measured steps hold."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from hued.transfer import TransferError
from hued.transfer import from_dict as transfer_from_dict

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

OSR = 128
RECORD = 65536
SETTLE = 1024
TONE_BIN = 17
BAND_BIN = RECORD // (2 * OSR)
DC_BINS = 3
TONE_HALF_WIDTH = 2
FLOOR_BIN = 32
SEEDS = range(1, 33)
FLICKER_LOW_HZ = 1.0


class ParameterError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Integrator:
    """Terms that both integrators have, from their amplifier, integrating
    capacitor and split DAC."""
    integrating_cap_f: float
    dc_gain: float
    time_constant_s: float
    slew_rate_v_per_s: float
    swing_v: float
    thermal_sampled_v2: float
    flicker_inband_v2: float
    dac_half_mismatch: float


@dataclass(frozen=True)
class Integrator1(Integrator):
    sampling_cap_f: float

    @property
    def a1(self):
        return self.sampling_cap_f / self.integrating_cap_f

    @property
    def sampling_ratio(self):
        return self.a1


@dataclass(frozen=True)
class Integrator2(Integrator):
    x1_cap_f: float
    input_cap_f: float

    @property
    def a2(self):
        return self.x1_cap_f / self.integrating_cap_f

    @property
    def b2(self):
        return self.input_cap_f / self.integrating_cap_f

    @property
    def c2(self):
        return self.b2

    @property
    def sampling_ratio(self):
        return self.a2 + self.b2


@dataclass(frozen=True)
class Comparator:
    trip_after_asserted_v: float
    trip_after_released_v: float


@dataclass(frozen=True)
class Comparators:
    upper: Comparator
    lower: Comparator


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature_c: float
    clock_hz: float
    full_scale_v: float
    integration_time_s: float
    integrator1: Integrator1
    integrator2: Integrator2
    comparators: Comparators
    integrator1_transfer_extracted: object = None

    @property
    def band_hz(self):
        return self.clock_hz / (2 * OSR)


# lower bound, and whether the bound itself is allowed
POSITIVE = (0.0, False)
NOT_NEGATIVE = (0.0, True)
INTEGRATOR_RANGES = {
    "sampling_cap_f": POSITIVE,
    "x1_cap_f": POSITIVE,
    "input_cap_f": POSITIVE,
    "integrating_cap_f": POSITIVE,
    "dc_gain": (1.0, False),
    "time_constant_s": POSITIVE,
    "slew_rate_v_per_s": POSITIVE,
    "swing_v": POSITIVE,
    "thermal_sampled_v2": NOT_NEGATIVE,
    "flicker_inband_v2": NOT_NEGATIVE,
}


def ideal_parameters(clock_hz=20.0e6, full_scale_v=1.0):
    """The plain difference equations: infinite gain, slew and swing, no
    settling error, no mismatch and thresholds at +/-0.25 FS. The temperature
    is absolute zero, so kT/C noise vanishes with the amplifier noise. A
    loaded file can never hold these values."""
    infinite = math.inf
    common = dict(dc_gain=infinite, time_constant_s=0.0, slew_rate_v_per_s=infinite,
                  swing_v=infinite, thermal_sampled_v2=0.0, flicker_inband_v2=0.0,
                  dac_half_mismatch=0.0)
    threshold = 0.25 * full_scale_v
    return Parameters(
        corner="ideal", temperature_c=-ZERO_CELSIUS, clock_hz=clock_hz, full_scale_v=full_scale_v,
        integration_time_s=0.5 / clock_hz,
        integrator1=Integrator1(sampling_cap_f=1.5e-12, integrating_cap_f=3.0e-12, **common),
        integrator2=Integrator2(x1_cap_f=0.25e-12, input_cap_f=0.25e-12,
                                integrating_cap_f=0.5e-12, **common),
        comparators=Comparators(upper=Comparator(threshold, threshold),
                                lower=Comparator(-threshold, -threshold)))


def noiseless(params):
    """The same loop with every noise term set to zero, kT/C by a temperature
    of absolute zero."""
    quiet = dict(thermal_sampled_v2=0.0, flicker_inband_v2=0.0)
    return replace(params, temperature_c=-ZERO_CELSIUS,
                   integrator1=replace(params.integrator1, **quiet),
                   integrator2=replace(params.integrator2, **quiet))


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}{key} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where}{key} is not finite ({value})")
    return value


def check_keys(table, names, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where or 'the file'} is not a JSON object")
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing:
        raise ParameterError(f"missing key {where}{missing[0]}")
    if unknown:
        raise ParameterError(f"unknown key {where}{unknown[0]}")


def above(value, bound, key, where):
    low, inclusive = bound
    if value < low or (value == low and not inclusive):
        relation = "at least" if inclusive else "above"
        raise ParameterError(f"{where}{key} = {value} must be {relation} {low}")


def read_integrator(table, kind, where):
    names = [item.name for item in fields(kind)]
    check_keys(table, names, where)
    values = {name: number(table, name, where) for name in names}
    for name, value in values.items():
        if name in INTEGRATOR_RANGES:
            above(value, INTEGRATOR_RANGES[name], name, where)
    if abs(values["dac_half_mismatch"]) >= 1.0:
        raise ParameterError(f"{where}dac_half_mismatch must lie between -1 and 1")
    return kind(**values)


def read_comparator(table, where):
    names = [item.name for item in fields(Comparator)]
    check_keys(table, names, where)
    return Comparator(**{name: number(table, name, where) for name in names})


def parse_parameters(data):
    """Parameters from the decoded JSON object, checked key by key."""
    top = [item.name for item in fields(Parameters)]
    check_keys(data, top, "")

    corner = data["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise ParameterError("corner must be a non-empty string")
    temperature = number(data, "temperature_c", "")
    above(temperature, (-ZERO_CELSIUS, False), "temperature_c", "")
    clock = number(data, "clock_hz", "")
    above(clock, POSITIVE, "clock_hz", "")
    full_scale = number(data, "full_scale_v", "")
    above(full_scale, POSITIVE, "full_scale_v", "")
    integration = number(data, "integration_time_s", "")
    above(integration, POSITIVE, "integration_time_s", "")
    if integration >= 1.0 / clock:
        raise ParameterError(f"integration_time_s = {integration} is not shorter than a clock cycle")

    integrator1 = read_integrator(data["integrator1"], Integrator1, "integrator1.")
    integrator2 = read_integrator(data["integrator2"], Integrator2, "integrator2.")

    check_keys(data["comparators"], ["upper", "lower"], "comparators.")
    upper = read_comparator(data["comparators"]["upper"], "comparators.upper.")
    lower = read_comparator(data["comparators"]["lower"], "comparators.lower.")
    if min(vars(upper).values()) <= max(vars(lower).values()):
        raise ParameterError("every upper trip level must lie above every lower one")

    try:
        transfer = transfer_from_dict(data["integrator1_transfer_extracted"],
                                      "integrator1_transfer_extracted.")
    except TransferError as error:
        raise ParameterError(str(error)) from None

    return Parameters(corner=corner.strip(), temperature_c=temperature, clock_hz=clock,
                      full_scale_v=full_scale, integration_time_s=integration,
                      integrator1=integrator1, integrator2=integrator2,
                      comparators=Comparators(upper=upper, lower=lower),
                      integrator1_transfer_extracted=transfer)


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not valid JSON ({error})") from None
    try:
        return parse_parameters(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# -----------------------------------------------------------------------------
# Amplifier terms
# -----------------------------------------------------------------------------
def integrator_leak(dc_gain, sampling_ratio):
    """Pole and gain of a switched-capacitor integrator with finite DC gain A,
    x[n+1] = pole x[n] + gain (sum of branch terms), where sampling_ratio is
    the sum of the integrator's sampling-capacitor ratios."""
    inverse = 1.0 / dc_gain
    gain = 1.0 / (1.0 + (1.0 + sampling_ratio) * inverse)
    return (1.0 + inverse) * gain, gain


def settle(step, time, tau, slew):
    """Output change reached after time, for an intended step, with linear
    settling of time constant tau and the slew-rate limit slew. Classic model
    of "Behavioral modeling of switched-capacitor sigma-delta modulators"
    (IEEE Transactions on Circuits and Systems I, 2003), Section II."""
    size = abs(step)
    if tau <= 0.0:
        return step if size <= slew * time else math.copysign(slew * time, step)
    if size <= slew * tau:
        return step * (1.0 - math.exp(-time / tau))
    slewing = size / slew - tau
    if slewing < time:
        return step - math.copysign(slew * tau * math.exp(-(time - slewing) / tau), step)
    return math.copysign(slew * time, step)


# -----------------------------------------------------------------------------
# Noise terms
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class NoiseTerms:
    """Per-sample variances (V^2, differential) at each integrator's input,
    with the flicker terms as in-band powers."""
    ktc1: float
    thermal1: float
    flicker1_inband: float
    ktc2_x1: float
    ktc2_input: float
    thermal2: float
    flicker2_inband: float
    band_hz: float

    @property
    def flicker2_density_at_1hz(self):
        return self.flicker2_inband / math.log(self.band_hz / FLICKER_LOW_HZ)


def noise_terms(params):
    kelvin = params.temperature_c + ZERO_CELSIUS
    first, second = params.integrator1, params.integrator2
    return NoiseTerms(
        ktc1=4 * BOLTZMANN * kelvin / first.sampling_cap_f,
        thermal1=first.thermal_sampled_v2,
        flicker1_inband=first.flicker_inband_v2,
        ktc2_x1=4 * BOLTZMANN * kelvin / second.x1_cap_f,
        ktc2_input=4 * BOLTZMANN * kelvin / second.input_cap_f,
        thermal2=second.thermal_sampled_v2,
        flicker2_inband=second.flicker_inband_v2,
        band_hz=params.band_hz)


def flicker_sequence(rng, count, density_at_1hz, clock_hz):
    """Gaussian sequence with the one-sided density K/f (V^2/Hz), shaped in
    the frequency domain. The DC bin is left empty."""
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1.0 / clock_hz)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density_at_1hz / frequency[1:] * clock_hz / 2)
    return np.fft.irfft(spectrum * shape, count)


def input_noise(params, count, seed):
    """Noise at the two integrators' inputs, in volts, scaled by the branch
    coefficients. Each kT/C term enters through its own capacitor's branch,
    and each amplifier's noise through every capacitor on its summing node in
    phase 2 (a1, and a2 + b2). The draws come in a fixed order whatever the
    variances, so a changed term leaves the others' sequences as they were."""
    rng = np.random.default_rng(seed)
    terms = noise_terms(params)
    ktc1 = rng.standard_normal(count) * math.sqrt(terms.ktc1)
    thermal1 = rng.standard_normal(count) * math.sqrt(terms.thermal1)
    ktc2_x1 = rng.standard_normal(count) * math.sqrt(terms.ktc2_x1)
    ktc2_input = rng.standard_normal(count) * math.sqrt(terms.ktc2_input)
    thermal2 = rng.standard_normal(count) * math.sqrt(terms.thermal2)
    flicker2 = flicker_sequence(rng, count, terms.flicker2_density_at_1hz, params.clock_hz)

    second = params.integrator2
    first_sum = params.integrator1.a1 * (ktc1 + thermal1)
    second_sum = second.a2 * ktc2_x1 + second.b2 * ktc2_input + (second.a2 + second.b2) * (thermal2 + flicker2)
    return first_sum, second_sum


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    """Integrator outputs, the comparators' previous outputs and the
    zero-code toggle (0: half a of each split capacitor to vrefp), in the
    form that simulate takes as its start."""
    x1: float = 0.0
    x2: float = 0.0
    up: int = 0
    dn: int = 0
    toggle: int = 0


@dataclass
class Run:
    """codes[n] is v[n], decided on x2[n]. x1[n] and x2[n] are the states
    that cycle n starts from, and final is the state after the last cycle."""
    codes: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    final: State


def simulate(params, u, x1=0.0, x2=0.0, up=0, dn=0, toggle=0, seed=1, toggle_flips=True):
    """Runs the loop over the input sequence u (volts, differential) from the
    start states x1 and x2 (volts), the comparators' previous outputs up and
    dn, and the toggle state. With toggle_flips=False the toggle keeps its
    start state, which the split DAC never does."""
    u = np.asarray(u, dtype=float)
    count = len(u)
    if count == 0 or not np.all(np.isfinite(u)):
        raise ValueError("the input must hold at least one finite sample, and only finite ones")
    first, second = params.integrator1, params.integrator2
    full_scale = params.full_scale_v
    period = params.integration_time_s

    # loop coefficients from the capacitor ratios
    a1 = first.a1
    a2, b2, c2 = second.a2, second.b2, second.c2

    # integrator leak
    pole1, gain1 = integrator_leak(first.dc_gain, first.sampling_ratio)
    pole2, gain2 = integrator_leak(second.dc_gain, second.sampling_ratio)

    # split DAC error of a zero code, as a DAC level
    half1 = 0.5 * first.dac_half_mismatch * full_scale
    half2 = 0.5 * second.dac_half_mismatch * full_scale

    upper, lower = params.comparators.upper, params.comparators.lower
    tau1, slew1, swing1 = first.time_constant_s, first.slew_rate_v_per_s, first.swing_v
    tau2, slew2, swing2 = second.time_constant_s, second.slew_rate_v_per_s, second.swing_v

    noise1, noise2 = input_noise(params, count, seed)
    transfer = params.integrator1_transfer_extracted

    x1, x2 = float(x1), float(x2)
    up, dn, state = int(up), int(dn), int(toggle)
    codes = np.empty(count, dtype=np.int8)
    x1_out = np.empty(count)
    x2_out = np.empty(count)

    for n, (sample, n1, n2) in enumerate(zip(u.tolist(), noise1.tolist(), noise2.tolist())):
        x1_out[n] = x1
        x2_out[n] = x2

        # comparators, each with its own trip level after its last output
        up = 1 if x2 > (upper.trip_after_asserted_v if up else upper.trip_after_released_v) else 0
        dn = 1 if x2 < (lower.trip_after_asserted_v if dn else lower.trip_after_released_v) else 0
        v = up - dn
        codes[n] = v

        # split DAC level, with the toggle error on a zero code
        level = v * full_scale
        error1 = error2 = 0.0
        toggle_high = v == 0 and state == 1
        if v == 0:
            sign = 1.0 if state == 0 else -1.0
            error1, error2 = sign * half1, sign * half2
            if toggle_flips:
                state ^= 1

        # phase 2 charge transfer, integrator1 by its measured steps where
        # the file has them; both read x1 before it moves
        branch2 = a2 * x1 + b2 * sample + n2 - c2 * (level + error2)
        if transfer is None:
            branch1 = a1 * (sample - level - error1) + n1
            target1 = pole1 * x1 + gain1 * branch1
            x1 = x1 + settle(target1 - x1, period, tau1, slew1)
        else:
            measured = transfer.error(sample / full_scale, v, toggle_high) * full_scale
            x1 = x1 + transfer.a1 * (sample - level) - a1 * error1 + n1 + measured
        target2 = pole2 * x2 + gain2 * branch2
        x2 = x2 + settle(target2 - x2, period, tau2, slew2)

        # output swing
        x1 = min(max(x1, -swing1), swing1)
        x2 = min(max(x2, -swing2), swing2)

    return Run(codes=codes, x1=x1_out, x2=x2_out,
               final=State(x1=x1, x2=x2, up=up, dn=dn, toggle=state))


# -----------------------------------------------------------------------------
# Spectrum and SNDR
# -----------------------------------------------------------------------------
@dataclass
class Measurement:
    sndr_db: float
    signal_v2: float
    noise_v2: float
    floor_v2: float
    flicker_v2: float
    frequency_hz: np.ndarray
    power_v2: np.ndarray

    @property
    def inband_v2(self):
        """Noise and distortion over the whole band, integrator1 flicker included."""
        return self.noise_v2 + self.floor_v2 + self.flicker_v2


@dataclass
class Spread:
    """SNDR over several noise draws. sndr_db is the ratio of the mean signal
    power to the mean in-band noise power, and each draw's own SNDR gives the
    lowest and the sigma."""
    sndr_db: float
    lowest_db: float
    lowest_seed: int
    sigma_db: float
    seeds: list
    draws_db: np.ndarray
    signal_v2: float
    inband_v2: float
    power_v2: np.ndarray
    frequency_hz: np.ndarray
    first: Run


def tone(level_dbfs, full_scale_v, count=SETTLE + RECORD):
    """Sine of TONE_BIN cycles in the last RECORD samples, its amplitude
    level_dbfs below the full scale (0 dBFS is a peak of full_scale_v)."""
    amplitude = full_scale_v * 10 ** (level_dbfs / 20)
    n = np.arange(count) - (count - RECORD)
    return amplitude * np.sin(2 * np.pi * TONE_BIN * n / RECORD)


def spectrum(output_v):
    """One-sided power of each bin (V^2) of a Hann-windowed FFT of the last
    RECORD samples, scaled so that the sum over a tone's bins is its power
    and the sum over all bins is the record's variance."""
    record = np.asarray(output_v, dtype=float)[-RECORD:]
    if len(record) != RECORD:
        raise ValueError(f"{len(record)} samples, {RECORD} needed")
    window = np.hanning(RECORD + 1)[:-1]
    power = 2 * np.abs(np.fft.rfft(record * window)) ** 2 / (RECORD * np.sum(window ** 2))
    return power


def ratio_db(signal, noise):
    return 10 * math.log10(signal / noise) if signal > 0 and noise > 0 else math.inf


def measure(codes, full_scale_v, clock_hz, flicker_inband_v2=0.0):
    """SNDR of the last RECORD codes (65536-point FFT, periodic Hann window,
    tone in bin 17). The band is bins 0 to 256, that is 0 to fs / (2 OSR).
    Bins 0 to 2 hold DC and the window's spread of it, and bins 15 to 19
    hold the tone, whose sum is the signal power. For those eight bins the
    mean noise of the other bins below FLOOR_BIN is put back, so that the
    noise spans the whole band, as integrator1's flicker term (1 Hz to
    78 kHz) does, which is added before the ratio is taken."""
    power = spectrum(np.asarray(codes, dtype=float) * full_scale_v)
    frequency = np.arange(len(power)) * clock_hz / RECORD

    tone_bins = slice(TONE_BIN - TONE_HALF_WIDTH, TONE_BIN + TONE_HALF_WIDTH + 1)
    noise_bins = np.ones(BAND_BIN + 1, dtype=bool)
    noise_bins[:DC_BINS] = False
    noise_bins[tone_bins] = False
    floor_bins = noise_bins.copy()
    floor_bins[FLOOR_BIN:] = False

    signal = float(np.sum(power[tone_bins]))
    noise = float(np.sum(power[:BAND_BIN + 1][noise_bins]))
    floor = float(np.mean(power[:BAND_BIN + 1][floor_bins])) * np.count_nonzero(~noise_bins)
    sndr = ratio_db(signal, noise + floor + flicker_inband_v2)
    return Measurement(sndr_db=sndr, signal_v2=signal, noise_v2=noise, floor_v2=floor,
                       flicker_v2=flicker_inband_v2, frequency_hz=frequency, power_v2=power)


def run_tone(params, level_dbfs=-6.0, seed=1, toggle_flips=True):
    """Sine input at level_dbfs, SETTLE cycles from a zero state, then the
    measured record."""
    u = tone(level_dbfs, params.full_scale_v)
    run = simulate(params, u, seed=seed, toggle_flips=toggle_flips)
    result = measure(run.codes, params.full_scale_v, params.clock_hz,
                     params.integrator1.flicker_inband_v2)
    return run, result


def run_seeds(params, level_dbfs=-6.0, seeds=SEEDS, toggle_flips=True):
    """The tone run once for each seed. Powers are averaged before the ratio
    is taken, so the figure is that of the mean noise, not the mean of dB."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("at least one seed is needed")
    signal, inband, power, draws, first = [], [], 0.0, [], None
    for seed in seeds:
        run, result = run_tone(params, level_dbfs, seed, toggle_flips)
        first = first or run
        signal.append(result.signal_v2)
        inband.append(result.inband_v2)
        power = power + result.power_v2
        draws.append(result.sndr_db)
    draws = np.array(draws)
    lowest = int(np.argmin(draws))
    return Spread(sndr_db=ratio_db(float(np.mean(signal)), float(np.mean(inband))),
                  lowest_db=float(draws[lowest]), lowest_seed=seeds[lowest],
                  sigma_db=float(np.std(draws, ddof=1)) if len(draws) > 1 else 0.0,
                  seeds=seeds, draws_db=draws, signal_v2=float(np.mean(signal)),
                  inband_v2=float(np.mean(inband)), power_v2=power / len(seeds),
                  frequency_hz=result.frequency_hz, first=first)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def transfer_lines(transfer):
    if transfer is None:
        return ["integrator1  steps by the gain, settling and slew above"]
    lines = [f"integrator1  steps measured on {transfer.measured_on}, which replace the gain, settling "
             f"and slew above; error beyond {transfer.a1:g} (u - v) in uV of full scale, toggle "
             f"{transfer.toggle_fs * 1e6:+.0f}"]
    for index, level in enumerate(transfer.levels_fs):
        lines.append(f"  u {level:+.2f} FS  v -1 {transfer.minus_fs[index] * 1e6:+7.0f}  "
                     f"v 0 {transfer.zero_fs[index] * 1e6:+7.0f}  v +1 {transfer.plus_fs[index] * 1e6:+7.0f}")
    return lines


def report(path, params, level_dbfs, spread, ideal):
    """Lines for the log. None holds '=' or ':', because only the figure
    lines may read as figures."""
    first, second = params.integrator1, params.integrator2
    pole1, _ = integrator_leak(first.dc_gain, first.sampling_ratio)
    pole2, _ = integrator_leak(second.dc_gain, second.sampling_ratio)
    terms = noise_terms(params)
    band = params.band_hz
    run = spread.first
    lines = [
        f"hued model with parameters from {path}" + (" (ideal loop, file's terms unused)" if ideal else ""),
        f"corner {params.corner}, {params.temperature_c:g} C, clock {params.clock_hz:.4g} Hz, "
        f"full scale {params.full_scale_v:g} V differential, integration time {params.integration_time_s:.3g} s",
        f"integrator1  a1 {first.a1:.4g}, dc gain {first.dc_gain:.4g} (leak pole {pole1:.7f}), "
        f"tau {first.time_constant_s:.3g} s, slew {first.slew_rate_v_per_s:.3g} V/s, "
        f"swing {first.swing_v:.3g} V, DAC half mismatch {first.dac_half_mismatch:.3g}",
        *transfer_lines(params.integrator1_transfer_extracted),
        f"integrator2  a2 {second.a2:.4g}, b2 c2 {second.b2:.4g}, dc gain {second.dc_gain:.4g} "
        f"(leak pole {pole2:.7f}), tau {second.time_constant_s:.3g} s, "
        f"slew {second.slew_rate_v_per_s:.3g} V/s, swing {second.swing_v:.3g} V, "
        f"DAC half mismatch {second.dac_half_mismatch:.3g}",
        f"upper comparator trips at {params.comparators.upper.trip_after_asserted_v:.4g} V "
        f"after asserted, {params.comparators.upper.trip_after_released_v:.4g} V after released",
        f"lower comparator trips at {params.comparators.lower.trip_after_asserted_v:.4g} V "
        f"after asserted, {params.comparators.lower.trip_after_released_v:.4g} V after released",
        f"input sine at {level_dbfs:g} dBFS, {TONE_BIN} cycles in the record "
        f"({TONE_BIN * params.clock_hz / RECORD:.4g} Hz)",
        f"FFT of {RECORD} codes after {SETTLE} settling cycles, periodic Hann window",
        f"band bins 0 to {BAND_BIN} (0 to {band:.6g} Hz), DC bins 0 to {DC_BINS - 1} and tone bins "
        f"{TONE_BIN - TONE_HALF_WIDTH} to {TONE_BIN + TONE_HALF_WIDTH} filled with the mean noise "
        f"of the other bins below {FLOOR_BIN}",
        "noise terms, per-sample variance at the integrator input and its in-band share (V^2)",
        f"  integrator1 kT/C, 4kT/Cs1                {terms.ktc1:.3e}  in band {terms.ktc1 / OSR:.3e}",
        f"  integrator1 amplifier thermal, estimate  {terms.thermal1:.3e}  in band {terms.thermal1 / OSR:.3e}",
        f"  integrator1 amplifier flicker, estimate  added in band {terms.flicker1_inband:.3e} (1 Hz to 78 kHz)",
        f"  integrator2 kT/C, 4kT/Cs2a               {terms.ktc2_x1:.3e}  shaped by the loop",
        f"  integrator2 kT/C, 4kT/Cs2b               {terms.ktc2_input:.3e}  shaped by the loop",
        f"  integrator2 amplifier thermal, estimate  {terms.thermal2:.3e}  through a2 + b2, shaped by the loop",
        f"  integrator2 amplifier flicker, estimate  {terms.flicker2_inband:.3e} in band before shaping, "
        f"density {terms.flicker2_density_at_1hz:.3e}/f V^2/Hz, through a2 + b2",
        f"seeds {spread.seeds[0]} to {spread.seeds[-1]} ({len(spread.seeds)} draws), powers averaged "
        f"before the ratio, lowest at seed {spread.lowest_seed}",
        f"signal {spread.signal_v2:.4e} V^2, noise and distortion in band with integrator1 flicker "
        f"{spread.inband_v2:.4e} V^2, both averaged over the seeds",
        f"state peaks in the first seed's record, x1 {np.max(np.abs(run.x1[-RECORD:])):.3f} V, "
        f"x2 {np.max(np.abs(run.x2[-RECORD:])):.3f} V",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the Hued behavioural model")
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--level-dbfs", type=float, default=-6.0)
    parser.add_argument("--seed", type=int, default=SEEDS[0], help="first seed")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="number of seeds")
    parser.add_argument("--spectrum", help="write the seed-averaged spectrum to this .npz file")
    parser.add_argument("--ideal", action="store_true",
                        help="run the plain difference equations at the file's clock and full scale")
    args = parser.parse_args(argv)

    try:
        params = load_parameters(args.params)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if args.level_dbfs > 6.0 or not math.isfinite(args.level_dbfs):
        print(f"model: level {args.level_dbfs} dBFS is out of range", file=sys.stderr)
        return 1
    if args.seeds < 1:
        print(f"model: {args.seeds} seeds, at least one is needed", file=sys.stderr)
        return 1

    used = ideal_parameters(params.clock_hz, params.full_scale_v) if args.ideal else params
    spread = run_seeds(used, args.level_dbfs, range(args.seed, args.seed + args.seeds))
    if not math.isfinite(spread.sndr_db) or not math.isfinite(spread.lowest_db):
        print("model: no noise in band, SNDR is not finite", file=sys.stderr)
        return 1

    if args.spectrum:
        np.savez_compressed(args.spectrum, frequency_hz=spread.frequency_hz,
                            power_v2=spread.power_v2, sndr_db=spread.sndr_db,
                            level_dbfs=args.level_dbfs, seeds=np.array(spread.seeds),
                            corner=used.corner, full_scale_v=used.full_scale_v,
                            band_hz=used.band_hz, params=str(args.params))

    for line in report(args.params, used, args.level_dbfs, spread, args.ideal):
        print(line)
    print(f"sndr_db = {spread.sndr_db:.2f}")
    print(f"sndr_lowest_seed_db = {spread.lowest_db:.2f}")
    print(f"sndr_seed_sigma_db = {spread.sigma_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
