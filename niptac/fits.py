import argparse
import hashlib
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from niptac import fit as fitting
from niptac import oscillator, spice
from niptac.model import Fit, FitError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
CASES = ROOT / "tests" / "cases"

# a fit depends on the cells, the drawn ring and the code that simulates and fits them
SOURCES = ("xschem/*.sch", "xschem/*.sym", "layout/*.tcl", "spice/niptac_core.sp", "niptac/fit.py",
           "niptac/oscillator.py", "niptac/spice.py", "niptac/measure.py", "niptac/fits.py")


class StampError(RuntimeError):
    pass


def source_files(root=ROOT):
    files = sorted({path for pattern in SOURCES for path in Path(root).glob(pattern) if path.is_file()})
    if not files:
        raise StampError(f"no cell sources under {root}")
    return files


def stamp(root=ROOT):
    """sha256 of every source file, and one over their names and hashes"""
    root = Path(root)
    files = {path.relative_to(root).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest() for path in source_files(root)}
    whole = hashlib.sha256("".join(f"{name} {digest}\n" for name, digest in sorted(files.items())).encode()).hexdigest()
    return {"sha256": whole, "files": files}


def stale(fit_path, root=ROOT):
    """names of the sources that differ from a fit's stamp, or raise when the fit has no readable stamp"""
    try:
        data = json.loads(Path(fit_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StampError(f"{fit_path}: cannot read ({error})") from None
    recorded = data.get("source", {}).get("stamp") if isinstance(data, dict) else None
    if not isinstance(recorded, dict) or not isinstance(recorded.get("sha256"), str) \
            or not isinstance(recorded.get("files"), dict):
        raise StampError(f"{fit_path}: no source stamp")
    current = stamp(root)
    names = sorted(set(current["files"]) | set(recorded["files"]))
    changed = [name for name in names if current["files"].get(name) != recorded["files"].get(name)]
    if not changed and current["sha256"] != recorded["sha256"]:
        changed = ["(whole stamp)"]
    return changed


def commit():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", *SOURCES], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def characterise():
    """the fit bench: characterise the blocks at the corner, fit them and write the stamped fit"""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        folder, corner = Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"fit bench: {missing} is not set, run it through 'signoff sim signoff/niptac.toml fit'", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    # the stamp is taken before the run, so a source edited meanwhile shows as stale
    sources = stamp()
    started = time.time()
    try:
        data = fitting.characterise(header, netlist, vdd, corner, folder / "characterisation", temps=fitting.TEMPS)
        data["temp"] = temp
        (folder / "characterisation.json").write_text(json.dumps(data, indent=1, default=float))
        result = fitting.fit(data)
    except (fitting.CharacterisationError, oscillator.CharacterisationError, spice.SimulationError, FitError, OSError,
            ValueError) as error:
        print(f"fit bench: characterisation failed: {error}", file=sys.stderr)
        return 1
    result.source.update(generator="niptac/fits.py", command="make fits", commit=commit(), bands=data["bands"],
                         cpu_s=data["cpu_s"], steps=data["steps"], stamp=sources)
    result.save(folder / f"fit_{corner}.json")
    print(f"cpu_s = {data['cpu_s']:.1f}")
    print(f"steps = {data['steps']}")
    print("\n".join(fitting.restart_lines(data, result)))
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"r_vcm_ohm = {result.r_vcm:.4g}")
    print(f"div_first_ps = {result.div_first_s * 1e12:.4g}")
    return 0


def install(folders):
    """copy each run's fit into tests/cases once its stamp matches the sources"""
    found = {}
    for folder in folders:
        paths = sorted(Path(folder).rglob("fit_*.json"))
        if len(paths) != 1:
            raise StampError(f"{folder}: {len(paths)} fit files, not one")
        corner = paths[0].stem.removeprefix("fit_")
        if corner not in CORNERS or corner in found:
            raise StampError(f"{paths[0]}: corner {corner} is unknown or repeated")
        Fit.load(paths[0])
        changed = stale(paths[0])
        if changed:
            raise StampError(f"{paths[0]}: sources changed since the run: {', '.join(changed)}")
        found[corner] = paths[0]
    for corner, path in found.items():
        shutil.copyfile(path, CASES / f"fit_{corner}.json")
        print(f"{CASES / f'fit_{corner}.json'} from {path}")
    return 0


def check(paths):
    status = 0
    for path in paths:
        changed = stale(path)
        print(f"{path}: {'stale, ' + ', '.join(changed) if changed else 'current'}")
        status |= bool(changed)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.fits")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("characterise", help="the fit bench, run by signoff sim")
    copy = commands.add_parser("install", help="copy the fits of finished runs into tests/cases")
    copy.add_argument("folders", nargs="+")
    verify = commands.add_parser("check", help="compare fit files with the sources")
    verify.add_argument("paths", nargs="*", default=[str(CASES / f"fit_{corner}.json") for corner in CORNERS])
    args = parser.parse_args(argv)
    try:
        if args.command == "install":
            return install(args.folders)
        if args.command == "check":
            return check(args.paths)
        return characterise()
    except (StampError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
