"""The LNA's tuning by BAND at the locked corners: the peak of S21 and M4's gm at each setting."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from slatik.bench.waveform import WaveformError, read_columns
from slatik.netlist import NetlistError, instance_at
from slatik.ngspice import NgspiceError, batch
from slatik.sizing.point import LIMITS, PREFIX, SCHEMATIC, TOP, PointError, corners, device_path, read_printed

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "lna_sp.sp"
TIMEOUT = 300
START, STOP, POINTS = 0.5e9, 4.0e9, 351
BANDS = {0: (1.80e9, 1.88e9), 1: (2.40e9, 2.48e9)}
# M4 and its replica, and the two pmos legs of the replica's bias, below lna
M4, REPLICA = "xcore.xm4", "xbias.xmb4"
LEGS = ("xbias.xmpl4", "xbias.xmpl4b")


@dataclass(frozen=True)
class Setting:
    band: int
    peak_hz: float
    peak_db: float
    gm4: float
    id4: float
    leg: float


def deck(corner, schematic=SCHEMATIC, bench=BENCH, prefix=PREFIX):
    """The sp bench's circuit with a sweep of S21 at each BAND setting."""
    text = Path(bench).read_text()
    circuit, found, _ = text.partition("\n.control")
    if not found:
        raise PointError(f"{bench} has no .control block")
    title, _, body = circuit.partition("\n")
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band in BANDS:
        lines += [
            f"alterparam band={band}",
            "reset",
            "op",
            f"let gm4_b{band} = @n.{prefix}{M4}.nsg13_lv_nmos[gm]",
            f"let id4_b{band} = @n.{prefix}{M4}.nsg13_lv_nmos[ids]",
            f"let leg_b{band} = @n.{prefix}{REPLICA}.nsg13_lv_nmos[ids]",
            f"print gm4_b{band} id4_b{band} leg_b{band}",
            f"sp lin {POINTS} {START:g} {STOP:g} 1",
            "let s21 = db(s_2_1)",
            f"wrdata tuning_b{band}.txt s21",
        ]
    return (f"{title} at {corner.name}, swept for the tuning\n{corner.header()}"
            f".include {Path(schematic).resolve()}\n{body}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")


def read_sweep(path):
    """Frequency and S21 in dB from a wrdata file of one real column."""
    path = Path(path)
    if not path.is_file():
        raise PointError(f"no sweep file {path}")
    try:
        frequency, gain = read_columns(path, ("frequency", "s21"))
    except WaveformError as error:
        raise PointError(str(error)) from None
    if len(frequency) < 3:
        raise PointError(f"{path} holds {len(frequency)} points, fewer than 3")
    return list(frequency), list(gain)


def peak(frequency, gain):
    """The greatest gain and its frequency, refined by a parabola through the sample and its neighbours."""
    top = max(range(len(gain)), key=gain.__getitem__)
    if top in (0, len(gain) - 1):
        raise PointError(f"S21 is greatest at the sweep's edge, {frequency[top] / 1e9:.3f} GHz, so it has no peak")
    left, middle, right = gain[top - 1:top + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    step = frequency[top + 1] - frequency[top]
    return frequency[top] + shift * step, middle - 0.25 * (left - right) * shift


def run(corner, folder, schematic=SCHEMATIC):
    device_path(schematic, M4, "nmos")
    device_path(schematic, REPLICA, "nmos")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tuning.sp").write_text(deck(corner, schematic))
    try:
        stdout = batch(folder, "tuning.sp", TIMEOUT)
    except NgspiceError as error:
        raise PointError(str(error)) from None
    printed = read_printed(stdout, [f"{name}_b{band}" for band in BANDS for name in ("gm4", "id4", "leg")])
    settings = []
    for band in BANDS:
        frequency, gain = peak(*read_sweep(folder / f"tuning_b{band}.txt"))
        settings.append(Setting(band, frequency, gain, printed[f"gm4_b{band}"], printed[f"id4_b{band}"],
                                printed[f"leg_b{band}"]))
    return settings


def designed_ratio(schematic=SCHEMATIC):
    """M4's replica current at BAND high over BAND low by the widths of the two pmos legs."""
    low, high = (device_path(schematic, leg, "pmos") for leg in LEGS)
    low = instance_at(schematic, TOP, low).length_um("w")
    return (low + instance_at(schematic, TOP, high).length_um("w")) / low


def table(results, designed):
    lines = [f"designed leg ratio {designed:.3f}",
             "corner        peak b0 (GHz)  S21 (dB)  peak b1 (GHz)  S21 (dB)  gm4 b0 (mS)  gm4 b1/b0  "
             "leg b1/b0  id4 b1/b0"]
    for name, (low, high) in results.items():
        lines.append(f"{name:<13} {low.peak_hz / 1e9:13.3f} {low.peak_db:9.2f} {high.peak_hz / 1e9:14.3f} "
                     f"{high.peak_db:9.2f} {low.gm4 * 1e3:12.2f} {high.gm4 / low.gm4:10.3f} "
                     f"{high.leg / low.leg:10.3f} {high.id4 / low.id4:10.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slatik.sizing.tuning",
                                     description="S21's peak and M4's gm at each BAND setting at the locked corners")
    parser.add_argument("--folder", type=Path, default=Path("build/tuning"))
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--corner", action="append", help="a locked corner; every corner when none is given")
    parser.add_argument("--workers", type=int, default=5)
    args = parser.parse_args(argv)

    try:
        known = corners(args.limits)
        names = args.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise PointError(f"{args.limits} has no corner {', '.join(unknown)}")
        designed_ratio(args.schematic)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {name: pool.submit(run, known[name], args.folder / name, args.schematic) for name in names}
            results = {name: future.result() for name, future in futures.items()}
    except (PointError, NetlistError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    print(table(results, designed_ratio(args.schematic)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
