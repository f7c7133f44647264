"""ngspice in batch mode on one deck in its run folder, beside the kit's .spiceinit."""
import os
import re
import shutil
import subprocess
from pathlib import Path


class NgspiceError(ValueError):
    """A run that could not be made, or that ngspice did not finish cleanly."""


def batch(folder, name, timeout):
    """ngspice -b on folder/name; its output is kept as the deck's stem with .out, and its stdout returned."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError(f"no kit .spiceinit at {spiceinit}")
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on the path")
    folder = Path(folder)
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran {folder / name} for more than {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.out").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise NgspiceError(f"ngspice failed on {folder / name}: {'; '.join(errors) or f'exit {result.returncode}'}")
    return result.stdout


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m slatik.ngspice",
                                     description="ngspice -b on a deck in its folder, failing on any error line")
    parser.add_argument("folder", type=Path)
    parser.add_argument("deck")
    parser.add_argument("--timeout", type=float, default=300)
    args = parser.parse_args(argv)
    try:
        print(batch(args.folder, args.deck, args.timeout), end="")
    except NgspiceError as error:
        print(f"ngspice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
