# =============================================================================
# sine.py : harmonics and integrator states of a sine run
# =============================================================================
"""Reads the waveform that benches/modulator_sine.sp writes with wrdata and
prints the harmonics of its codes and the integrators' swing.

A code is v = up - dn, read at each falling clock edge as hued/bitstream.py
reads it. The input is read at the same edge, close to where the first
integrator samples it. Cycle k starts at k clock periods, as the deck's clock
source does, and the record is one coherent input period from cycle settle.

A rectangular window would leak the shaped noise far above the band into
the low bins, so the codes pass through a sinc4 filter by 16 first. The
filter is causal and draws on the 60 codes before the record. Each bin is
divided by the filter's complex gain, which restores its amplitude and its
phase. The fundamental's phase is given against the input's, because a code
read a cycle late or with up and dn swapped changes no amplitude.

One period of codes leaves the loop's shaped quantization noise in the
harmonic bins, about -87 dBc at HD2 and -90 dBc at HD3 on the ideal loop,
and more where the comparators' trip levels move it. The integrators'
states give the harmonics without it. Each cycle's error of an integrator
is its step beyond the loop equation with the codes it was given,

    e1[n] = x1[n+1] - x1[n] - a1 (u[n] - v[n])
    e2[n] = x2[n+1] - x2[n] - (a2 x1[n] + b2 u[n] - c2 v[n])

all read at the falling edges. The codes follow u + e1 / a1 in band, so the
first integrator's error reaches them whole, and the second's passes the
first integrator's shaping, (1 - z^-1) / (a1 a2). Their harmonics, so
referred to the codes, are printed apart from those of the codes."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hued.bitstream import THRESHOLD_FS, WaveformError, codes_at, crossings, decision_errors, read_waveform

COLUMNS = ("time", "v(clk)", "v(up)", "v(dn)", "v(inp)", "v(inn)", "v(vrefp)", "v(vrefn)",
           "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)")
SETTLE             = 120
CYCLES             = 1024
AMPLITUDE_FS       = 0.5
INPUT_TOLERANCE_FS = 0.005
DECIMATION         = 16
A1                 = 0.5
A2 = B2 = C2       = 0.5
FLOOR_FS           = 1e-15
ORDER              = 4
HARMONICS          = 5


@dataclass
class States:
    peak_fs: float
    mean_fs: float
    cm_peak_v: float
    cm_mean_v: float


@dataclass
class Result:
    input_fs: float
    fundamental_fs: float
    fundamental_phase_deg: float
    hd_dbc: dict
    sndr_hd_db: float
    decision_errors: int
    decision_band_fs: float
    x1: States
    x2: States
    integrator1_hd_dbc: dict
    integrator2_hd_dbc: dict
    sndr_states_db: float


# -----------------------------------------------------------------------------
# Prefilter
# -----------------------------------------------------------------------------
def sinc_taps(decimation=DECIMATION, order=ORDER):
    """Impulse response of a sinc filter, unit gain at DC."""
    box = np.ones(decimation)
    taps = box
    for _ in range(order - 1):
        taps = np.convolve(taps, box)
    return taps / taps.sum()


def gain_at(taps, bins, length):
    """Complex gain of the taps at DFT bins of a record of length samples."""
    delay = np.arange(len(taps))
    return np.array([np.sum(taps * np.exp(-2j * np.pi * k * delay / length)) for k in bins])


def spectrum(codes, cycles, taps=None):
    """Complex amplitude of bins 0 to HARMONICS of the last cycles codes,
    filtered by taps and corrected for their gain. codes holds len(taps) - 1
    more codes before the record."""
    taps = sinc_taps() if taps is None else taps
    if len(codes) != cycles + len(taps) - 1:
        raise WaveformError(f"{len(codes)} codes for a record of {cycles} and {len(taps)} taps")
    filtered = np.convolve(codes, taps, mode="valid")
    bins = np.arange(HARMONICS + 1)
    amplitude = 2 * np.fft.fft(filtered)[bins] / cycles
    return amplitude / gain_at(taps, bins, cycles)


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
def cycle_edges(wave, vdd, first, count):
    """The falling edge of each of count cycles from first on."""
    time, clk = wave["time"], wave["v(clk)"]
    falls = crossings(time, clk, vdd / 2, rising=False)
    rises = crossings(time, clk, vdd / 2, rising=True)
    if len(falls) < 2 or len(rises) < 2:
        raise WaveformError(f"{len(falls)} falling and {len(rises)} rising clock edges")
    period = float(np.median(np.diff(falls)))

    index = np.floor(falls / period).astype(int)
    wanted = np.arange(first, first + count)
    found = [falls[index == cycle] for cycle in wanted]
    if missing := [int(cycle) for cycle, edges in zip(wanted, found) if len(edges) != 1]:
        raise WaveformError(f"{len(missing)} cycles from {missing[0]} on have no single falling clock edge "
                            f"({count} cycles from {first} needed)")
    return np.array([edges[0] for edges in found])


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def decision_band(codes, x2_fs, threshold=THRESHOLD_FS):
    """Largest distance from the nearer threshold of an x2 whose code
    disagrees with it, 0 where every code agrees."""
    wanted = np.where(x2_fs > threshold, 1, np.where(x2_fs < -threshold, -1, 0))
    distance = np.abs(np.abs(x2_fs) - threshold)[codes != wanted]
    return float(distance.max()) if len(distance) else 0.0


def integrator_states(wave, name, edges, vcm):
    """Swing of one integrator over the record, read at the falling clock
    edges, where each integrator holds the charge of the phase 2 before and
    the switching transients have died: the peak of |x| and the mean of x in
    FS, and its output common mode in V at its largest distance from vcm and
    on average."""
    time = wave["time"]
    scale = np.interp(edges, time, wave["v(vrefp)"] - wave["v(vrefn)"])
    plus = np.interp(edges, time, wave[f"v(xdut.{name}p)"])
    minus = np.interp(edges, time, wave[f"v(xdut.{name}n)"])
    state = (plus - minus) / scale
    common = (plus + minus) / 2
    return States(peak_fs=float(np.max(np.abs(state))),
                  mean_fs=float(np.mean(state)),
                  cm_peak_v=float(common[np.argmax(np.abs(common - vcm))]),
                  cm_mean_v=float(np.mean(common)))


def integrator_errors(wave, edges, codes, inputs):
    """Each cycle's error of both integrators over the record, in FS, from
    the states at edges, which hold one edge past the record."""
    time = wave["time"]
    scale = np.interp(edges, time, wave["v(vrefp)"] - wave["v(vrefn)"])
    x1 = np.interp(edges, time, wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"]) / scale
    x2 = np.interp(edges, time, wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"]) / scale
    first = np.diff(x1) - A1 * (inputs - codes)
    second = np.diff(x2) - (A2 * x1[:-1] + B2 * inputs - C2 * codes)
    return first, second


def referred_harmonics(first, second, fundamental):
    """HD2 to HD5 of each integrator's error as the codes carry it, in dBc
    of the codes' fundamental amplitude."""
    count = len(first)
    shaping = 2 * np.sin(np.pi * np.arange(HARMONICS + 1) / count) / (A1 * A2)
    # an error of exactly zero, as on the ideal loop, reads as 1e-15 FS
    one = np.maximum(2 * np.abs(np.fft.fft(first / A1)[:HARMONICS + 1]) / count, FLOOR_FS)
    two = np.maximum(2 * np.abs(np.fft.fft(second)[:HARMONICS + 1]) / count * shaping, FLOOR_FS)
    with np.errstate(divide="ignore"):
        return ({k: float(20 * np.log10(one[k] / fundamental)) for k in range(2, HARMONICS + 1)},
                {k: float(20 * np.log10(two[k] / fundamental)) for k in range(2, HARMONICS + 1)})


