"""Gain and distortion from a whole-filter waveform

Usage:
  python3 -m balfilt.measure dc   FILE --step V --before T0 T1 --after T0 T1 [--allow-inverting]
                                       [--input-level V]
  python3 -m balfilt.measure tone FILE --step V --before T0 T1 --after T0 T1
                                       --freq F --amplitude V --window T0 T1
  python3 -m balfilt.measure thd  FILE --freq F --window T0 T1
  python3 -m balfilt.measure psrr FILE --freq F --ripple V --window T0 T1
  python3 -m balfilt.measure recovery FILE --settled T0 T1 [--tolerance V]

FILE is written by `wrdata FILE v(vout) v(xdut.xcore.p2) v(mclk)`, so its columns
are time, v(vout), time, v(xdut.xcore.p2), time, v(mclk), with one optional header
line of names (set wr_vecnames). A plain file of time, vout, p2 and mclk is
read as well. A relative FILE is taken from $SIGNOFF_DIR when that is set,
because signoff starts post scripts in the project root, and from the current
folder otherwise.

VOUT is sampled where the chip reads it: at the rising MCLK edge that starts
slot 4, the last one before each fall of P2 (edges at 50% of each signal's own
swing). An instant at which P2 has already left 95% of its swing is refused.
A window T0 T1 (seconds) takes the samples with T0 <= t <= T1. Numbers
accept SPICE scale suffixes: f p n u m k meg g t (so 2u is 2e-6 and 4meg is 4e6;
note that 4m is 4e-3). Give a negative value with an equals sign
(--step=-100m), because argparse takes -100m for an option.

dc    --step is the input change from the --before window to the --after
      window. The DC gain is the change of the mean sample between the windows
      over --step. A negative gain is an error unless --allow-inverting.
      Prints dc_gain_db = 20 log10 |gain| and dc_gain. With --input-level
      (volts, or a fraction of $SIGNOFF_VDD written as 0.5vdd) it also prints
      offset_mv, the mean sample of the --before window less that level.
tone  The DC part as above, plus a sine fit (DC, tone and harmonics 2 to
      --harmonics) of the samples in --window at --freq. --amplitude is the
      input peak amplitude. Prints
        gain_db        20 log10 (fitted output amplitude / --amplitude)
        dc_gain_db     as in dc
        atten_db       dc_gain_db - gain_db, positive for attenuation
        ideal_db       |H| of the ideal H(z) at --freq
        gain_error_db  |gain_db - ideal_db|, the tone gain against the ideal
                       H(z) itself, so an error of the DC gain counts in full
        freq_mhz       --freq in MHz
        samples        samples in --window
thd   A sine fit of the samples in --window at --freq. Prints thd_dbc (fitted
      harmonics 2 to --harmonics against the tone), fund_mv (fitted output peak
      amplitude in mV) and samples.
psrr  As thd, on a file whose second column is VOUT - VCM under a supply
      ripple of peak --ripple at --freq. Prints psrr_db (20 log10 of the
      ripple over the fitted output ripple), ripple_mv (fitted output ripple
      peak in mV) and samples.
recovery  The settled output is the mean sample in --settled. Prints
      recovery_us, the instant of the first sample from which every later
      sample before that window lies within --tolerance (default 1 mV) of it,
      start_error_mv, the first sample's distance from it, and samples. A
      record that has not recovered by the window is an error.

Only figures go to standard output, one `name = number` per line. Progress
goes to standard error. Any input or fit that fails gives a message and exit
status 1.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from balfilt import ideal
from balfilt.samples import WaveformError, pick_samples, read_waveform
from balfilt.sinefit import FitError, fit_sine

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_QUANTITY = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE
)

# Refuse samples more than 0.5% off the rate of the ideal response, because
# ideal_db and gain_error_db assume that rate.
RATE_TOLERANCE = 0.005


class MeasureError(ValueError):
    pass


def quantity(text):
    match = _QUANTITY.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def report(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


def resolve(path):
    path = Path(path)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and run_folder:
        return Path(run_folder) / path
    return path


def in_window(instants, values, window, label, minimum):
    start, end = window
    if not start < end:
        raise MeasureError(f"{label} window starts at {start:g} s and ends at {end:g} s")
    chosen = (instants >= start) & (instants <= end)
    count = int(np.count_nonzero(chosen))
    if count < minimum:
        raise MeasureError(
            f"{label} window {start:g} to {end:g} s holds {count} samples, {minimum} needed"
        )
    report(f"{label} window {start:g} to {end:g} s, {count} samples")
    return instants[chosen], values[chosen]


def measure_dc(instants, values, arguments):
    if arguments.step == 0:
        raise MeasureError("input step is zero")
    _, before = in_window(instants, values, arguments.before, "before", arguments.min_samples)
    _, after = in_window(instants, values, arguments.after, "after", arguments.min_samples)
    gain = (after.mean() - before.mean()) / arguments.step
    if gain == 0:
        raise MeasureError("output did not move with the input step")
    if gain < 0 and not arguments.allow_inverting:
        raise MeasureError(
            f"DC gain is {gain:.6g}, inverting; use --allow-inverting if that is meant"
        )
    report(f"DC gain {gain:.6g}")
    return gain


def measure_tone(instants, values, arguments):
    times, window_values = in_window(
        instants, values, arguments.window, "tone", arguments.min_samples
    )
    fit = fit_sine(times, window_values, arguments.freq, arguments.harmonics)
    if fit.amplitude == 0:
        raise MeasureError("fitted tone amplitude is zero")
    report(
        f"tone {fit.amplitude * 1e3:.4g} mV at {arguments.freq / 1e6:.6g} MHz, "
        f"residual {fit.residual_rms * 1e3:.3g} mV rms"
    )
    return times, fit


def check_rate(times, sample_rate):
    interval = float(np.mean(np.diff(times)))
    error = interval * sample_rate - 1.0
    if abs(error) > RATE_TOLERANCE:
        raise MeasureError(
            f"samples are {interval * 1e9:.4g} ns apart, {error:+.2%} off the "
            f"{sample_rate / 1e6:g} MHz of the ideal response"
        )


def input_level(text):
    """Volts, or a fraction of the corner's supply written as 0.5vdd."""
    try:
        if not text.endswith("vdd"):
            return quantity(text)
        supply = os.environ.get("SIGNOFF_VDD")
        if supply is None:
            raise MeasureError(f"input level {text} needs SIGNOFF_VDD, which is not set")
        return float(text[:-3]) * float(supply)
    except (argparse.ArgumentTypeError, ValueError) as error:
        if isinstance(error, MeasureError):
            raise
        raise MeasureError(f"input level {text!r} is not a number of volts or of vdd") from error


