"""Run ngspice decks at a corner, through signoff's header when it gives one."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"

# corners of the specification: process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.80, 25, "nom", "nom"),
    "ss": ("ss", 1.71, 105, "high", "high"),
    "ff": ("ff", 1.89, -20, "low", "low"),
}

# blocks that are drawn: outside signoff their benches simulate the extraction that
# 'signoff extract' leaves, as signoff itself does
DRAWN = ("vco",)
EXTRACTED = ROOT / "build" / "extracted"
VIEW = "schematic blocks and the extracted ring"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\b")


class SpiceError(RuntimeError):
    pass


RESCAP = ("low", "nom", "high")


def corner_header(corner, vdd=None, temp=None, seed=None, res=None, cap=None):
    """Model header for a corner, written the way signoff writes its own.

    res and cap replace the corner's own resistor and capacitor corner, as the crossings need.
    """
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    process, vdd0, temp0, res0, cap0 = CORNERS[corner]
    for name, value in (("res", res), ("cap", cap)):
        if value is not None and value not in RESCAP:
            raise SpiceError(f"{name} corner must be one of {', '.join(RESCAP)}, not {value!r}")
    res = res0 if res is None else res
    cap = cap0 if cap is None else cap
    rescap = {"nom": "typical"}
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    cont = KIT / "continuous"
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {cont / (name + '.spice')}")
    lines.append(f".include {KIT / 'corners' / (process + '.spice')}")
    lines.append(f".include {KIT / 'corners' / process / 'specialized_cells.spice'}")
    rc = f"res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}"
    lines.append(f".include {KIT / 'rescap' / (rc + '.spice')}")
    lines.append(f".include {KIT / 'rescap' / (rc + '__lin.spice')}")
    lines.append(f".option seed={1 if seed is None else seed}")
    lines.append(f".temp {temp0 if temp is None else temp}")
    lines.append(f".param vdd={vdd0 if vdd is None else vdd}")
    return "\n".join(lines) + "\n"


def environment_corner():
    """The corner that signoff set for this command, or None outside signoff."""
    name = os.environ.get("SIGNOFF_CORNER")
    return name or None


def seed_from(value):
    """A mismatch seed (1 or more) from the command line or SIGNOFF_SEED; None means no mismatch."""
    if value is None or str(value).strip() == "":
        return None
    try:
        seed = int(str(value).strip())
    except ValueError as exc:
        raise SpiceError(f"seed must be a whole number, not {value!r}") from exc
    if seed < 1:
        raise SpiceError(f"seed must be 1 or more, not {seed}")
    return seed


def header_path(workdir, corner, seed=None, res=None, cap=None):
    """signoff's header when it gave one for this corner, else our own copy.

    signoff's header already carries its sample's seed. Our own takes the given seed, or
    SIGNOFF_SEED when none is given. A resistor or capacitor corner of our own always
    gets our own header, since signoff's carries the corner's.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == corner and res is None and cap is None:
        return Path(given)
    if seed is None:
        seed = seed_from(os.environ.get("SIGNOFF_SEED"))
    path = Path(workdir) / f"header_{corner}.spice"
    path.write_text(corner_header(corner, seed=seed, res=res, cap=cap))
    return path


def cell_path(cell):
    """A block's netlist outside signoff: the extraction of a drawn block, else its schematic."""
    if cell in DRAWN:
        path = EXTRACTED / f"{cell}.spice"
        if not path.exists():
            raise SpiceError(f"{path} is missing: the {cell} is drawn, so run 'make extract' first")
        return path
    return ROOT / "spice" / f"{cell}.spice"


def cell_includes(cells):
    """Include lines for our own blocks: signoff's netlist, or our own files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        lines = [f".include {given}"]
        # levels above the leaves are ours, and signoff never lists them
        lines += [f".include {ROOT / 'spice' / (c + '.spice')}" for c in cells if c == "alsring"]
        return "\n".join(lines) + "\n"
    return "".join(f".include {cell_path(c)}\n" for c in cells)


OWN_INCLUDE = re.compile(r"^\.include\s+spice/(\w+)\.spice\s*$", re.I | re.M)


def build_deck(body, corner, cells, workdir, params=None, vdd=None, temp=None, seed=None,
               res=None, cap=None):
    """Title line, header, our cells, parameters, then the bench body.

    A bench names the blocks it needs as '.include spice/NAME.spice'; those lines are
    replaced by signoff's netlist inside signoff and by the files of spice/ outside it.
    """
    title, _, rest = body.partition("\n")
    if not title.startswith("*"):
        raise SpiceError("a deck starts with its title line")
    cells = list(cells) + [c for c in OWN_INCLUDE.findall(rest) if c not in cells]
    rest = OWN_INCLUDE.sub("", rest)
    header = header_path(workdir, corner, seed, res, cap)
    out = [title, f".include {header}", cell_includes(cells).rstrip("\n")]
    # overrides follow the bench's own values, since ngspice keeps the last definition
    overrides = []
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    if temp is not None:
        overrides.append(f".temp {temp}")
    for key, value in (params or {}).items():
        overrides.append(f".param {key}={value}")
    lines = rest.rstrip("\n").split("\n")
    if lines and lines[-1].strip().lower() == ".end":
        lines = lines[:-1] + overrides + [".end"]
    else:
        lines += overrides
    out.extend(lines)
    return "\n".join(out) + "\n"


def parse_figures(text):
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run(body, corner, cells, workdir, params=None, name="deck", timeout=3600, vdd=None, temp=None,
        seed=None, res=None, cap=None):
    """Write and run one deck in batch mode; return its figures and log.

    A run that ngspice reports as failed raises, so no figure is taken from it.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(build_deck(body, corner, cells, workdir, params, vdd, temp, seed, res, cap))
    log = workdir / f"{name}.log"
    # one thread a run: the run folder's own init file is read before the deck
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{deck}: no result after {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|could not find|no such|singular|timestep too small|aborted", l, re.I)
           and "warning" not in l.lower()]
    if proc.returncode != 0 or bad:
        raise SpiceError(f"{deck} failed (exit {proc.returncode}): {'; '.join(bad[:3]) or text[-400:]}")
    return parse_figures(text), text



def bench_parser(description):
    """Arguments every bench command takes: corner, run folder and log."""
    import argparse
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=environment_corner() or "tt", choices=sorted(CORNERS))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--log", default=None, help="record the run in this new log")
    return parser


def bench_folder(given, name):
    """The run folder: as given, else signoff's, else build/runs/NAME."""
    workdir = Path(given or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / name)
    workdir.mkdir(parents=True, exist_ok=True)
    return workdir

def main(argv=None):
    import argparse
    from alsring import record
    parser = argparse.ArgumentParser(description="run one bench deck at a corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dir", default=None, help="run folder (default build/runs/DECK-CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--seed", default=None, help="mismatch sample (1 or more); default SIGNOFF_SEED")
    parser.add_argument("--log", default=None, help="record the run in this new log")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    workdir = Path(args.dir or ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}")
    params = dict(p.split("=", 1) for p in args.param)
    seed = seed_from(args.seed)
    if args.log and Path(args.log).resolve() == (workdir / f"{deck.stem}.log").resolve():
        parser.error("--log must not be the simulator's own log in the run folder")
    text = deck.read_text()
    view = VIEW if set(OWN_INCLUDE.findall(text)) & set(DRAWN) else "schematic"
    with record.log(args.log, args.corner, view):
        figures, _ = run(text, args.corner, [], workdir, params, deck.stem,
                         vdd=args.vdd, temp=args.temp, seed=seed)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
