import math
import os
import sys
from array import array
from pathlib import Path

# wrdata prints nine significant digits, so a time stamp may sit off its grid
# by its own rounding as well as by a small share of the step
STEP_TOLERANCE = 1e-3
PRINT_RESOLUTION = 1e-8


class WaveformError(Exception):
    """A waveform that cannot be judged."""


class Waveform:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = dict(zip(names, columns))
        self.time = self.columns["time"]
        self.start = self.time[0]
        self.end = self.time[-1]
        self.step = (self.end - self.start) / (len(self.time) - 1)

    def __getitem__(self, name):
        return self.columns[name]

    def __len__(self):
        return len(self.time)

    def index_after(self, time):
        """First sample at or after time, or len(self) when there is none."""
        position = math.ceil((time - self.start) / self.step - STEP_TOLERANCE)
        return min(max(position, 0), len(self))

    def index_before(self, time):
        """Last sample at or before time, or -1 when there is none."""
        position = math.floor((time - self.start) / self.step + STEP_TOLERANCE)
        return min(max(position, -1), len(self) - 1)


def locate(name):
    """A file that the deck wrote, relative to $SIGNOFF_DIR or else the current folder."""
    folder = os.environ.get("SIGNOFF_DIR") or "."
    return Path(folder) / name


def read_columns(path, names):
    """The columns of a wrdata file whose header is exactly names, each row complete and finite."""
    with open(path) as stream:
        lines = iter(enumerate(stream, 1))
        header = next((words for _, line in lines if (words := line.split())), None)
        if header is None:
            raise WaveformError(f"{path} is empty")
        if tuple(header) != tuple(names):
            raise WaveformError(f"{path}: the header reads '{' '.join(header)}', "
                                f"where '{' '.join(names)}' is expected")

        columns = [array("d") for _ in names]
        for number, line in lines:
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise WaveformError(f"{path}:{number}: {len(words)} columns, where the header names {len(names)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WaveformError(f"{path}:{number}: cannot read '{line.strip()}' as numbers") from None
            if not all(map(math.isfinite, values)):
                raise WaveformError(f"{path}:{number}: '{line.strip()}' holds a value that is not finite")
            for column, value in zip(columns, values):
                column.append(value)
    return columns


def read(name, vectors, linearized=True):
    """A wrdata file written with wr_singlescale and wr_vecnames, after linearize or else on the simulator's own
    time points, which must then rise."""
    path = locate(name)
    names = ("time", *vectors)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    columns = read_columns(path, names)

    time = columns[0]
    if len(time) < 2:
        raise WaveformError(f"{path} holds {len(time)} sample{'s' * (len(time) != 1)}, too few for a waveform")
    if not linearized:
        for position in range(1, len(time)):
            if time[position] <= time[position - 1]:
                raise WaveformError(f"{path}: sample {position + 1} at {time[position]:.6e} s does not follow "
                                    f"sample {position} at {time[position - 1]:.6e} s")
        # the step and the index helpers then hold only on average
        return Waveform(path, names, columns)

    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise WaveformError(f"{path}: time does not advance")
    for position, value in enumerate(time):
        expected = time[0] + position * step
        if abs(value - expected) > STEP_TOLERANCE * step + PRINT_RESOLUTION * abs(value):
            raise WaveformError(f"{path}: sample {position + 1} is at {value:.6e} s, off the uniform step of "
                                f"{step:.6e} s (expected {expected:.6e} s); the deck must linearize")
    return Waveform(path, names, columns)


def band_names(count):
    return [f"b{number}" for number in range(1, count + 1)]


def figure_line(name, value):
    return f"{name} = {value:.6g}"


def fail(program, message):
    print(f"{program}: {message}", file=sys.stderr)