def run_dc(instants, values, arguments):
    gain = measure_dc(instants, values, arguments)
    figures = [("dc_gain_db", 20.0 * math.log10(abs(gain))), ("dc_gain", gain)]

    # output offset against the input before the step
    if arguments.input_level is not None:
        level = input_level(arguments.input_level)
        _, before = in_window(instants, values, arguments.before, "offset", arguments.min_samples)
        offset = before.mean() - level
        report(f"output {before.mean():.6g} V at an input of {level:.6g} V")
        figures.append(("offset_mv", offset * 1e3))
    return figures


def run_tone(instants, values, arguments):
    if arguments.amplitude <= 0:
        raise MeasureError(f"input amplitude must be positive, got {arguments.amplitude}")
    dc_gain = measure_dc(instants, values, arguments)
    times, fit = measure_tone(instants, values, arguments)
    check_rate(times, arguments.sample_rate)

    # compare with the ideal H(z)
    dc_gain_db = 20.0 * math.log10(abs(dc_gain))
    gain_db = 20.0 * math.log10(fit.amplitude / arguments.amplitude)
    ideal_db = float(ideal.magnitude_db(arguments.freq, arguments.sample_rate))
    return [
        ("gain_db", gain_db),
        ("dc_gain_db", dc_gain_db),
        ("atten_db", dc_gain_db - gain_db),
        ("ideal_db", ideal_db),
        ("gain_error_db", abs(gain_db - ideal_db)),
        ("freq_mhz", arguments.freq / 1e6),
        ("samples", fit.samples),
    ]


def run_thd(instants, values, arguments):
    _, fit = measure_tone(instants, values, arguments)
    return [
        ("thd_dbc", fit.thd_dbc),
        ("fund_mv", fit.amplitude * 1e3),
        ("samples", fit.samples),
    ]


def run_psrr(instants, values, arguments):
    if arguments.ripple <= 0:
        raise MeasureError(f"supply ripple must be positive, got {arguments.ripple}")
    _, fit = measure_tone(instants, values, arguments)
    return [
        ("psrr_db", 20.0 * math.log10(arguments.ripple / fit.amplitude)),
        ("ripple_mv", fit.amplitude * 1e3),
        ("samples", fit.samples),
    ]


