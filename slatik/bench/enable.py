import argparse
import cmath
import math
import sys
from dataclasses import dataclass

from slatik.bench.waveform import WaveformError, band_names, fail, figure_line, read

# 8 periods (4.3 ns at 1.84 GHz) delay the reading by half a window, about 1 % of the 200 ns budget
PERIODS = 8
SETTLED_DB = 1.0
STEADY_DB = 0.1
LEAST_TONE = 1e-6
LEAST_WINDOWS = 4
LEAST_POINTS = 8


@dataclass
class Settling:
    crossing: float
    settled: float
    final: float

    @property
    def t_en(self):
        return self.settled - self.crossing


def tone_amplitude(record, frequency):
    """Index of the first full window, and the tone's amplitude over the window ending at each sample from there."""
    step = record.step
    span = PERIODS / frequency
    whole, fraction = divmod(span / step, 1.0)
    whole = int(whole)
    omega = 2 * math.pi * frequency
    terms = [value * cmath.exp(-1j * omega * (record.start + position * step))
             for position, value in enumerate(record["out"])]

    # trapezoidal running integral
    running = [0j] * len(terms)
    total = 0j
    for position in range(1, len(terms)):
        total += (terms[position - 1] + terms[position]) * (step / 2)
        running[position] = total

    # the window starts a fraction of a step before a sample, so that it spans whole periods exactly
    first = whole + (fraction > 0)
    scale = 2 / span
    amplitude = []
    for end in range(first, len(terms)):
        begin = end - whole
        value = running[end] - running[begin]
        if fraction > 0:
            inner = terms[begin]
            edge = inner + fraction * (terms[begin - 1] - inner)
            value += (inner + edge) * (fraction * step / 2)
        amplitude.append(abs(value) * scale)
    return first, amplitude


def en_crossing(record):
    time, en = record.time, record["en"]
    threshold = en[-1] / 2
    if en[-1] <= 0:
        raise WaveformError(f"EN ends at {en[-1]:.4g} V, so it never rises")
    if en[0] >= threshold:
        raise WaveformError(f"EN starts at {en[0]:.4g} V, already above its threshold of {threshold:.4g} V")
    rise = next(position for position, value in enumerate(en) if value >= threshold)
    fall = next((position for position in range(rise, len(en)) if en[position] < threshold), None)
    if fall is not None:
        raise WaveformError(f"EN falls back below its threshold of {threshold:.4g} V at {time[fall] * 1e9:.4g} ns")
    share = (threshold - en[rise - 1]) / (en[rise] - en[rise - 1])
    return time[rise - 1] + share * (time[rise] - time[rise - 1])


def settling(record, frequency):
    crossing = en_crossing(record)
    points = 1 / (frequency * record.step)
    if points < LEAST_POINTS:
        raise WaveformError(f"a step of {record.step:.4g} s gives the {frequency:.4g} Hz tone {points:.3g} points "
                            f"a period, fewer than {LEAST_POINTS}")
    span = PERIODS / frequency
    if record.end - crossing < LEAST_WINDOWS * span:
        raise WaveformError(f"the record runs {(record.end - crossing) * 1e9:.4g} ns after EN crosses, shorter than "
                            f"{LEAST_WINDOWS} windows of {span * 1e9:.4g} ns")

    first, amplitude = tone_amplitude(record, frequency)
    final = amplitude[-1]
    if final < LEAST_TONE:
        raise WaveformError(f"the {frequency:.4g} Hz component of the output ends at {final:.3g} V, "
                            f"so the output holds no tone")

    # a record that ends before the tone is steady has no final value
    quarter = max(record.index_after(record.end - (record.end - record.start) / 4), first)
    tail = amplitude[quarter - first:]
    spread = 20 * math.log10(max(tail) / min(tail)) if min(tail) > 0 else math.inf
    if spread > STEADY_DB:
        raise WaveformError(f"the tone's amplitude moves by {spread:.3g} dB over the last quarter of the record, "
                            f"from {record.time[quarter] * 1e9:.4g} ns, more than {STEADY_DB} dB, "
                            f"so it has no final value")

    low = final * 10 ** (-SETTLED_DB / 20)
    high = final * 10 ** (SETTLED_DB / 20)
    outside = next((position for position in range(len(amplitude) - 1, -1, -1)
                    if not low <= amplitude[position] <= high), None)
    if outside is None:
        raise WaveformError(f"the tone's amplitude is within {SETTLED_DB} dB of its final value from the first "
                            f"window on, at {record.time[first] * 1e9:.4g} ns, so its settling cannot be timed")
    before, after = amplitude[outside], amplitude[outside + 1]
    edge = low if before < low else high
    settled = record.time[first + outside] + (edge - before) / (after - before) * record.step
    return Settling(crossing, settled, final)


def band(argument):
    name, colon, frequency = argument.rpartition(":")
    if not colon or not name:
        raise argparse.ArgumentTypeError(f"'{argument}' is not FILE:HZ")
    try:
        hertz = float(frequency)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{argument}' has no tone frequency in Hz after the colon") from None
    if not math.isfinite(hertz) or hertz <= 0:
        raise argparse.ArgumentTypeError(f"'{argument}' has a tone frequency of {frequency} Hz")
    return name, hertz


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slatik.bench.enable",
        description="settling time of the tone's own output component after EN rises, one band an argument")
    parser.add_argument("bands", nargs="+", type=band, metavar="FILE:HZ",
                        help="wrdata file of columns time en out, and the tone frequency; named b1, b2, ... in order")
    args = parser.parse_args(argv)

    figures = {}
    failed = False
    for label, (name, frequency) in zip(band_names(len(args.bands)), args.bands):
        try:
            record = read(name, ("en", "out"))
            figures[f"t_en_{label}_ns"] = settling(record, frequency).t_en * 1e9
        except WaveformError as error:
            fail("enable", f"{label} ({name}): {error}")
            failed = True
    if failed:
        return 1

    figures["t_en_ns"] = max(figures.values())
    for name, value in figures.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
