import argparse
import bisect
import cmath
import math
import sys
from dataclasses import dataclass

from slatik.bench.waveform import WaveformError, band_names, fail, figure_line, read

PERIODS = 8
LEAST_POINTS = 16
LEAST_STEPS = 4
FLAT_DB = 0.1
COMPRESSION_DB = 1.0
# a drift of 0.02 dB over 20 ns leaves about 0.05 dB to come at the 56 ns time constant of the bias at tt
SETTLE = 20e-9
STEADY_DB = 0.02
LEAST_TONE = 1e-6
SOURCE_OHMS = 50
# relative change of the level column that starts a new step; a run of one level shorter than a period is the
# ramp between two steps
LEVEL_TOLERANCE = 1e-6


@dataclass
class Point:
    start: float
    end: float
    power_dbm: float
    gain_db: float
    drift_db: float

    def where(self):
        return f"the step from {self.start * 1e9:.4g} to {self.end * 1e9:.4g} ns"


def component(record, name, frequency, begin, finish):
    """Amplitude of the column's component at frequency over begin to finish, trapezoidal over the simulator's own
    time points, with the signal interpolated at both ends."""
    time, values = record.time, record[name]
    omega = 2 * math.pi * frequency

    def value_at(moment):
        position = min(max(bisect.bisect_right(time, moment) - 1, 0), len(time) - 2)
        share = (moment - time[position]) / (time[position + 1] - time[position])
        return values[position] + share * (values[position + 1] - values[position])

    first, last = bisect.bisect_right(time, begin), bisect.bisect_left(time, finish)
    moments = [begin, *time[first:last], finish]
    levels = [value_at(begin), *values[first:last], value_at(finish)]
    terms = [level * cmath.exp(-1j * omega * moment) for moment, level in zip(moments, levels)]
    total = sum((terms[position] + terms[position + 1]) * ((moments[position + 1] - moments[position]) / 2)
                for position in range(len(terms) - 1))
    return abs(total) * 2 / (finish - begin)


def steps(record, frequency):
    """Start and end time of each run of one level, leaving out the ramps between them."""
    time, level = record.time, record["level"]
    runs = []
    first = 0
    for position in range(1, len(time) + 1):
        if position == len(time) or abs(level[position] - level[first]) > LEVEL_TOLERANCE * abs(level[first]):
            runs.append((time[first], time[position - 1]))
            first = position
    return [(start, end) for start, end in runs if end - start >= 1 / frequency]


def measure(record, frequency, start, end):
    """Input power available from the source, the transducer gain over the step's last window, and the gain's
    change from the window that ends 20 ns earlier."""
    span = PERIODS / frequency
    if end - start < SETTLE + span:
        raise WaveformError(f"it lasts {(end - start) * 1e9:.4g} ns, shorter than {SETTLE * 1e9:.4g} ns and a window "
                            f"of {span * 1e9:.4g} ns")
    begin = max(bisect.bisect_right(record.time, end - SETTLE - span) - 1, 0)
    finish = bisect.bisect_left(record.time, end)
    step = max(record.time[position + 1] - record.time[position] for position in range(begin, finish))
    points = 1 / (frequency * step)
    if points < LEAST_POINTS:
        raise WaveformError(f"a time step of {step:.4g} s gives the {frequency:.4g} Hz tone {points:.3g} points "
                            f"a period, fewer than {LEAST_POINTS}")

    source = component(record, "src", frequency, end - span, end)
    if source < LEAST_TONE:
        raise WaveformError(f"the source's tone is {source:.3g} V, so the source holds no tone")
    output = component(record, "out", frequency, end - span, end)
    earlier = component(record, "out", frequency, end - SETTLE - span, end - SETTLE)
    if min(output, earlier) < LEAST_TONE:
        raise WaveformError(f"the output's tone is {min(output, earlier):.3g} V, so the output holds no tone")

    # power available from the source's open-circuit amplitude
    power_dbm = 10 * math.log10(source ** 2 / (8 * SOURCE_OHMS) / 1e-3)
    return Point(start, end, power_dbm, 20 * math.log10(2 * output / source), 20 * math.log10(output / earlier))


