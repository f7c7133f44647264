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


def ring_down(record):
    if WINDOW / record.step < LEAST_WINDOW_SAMPLES:
        raise WaveformError(f"a step of {record.step:.4g} s leaves fewer than {LEAST_WINDOW_SAMPLES} samples "
                            f"in the {WINDOW * 1e9:.4g} ns window at 50 ns")
    kick = record["kick"]
    strength = max(abs(value) for value in kick)
    if strength == 0:
        raise WaveformError("the kick current is zero throughout, so there is no pulse")

    # the pulse starts where the current first exceeds a share of its peak, so solver noise does not start it
    start = next(position for position, value in enumerate(kick) if abs(value) > PULSE_SHARE * strength)
    if start == 0:
        raise WaveformError("the pulse starts at the first sample, so nothing is known before it")
    pulse = record.time[start]
    if record.end - pulse < RECORD - record.step / 2:
        raise WaveformError(f"the record runs {(record.end - pulse) * 1e6:.4g} us after the pulse, "
                            f"shorter than {RECORD * 1e6:.4g} us")

    # output: peak within the first 50 ns, so a growing ring reads above 0 dB
    out_before = record["out"][start - 1]
    delay = record.index_after(pulse + DELAY)
    peak = largest_deviation(record, "out", out_before, start, delay)
    if peak == 0:
        raise WaveformError("the output does not move in the 50 ns after the pulse")
    delayed = largest_deviation(record, "out", out_before, delay, record.index_before(pulse + DELAY + WINDOW) + 1)
    ring_db = ratio_db(delayed, peak, "the output's deviation from 50 to 55 ns after the pulse")

    # node Z through the deck's low-pass
    z_before = record["zf"][start - 1]
    early = largest_deviation(record, "zf", z_before, delay, record.index_before(pulse + SPAN) + 1)
    late = largest_deviation(record, "zf", z_before, record.index_after(record.end - SPAN), len(record))
    if early == 0:
        raise WaveformError("Z's deviation from 50 ns to 1 us after the pulse is exactly zero")
    ring_z_db = ratio_db(late, early, "Z's deviation over the last microsecond")
    return Ring(pulse, ring_db, ring_z_db)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slatik.bench.kick",
        description="ring-down of the output and of node Z after a current pulse into Z, one band an argument")
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="wrdata file of columns time out zf kick; named b1, b2, ... in order")
    args = parser.parse_args(argv)

    rings = {}
    failed = False
    for label, name in zip(band_names(len(args.files)), args.files):
        try:
            rings[label] = ring_down(read(name, ("out", "zf", "kick")))
        except WaveformError as error:
            fail("kick", f"{label} ({name}): {error}")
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
