"""Clamp benches in ngspice"""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass

from .. import BUILD, ROOT, ZapadError
from .. import cells as library
from .. import kit

DECKS = ROOT / "benches"
SPECIFICATION = ROOT / "signoff" / "zapadfailsafe.limits.toml"
EXTRACTED = BUILD / "extracted"
REDUCED = BUILD / "reduced"
NETLISTS = ("reduced", "extracted", "schematic")
RUNS = BUILD / "benches"

# A run that takes this long has hung; the budget of a transient is a minute.
TIMEOUT_S = 900


@dataclass(frozen=True)
class Mode:
    bench: str
    figures: tuple
    shared: tuple = ()      # figures of both clamps together, printed without a prefix
    kit_cells: bool = False # the deck also instantiates the kit's I/O cells

    @property
    def deck(self):
        return DECKS / f"{self.bench}.sp"


MODES = {
    "clamp": Mode("clamp", ("vds_1a33_v",)),
    "ramp": Mode("ramp", ("ramp1ms_gate_v", "ramp1ms_current_a", "ramp10us_gate_v",
                          "ramp10us_current_a", "tau_s")),
    "pos": Mode("stress_pos", ("rail_peak_v", "gate_peak_v", "vds_peak_v")),
    "neg": Mode("stress_neg", ("rail_peak_v", "gate_peak_v", "vds_peak_v")),
    "pd": Mode("stress_pd", ("pd_vds_peak_v",), ("pair_pd_peak_v",)),
    "kit": Mode("kit_clamp", ("current_3v0_a", "current_5v3_a"), ("kit_current_3v0_a", "kit_current_5v3_a"),
                kit_cells=True),
}

KIT_IO = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"

PREFIXES = {"clamp_vdd": "vdd", "clamp_esdbus": "esdbus"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
ERROR = re.compile(
    r"(?i)^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (?:command|vector|variable)|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open input file|could not find a valid modelname|too (?:few|many) parameters for subcircuit|"
    r"unknown (?:subckt|controlling source)|^warning: (?:(?:upper|lower) limit|ic on non-existent node)")


def mode(name):
    try:
        return MODES[name]
    except KeyError:
        raise ZapadError(f"unknown mode '{name}'; choose one of {', '.join(MODES)}") from None


def prefix(cell):
    try:
        return PREFIXES[cell]
    except KeyError:
        raise ZapadError(f"{cell} has no clamp bench; the benches hold {', '.join(PREFIXES)}") from None


def figure_names(cell, mode_name):
    chosen = mode(mode_name)
    return [f"{prefix(cell)}_{figure}" for figure in chosen.figures] + list(chosen.shared)


def header(corner):
    lines = []
    for file, section in corner.model_libs:
        path = kit.kit_file(f"libs.tech/ngspice/models/{file}")
        lines.append(f".lib {path} {section}")
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit.osdi_files()]
    return "\n".join(lines) + "\n"


def netlists(netlist):
    """The netlist of every clamp that the decks instantiate."""
    if netlist not in NETLISTS:
        raise ZapadError(f"unknown netlist '{netlist}'; choose one of {', '.join(NETLISTS)}")
    folders = {"reduced": REDUCED, "extracted": EXTRACTED}
    paths = []
    for name in PREFIXES:
        cell = library.cell(name)
        path = cell.schematic if netlist == "schematic" else folders[netlist] / f"{name}.spice"
        if not path.is_file():
            if netlist != "schematic":
                raise ZapadError(f"no {netlist} netlist {path}; run `make extract` first, "
                                 "or use --netlist schematic")
            raise ZapadError(f"schematic missing: {path}")
        paths.append(path)
    return paths