def run_recovery(instants, values, arguments):
    if arguments.tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {arguments.tolerance}")
    _, settled = in_window(instants, values, arguments.settled, "settled", arguments.min_samples)
    final = float(settled.mean())
    start = arguments.settled[0]
    before = instants < start
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"fewer than 2 samples before the settled window at {start:g} s")
    times = instants[before]
    errors = np.abs(values[before] - final)

    # first sample after the last one outside the tolerance
    outside = np.flatnonzero(errors > arguments.tolerance)
    if outside.size and outside[-1] == times.size - 1:
        raise MeasureError(
            f"output is still {errors[-1] * 1e3:.3g} mV from its settled value "
            f"at {times[-1]:g} s, before the settled window"
        )
    first = int(outside[-1]) + 1 if outside.size else 0
    report(f"settled output {final:.6g} V, within {arguments.tolerance * 1e3:g} mV "
           f"from {times[first]:g} s")
    return [
        ("recovery_us", times[first] * 1e6),
        ("start_error_mv", errors[0] * 1e3),
        ("samples", int(times.size)),
    ]


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m balfilt.measure",
        description=__doc__,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    modes = top.add_subparsers(dest="mode", required=True)

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("file", help="waveform written by wrdata")
    common.add_argument("--min-samples", type=int, default=3,
                        help="fewest samples a window may hold (default 3)")

    step = argparse.ArgumentParser(add_help=False)
    step.add_argument("--step", type=quantity, required=True,
                      help="input change from the before window to the after window (V)")
    step.add_argument("--before", type=quantity, nargs=2, required=True, metavar=("T0", "T1"))
    step.add_argument("--after", type=quantity, nargs=2, required=True, metavar=("T0", "T1"))
    step.add_argument("--allow-inverting", action="store_true",
                      help="accept a negative DC gain")

    tone = argparse.ArgumentParser(add_help=False)
    tone.add_argument("--freq", type=quantity, required=True, help="tone frequency (Hz)")
    tone.add_argument("--window", type=quantity, nargs=2, required=True, metavar=("T0", "T1"))
    tone.add_argument("--harmonics", type=int, default=5,
                      help="highest harmonic in the fit (default 5)")

    dc_mode = modes.add_parser("dc", parents=[common, step], help="DC gain from an input step")
    dc_mode.add_argument("--input-level",
                         help="input before the step, in volts or as a fraction of "
                              "SIGNOFF_VDD (0.5vdd); prints the output offset")
    tone_mode = modes.add_parser("tone", parents=[common, step, tone],
                                 help="tone gain against DC and the ideal H(z)")
    tone_mode.add_argument("--amplitude", type=quantity, required=True,
                           help="input peak amplitude (V)")
    tone_mode.add_argument("--sample-rate", type=quantity, default=ideal.SAMPLE_RATE,
                           help="sampling rate of the ideal response (default 14.3meg)")
    modes.add_parser("thd", parents=[common, tone], help="THD of a tone")
    psrr_mode = modes.add_parser("psrr", parents=[common, tone],
                                 help="supply rejection from the output ripple")
    psrr_mode.add_argument("--ripple", type=quantity, required=True,
                           help="supply ripple peak amplitude (V)")
    recovery_mode = modes.add_parser("recovery", parents=[common],
                                     help="time until the output settles from a start state")
    recovery_mode.add_argument("--settled", type=quantity, nargs=2, required=True,
                               metavar=("T0", "T1"), help="window of the settled output")
    recovery_mode.add_argument("--tolerance", type=quantity, default=1e-3,
                               help="distance from the settled output (V, default 1m)")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    path = resolve(arguments.file)
    try:
        # read and sample
        waveform = read_waveform(path)
        report(f"{path}: {waveform.time.size} points to {waveform.time[-1] * 1e6:.4g} us")
        instants, values = pick_samples(
            waveform.time, waveform.vout, waveform.p2, waveform.mclk
        )
        report(f"{instants.size} samples at the MCLK edges that end P2")

        # measure
        run = {"dc": run_dc, "tone": run_tone, "thd": run_thd, "psrr": run_psrr,
               "recovery": run_recovery}[arguments.mode]
        figures = run(instants, values, arguments)

        # Print nothing unless every figure is finite, so that a failed run
        # leaves no partial set of figures behind.
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except (WaveformError, FitError, MeasureError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