def steady(points):
    for point in points:
        if abs(point.drift_db) > STEADY_DB:
            raise WaveformError(f"{point.where()}: at {point.power_dbm:.2f} dBm the output's tone moves by "
                                f"{point.drift_db:+.3f} dB over its last {SETTLE * 1e9:.4g} ns, more than "
                                f"{STEADY_DB} dB, so it has not settled")


def compression(points):
    """Small-signal gain and the input power where the gain has fallen by 1 dB from it."""
    if len(points) < LEAST_STEPS:
        raise WaveformError(f"{len(points)} steps of input power, fewer than {LEAST_STEPS}")
    for lower, upper in zip(points, points[1:]):
        if upper.power_dbm <= lower.power_dbm:
            raise WaveformError(f"the input power falls from {lower.power_dbm:.2f} to {upper.power_dbm:.2f} dBm, "
                                f"where the steps must rise")

    steady(points[:2])
    lowest, second = points[:2]
    change = second.gain_db - lowest.gain_db
    if abs(change) > FLAT_DB:
        raise WaveformError(f"the gain moves by {change:+.3f} dB from {lowest.power_dbm:.2f} to "
                            f"{second.power_dbm:.2f} dBm, more than {FLAT_DB} dB, so the sweep does not start "
                            f"at small signal")

    # a third-order term lowers the voltage gain in proportion to the input power, so the gain is taken to zero
    # power along the line through the two lowest steps, and the 1 dB point is interpolated on the same scales
    gain = [10 ** (point.gain_db / 20) for point in points]
    milliwatts = [10 ** (point.power_dbm / 10) for point in points]
    small_signal = gain[0] - (gain[1] - gain[0]) / (milliwatts[1] - milliwatts[0]) * milliwatts[0]
    target = small_signal * 10 ** (-COMPRESSION_DB / 20)
    for position in range(1, len(points)):
        if gain[position] <= target:
            steady(points[:position + 1])
            share = (gain[position - 1] - target) / (gain[position - 1] - gain[position])
            power = milliwatts[position - 1] + share * (milliwatts[position] - milliwatts[position - 1])
            return 20 * math.log10(small_signal), 10 * math.log10(power)

    steady(points)
    least = min(points, key=lambda point: point.gain_db)
    raise WaveformError(f"the gain falls by at most {20 * math.log10(small_signal) - least.gain_db:.3f} dB, at "
                        f"{least.power_dbm:.2f} dBm, so the 1 dB point lies beyond the sweep's last "
                        f"{points[-1].power_dbm:.2f} dBm")


def judge(label, name, frequency):
    record = read(name, ("out", "src", "level"), linearized=False)
    points = []
    for start, end in steps(record, frequency):
        try:
            points.append(measure(record, frequency, start, end))
        except WaveformError as error:
            raise WaveformError(f"the step from {start * 1e9:.4g} to {end * 1e9:.4g} ns: {error}") from None
    small_signal, p1db = compression(points)
    return {f"p1db_{label}_dbm": p1db, f"gain_{label}_db": small_signal}


def band(argument):
    fields = argument.split(":")
    if len(fields) != 2 or not all(fields):
        raise argparse.ArgumentTypeError(f"'{argument}' is not FILE:HZ")
    name, frequency = fields
    try:
        hertz = float(frequency)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{argument}' has no tone frequency in Hz after the colon") from None
    if not math.isfinite(hertz) or hertz <= 0:
        raise argparse.ArgumentTypeError(f"'{argument}' has a tone frequency of {frequency} Hz")
    return name, hertz


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slatik.bench.p1db",
        description="input-referred 1 dB compression point from a tone whose power rises in steps, "
                    "one band an argument")
    parser.add_argument("bands", nargs="+", type=band, metavar="FILE:HZ",
                        help="wrdata file of columns time out src level on the simulator's own time points, "
                             "with level constant over each step, and the tone frequency; named b1, b2, ... "
                             "in order")
    args = parser.parse_args(argv)

    figures = {}
    failed = False
    for label, (name, frequency) in zip(band_names(len(args.bands)), args.bands):
        try:
            figures.update(judge(label, name, frequency))
        except WaveformError as error:
            fail("p1db", f"{label} ({name}): {error}")
            failed = True
    if failed:
        return 1

    for name, value in figures.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
