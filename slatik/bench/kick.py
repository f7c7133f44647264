import argparse
import math
import sys
from dataclasses import dataclass

from slatik.bench.waveform import WaveformError, band_names, fail, figure_line, read

DELAY = 50e-9
# 9 periods of a 1.8 GHz ring and 12 of a 2.44 GHz one, so a crest of either falls inside
WINDOW = 5e-9
RECORD = 5e-6
SPAN = 1e-6
PULSE_SHARE = 0.01
LEAST_WINDOW_SAMPLES = 4
# the probe's low-pass corner; 20 samples a period keep a sampled crest within 1.2 % of the true one
PROBE = 50e6
LEAST_PROBE_SAMPLES = 20


@dataclass
class Ring:
    start: float
    ring_db: float
    ring_z_db: float


def largest_deviation(record, name, reference, begin, end):
    values = record[name]
    return max(abs(values[position] - reference) for position in range(begin, end))


def ratio_db(numerator, denominator, what):
    if numerator == 0:
        raise WaveformError(f"{what} is exactly zero, so the ratio has no finite value in dB")
    return 20 * math.log10(numerator / denominator)


def pulse_start(record):
    """Index of the pulse's first sample, where the current first exceeds a share of its peak."""
    kick = record["kick"]
    strength = max(abs(value) for value in kick)
    if strength == 0:
        raise WaveformError("the kick current is zero throughout, so there is no pulse")
    # a share of the peak, so that solver noise does not start the pulse
    start = next(position for position, value in enumerate(kick) if abs(value) > PULSE_SHARE * strength)
    if start == 0:
        raise WaveformError("the pulse starts at the first sample, so nothing is known before it")
    return start


def output_ring(record):
    """ring_db from the short record of out and kick; the pulse's time and the last time before it."""
    if WINDOW / record.step < LEAST_WINDOW_SAMPLES:
        raise WaveformError(f"a step of {record.step:.4g} s leaves fewer than {LEAST_WINDOW_SAMPLES} samples "
                            f"in the {WINDOW * 1e9:.4g} ns window at 50 ns")
    start = pulse_start(record)
    pulse = record.time[start]
    if record.end - pulse < DELAY + WINDOW - record.step / 2:
        raise WaveformError(f"the record runs {(record.end - pulse) * 1e9:.4g} ns after the pulse, "
                            f"shorter than {(DELAY + WINDOW) * 1e9:.4g} ns")

    # peak within the first 50 ns, so a growing ring reads above 0 dB
    out_before = record["out"][start - 1]
    delay = record.index_after(pulse + DELAY)
    peak = largest_deviation(record, "out", out_before, start, delay)
    if peak == 0:
        raise WaveformError("the output does not move in the 50 ns after the pulse")
    delayed = largest_deviation(record, "out", out_before, delay, record.index_before(pulse + DELAY + WINDOW) + 1)
    ring_db = ratio_db(delayed, peak, "the output's deviation from 50 to 55 ns after the pulse")
    return pulse, record.time[start - 1], ring_db


def z_ring(record, pulse, before):
    """ring_z_db from the long record of zf, timed by the short record's pulse."""
    if record.step > 1 / (PROBE * LEAST_PROBE_SAMPLES) * (1 + 1e-6):
        raise WaveformError(f"a step of {record.step:.4g} s gives fewer than {LEAST_PROBE_SAMPLES} samples a period "
                            f"of the probe's {PROBE / 1e6:.4g} MHz low-pass")
    if record.start > before:
        raise WaveformError(f"the record starts at {record.start:.4g} s, after the last sample before the pulse")
    if record.end - pulse < RECORD - record.step / 2:
        raise WaveformError(f"the record runs {(record.end - pulse) * 1e6:.4g} us after the pulse, "
                            f"shorter than {RECORD * 1e6:.4g} us")
    z_before = record["zf"][record.index_before(before)]
    early = largest_deviation(record, "zf", z_before, record.index_after(pulse + DELAY),
                              record.index_before(pulse + SPAN) + 1)
    late = largest_deviation(record, "zf", z_before, record.index_after(record.end - SPAN), len(record))
    if early == 0:
        raise WaveformError("Z's deviation from 50 ns to 1 us after the pulse is exactly zero")
    return ratio_db(late, early, "Z's deviation over the last microsecond")


def ring_down(short, long):
    pulse, before, ring_db = output_ring(short)
    try:
        ring_z_db = z_ring(long, pulse, before)
    except WaveformError as error:
        raise WaveformError(f"{long.path}: {error}") from None
    return Ring(pulse, ring_db, ring_z_db)


def pair(text):
    short, separator, long = text.partition(":")
    if not separator or not short or not long:
        raise argparse.ArgumentTypeError(f"'{text}' is not SHORT:LONG")
    return short, long


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slatik.bench.kick",
        description="ring-down of the output and of node Z after a current pulse into Z, one band an argument")
    parser.add_argument("files", nargs="+", type=pair, metavar="SHORT:LONG",
                        help="wrdata files of columns time out kick (short) and time zf (long); "
                             "named b1, b2, ... in order")
    args = parser.parse_args(argv)

    rings = {}
    failed = False
    for label, (short, long) in zip(band_names(len(args.files)), args.files):
        try:
            rings[label] = ring_down(read(short, ("out", "kick")), read(long, ("zf",)))
        except WaveformError as error:
            fail("kick", f"{label} ({short}, {long}): {error}")
            failed = True
    if failed:
        return 1

    for label, ring in rings.items():
        print(figure_line(f"ring_{label}_db", ring.ring_db))
        print(figure_line(f"ring_z_{label}_db", ring.ring_z_db))
    print(figure_line("ring_db", max(ring.ring_db for ring in rings.values())))
    print(figure_line("ring_z_db", max(ring.ring_z_db for ring in rings.values())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