def flat_nodes(deck, cells):
    """Rename xdut.x1.n to xdut.x1_n, as the extracted netlists are flat."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", deck):
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def compose(deck_text, corner, paths, flat=False):
    lines = deck_text.split("\n")
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    if not title.startswith("*"):
        raise ZapadError("a deck begins with its title line")
    body = "\n".join(body)
    if flat:
        body = flat_nodes(body, PREFIXES)
    includes = "".join(f'.include "{path}"\n' for path in paths)
    return f"{title}\n{header(corner)}{includes}{body}\n.end\n"


def errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)]


def failed_measures(text):
    names = [(match[1] or match[2]).lower() for match in map(FAILED.match, text.split("\n")) if match]
    names += [name.lower() for name in re.findall(r"(?m)^\s*(\w+)\s*=\s*failed\s*$", text)]
    return list(dict.fromkeys(names))


def parse_figures(text, wanted):
    """{name: value} of the wanted 'name = number' lines of an ngspice log."""
    if found := errors(text):
        raise ZapadError(f"ngspice: {found[0]}")
    if failed := failed_measures(text):
        raise ZapadError(f"measure failed: {', '.join(failed)}")
    printed = {}
    for match in filter(None, map(VALUE.match, text.split("\n"))):
        name = match[1].lower()
        if name in wanted:
            printed.setdefault(name, []).append(match[2])
    figures = {}
    for name in wanted:
        words = printed.get(name)
        if not words:
            raise ZapadError(f"ngspice printed no line '{name} = number'")
        if len(set(words)) > 1:
            raise ZapadError(f"{name} was printed {len(words)} times with different values")
        if not re.fullmatch(NUMBER, words[0]) or not math.isfinite(value := float(words[0])):
            raise ZapadError(f"{name} is '{words[0]}', not a number")
        if value < 0:
            raise ZapadError(f"{name} is {value:g}; the benches print magnitudes")
        figures[name] = value
    return figures


def limits(mode_name, path=SPECIFICATION):
    """{figure: (min, max, stretch)} of the specification's rows on this bench."""
    bench = mode(mode_name).bench
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ZapadError(f"can't read the specification {path}: {error}") from None
    found = {}
    for row in rows:
        source, _, name = row.get("figure", "").rpartition(".")
        if source == bench:
            found[name.lower()] = (row.get("min"), row.get("max"), bool(row.get("stretch")))
    return found


def misses(figures, bounds, stretch=False):
    """The figures outside their rows, as sentences. Stretch rows count only when asked."""
    found = []
    for name, value in figures.items():
        low, high, is_stretch = bounds.get(name, (None, None, False))
        if is_stretch and not stretch:
            continue
        if high is not None and value > high:
            found.append(f"{name} = {value:.4g}, above its limit of {high:g}")
        if low is not None and value < low:
            found.append(f"{name} = {value:.4g}, below its limit of {low:g}")
    return found


def simulate(text, folder, timeout=TIMEOUT_S):
    """Run ngspice in batch on one thread in its own folder, and return its log."""
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2",
                                "PDK_ROOT": str(kit.pdk_root().parent), "OMP_NUM_THREADS": "1"}
    if not shutil.which("ngspice"):
        raise ZapadError("ngspice not found on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        log = expired.stdout or ""
        (folder / "run.log").write_text(log.decode(errors="replace") if isinstance(log, bytes) else log)
        raise ZapadError(f"ngspice timed out after {timeout} s; see {folder / 'run.log'}") from None
    log = done.stdout + "\n" + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 and not errors(log):
        raise ZapadError(f"ngspice exited with code {done.returncode}; see {folder / 'run.log'}")
    return log


def run_deck(mode_name, corner, paths, folder, wanted, flat=False, timeout=TIMEOUT_S):
    """Run one bench deck on these cell netlists, and return the wanted figures."""
    deck = mode(mode_name).deck
    if not deck.is_file():
        raise ZapadError(f"bench deck missing: {deck}")
    text = compose(deck.read_text(), corner, paths, flat)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    log = simulate(text, folder, timeout)
    try:
        return parse_figures(log, wanted)
    except ZapadError as error:
        raise ZapadError(f"{error}; see {folder / 'run.log'}") from None


def run_mode(cell, mode_name, corner, netlist="reduced", folder=None):
    """[(figure, value)] of one clamp in one bench at one corner."""
    name = cell if isinstance(cell, str) else cell.name
    library.cell(name)
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    wanted = figure_names(name, mode_name)

    # Check the kit and the netlists before anything is written
    spiceinit()
    header(corner)
    paths = netlists(netlist)
    if mode(mode_name).kit_cells:
        paths.append(kit.kit_file(KIT_IO))

    folder = folder or RUNS / f"{name}-{mode_name}-{corner.name}-{netlist}"
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    print(f"stress {name}: {mode_name} at {corner.name} on the {netlist} netlists, in {where}", flush=True)
    start = time.monotonic()
    figures = run_deck(mode_name, corner, paths, folder, wanted, flat=netlist != "schematic")
    print(f"stress {name}: ngspice done in {time.monotonic() - start:.1f} s", flush=True)
    for text in misses(figures, limits(mode_name)):
        print(f"stress {name}: {text}", flush=True)
    return list(figures.items())