def measure(wave, vdd, vcm, amplitude_fs=AMPLITUDE_FS, settle=SETTLE, cycles=CYCLES):
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise WaveformError(f"the waveform has no column {missing[0]}")
    taps = sinc_taps()
    lead = len(taps) - 1
    if settle < lead:
        raise WaveformError(f"the record starts at cycle {settle}, before the {lead} codes that the prefilter needs")

    time = wave["time"]
    edges = cycle_edges(wave, vdd, settle - lead, cycles + lead + 1)
    falls = edges[:-1]
    codes = codes_at(time, wave["v(up)"], wave["v(dn)"], vdd / 2, falls)
    bins = spectrum(codes, cycles, taps)

    scale = wave["v(vrefp)"] - wave["v(vrefn)"]
    x2_fs = np.interp(falls[lead:], time, (wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"]) / scale)
    inputs = np.interp(falls[lead:], time, (wave["v(inp)"] - wave["v(inn)"]) / scale)
    stimulus = 2 * np.fft.fft(inputs)[1] / cycles
    if abs(abs(stimulus) - amplitude_fs) > INPUT_TOLERANCE_FS:
        raise WaveformError(f"the input's amplitude over the record is {abs(stimulus):.4f} FS, "
                            f"{amplitude_fs} FS stated")

    # an empty bin is caught below as a figure that is not finite
    fundamental = abs(bins[1])
    with np.errstate(divide="ignore", invalid="ignore"):
        hd_dbc = {k: float(20 * np.log10(abs(bins[k]) / fundamental)) for k in range(2, HARMONICS + 1)}
        sndr = 10 * np.log10(fundamental ** 2 / (abs(bins[2]) ** 2 + abs(bins[3]) ** 2))
    phase = np.degrees(np.angle(bins[1] / stimulus))

    first, second = integrator_errors(wave, edges[lead:], codes[lead:], inputs)
    hd1, hd2 = referred_harmonics(first, second, fundamental)
    harmonic_power = sum(10 ** (hd[k] / 10) for hd in (hd1, hd2) for k in (2, 3))
    sndr_states = -10 * np.log10(harmonic_power)

    result = Result(input_fs=float(abs(stimulus)),
                    fundamental_fs=float(fundamental),
                    fundamental_phase_deg=float(phase),
                    hd_dbc=hd_dbc,
                    sndr_hd_db=float(sndr),
                    decision_errors=decision_errors(codes[lead:], x2_fs),
                    decision_band_fs=decision_band(codes[lead:], x2_fs),
                    x1=integrator_states(wave, "x1", falls[lead:], vcm),
                    x2=integrator_states(wave, "x2", falls[lead:], vcm),
                    integrator1_hd_dbc=hd1,
                    integrator2_hd_dbc=hd2,
                    sndr_states_db=float(sndr_states))
    if not all(np.isfinite(value) for value in figures(result).values()):
        raise WaveformError("a figure is not finite")
    return result


def figures(result):
    found = {"input_fs": result.input_fs,
             "fundamental_fs": result.fundamental_fs,
             "fundamental_phase_deg": result.fundamental_phase_deg}
    found |= {f"hd{k}_dbc": value for k, value in result.hd_dbc.items()}
    found["sndr_hd_db"] = result.sndr_hd_db
    found["decision_errors"] = result.decision_errors
    found["decision_band_fs"] = result.decision_band_fs
    for name in ("x1", "x2"):
        states = getattr(result, name)
        found |= {f"{name}_peak_fs": states.peak_fs, f"{name}_mean_fs": states.mean_fs,
                  f"{name}_cm_peak_v": states.cm_peak_v, f"{name}_cm_mean_v": states.cm_mean_v}
    for name in ("integrator1", "integrator2"):
        found |= {f"{name}_hd{k}_dbc": value for k, value in getattr(result, f"{name}_hd_dbc").items()}
    found["sndr_states_db"] = result.sndr_states_db
    return found


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def whole_number(text):
    value = float(text)
    if not value.is_integer() or value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of cycles")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="harmonics and integrator states of modulator_sine")
    parser.add_argument("--waveform", default="waveform.txt")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE_FS, help="input amplitude in FS")
    parser.add_argument("--settle", type=whole_number, default=SETTLE)
    parser.add_argument("--cycles", type=whole_number, default=CYCLES,
                        help="cycles read, one period of the input (signoff passes 8.0 for 8)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd, vcm = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VCM"))
    except KeyError as error:
        print(f"sine: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 2

    try:
        wave = read_waveform(Path(folder) / args.waveform, COLUMNS)
        result = measure(wave, vdd, vcm, args.amplitude, args.settle, args.cycles)
    except WaveformError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
