"""Clamp and pad stand-in benches in ngspice"""

import dataclasses
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
import time
import tomllib
from dataclasses import dataclass

from .. import BUILD, ROOT, ZapadError
from .. import cells as library
from .. import kit

DECKS = ROOT / "benches"
SPECIFICATION = ROOT / "signoff" / "zapadfailsafe.limits.toml"
CONFIG = ROOT / "signoff" / "zapadfailsafe.toml"
RUNS = BUILD / "benches"

# A run that takes this long has hung; the budget of a transient is a minute.
TIMEOUT_S = 900

# the pad stand-in of the standin_* decks, which holds both clamps
STANDIN = "standin"


@dataclass(frozen=True)
class Mode:
    bench: str
    figures: tuple
    shared: tuple = ()      # figures of both clamps together, printed without a prefix
    kit_cells: bool = False # the deck also instantiates the kit's I/O cells
    transients: int = 1     # transients in one run, for its time-out
    rearm: tuple = ()       # figures of the re-arm search, printed only when it runs

    @property
    def deck(self):
        return DECKS / f"{self.bench}.sp"


MODES = {
    "clamp": Mode("clamp", ("vds_1a33_v",)),
    "ramp": Mode("ramp", ("ramp1ms_gate_v", "ramp1ms_current_a", "ramp10us_gate_v",
                          "ramp10us_current_a", "tau_s")),
    "pos": Mode("stress_pos", ("rail_peak_v", "gate_peak_v", "vds_peak_v", "late_ratio", "current_peak_a",
                               "current_peak_rail_v")),
    "neg": Mode("stress_neg", ("rail_peak_v", "gate_peak_v", "vds_peak_v", "current_peak_a")),
    "kit": Mode("kit_clamp", ("current_3v0_a", "current_5v3_a"), ("kit_current_3v0_a", "kit_current_5v3_a"),
                kit_cells=True),
}

PAD_FIGURES = ("pad_peak_v", "pad_peak_time_s", "early_peak_v", "current_peak_pad_v", "late_peak_v",
               "early_ratio", "late_ratio")
SHARE_FIGURES = ("esdbus_share", "esdbus_gate_peak_v", "vdd_gate_peak_v")
POSITIVE_TERMS = ("d3_term_v", "bus_term_v", "esdbus_term_v")

STANDIN_MODES = {
    "PS": Mode("standin_ps", (), PAD_FIGURES + SHARE_FIGURES + POSITIVE_TERMS + ("esdbus_current_a",)),
    "NS": Mode("standin_ns", (), PAD_FIGURES),
    "PD": Mode("standin_pd", (), PAD_FIGURES + SHARE_FIGURES + POSITIVE_TERMS
               + ("return_term_v", "rings_share", "open_pad_peak_v", "open_current_peak_pad_v",
                  "open_d3_term_v", "open_bus_term_v", "open_esdbus_term_v", "open_return_term_v",
                  "esdbus_current_a", "zap_current_a", "open_esdbus_current_a", "open_zap_current_a"),
               transients=2),
    "ND": Mode("standin_nd", (), PAD_FIGURES + ("dn_term_v", "vdd_term_v", "vdd_current_a")),
    "edge": Mode("standin_edge", (), ("low_time_s", "edge_charge_c", "pad_low_v"), transients=7,
                 rearm=("rearm_idle_s", "rearm_found")),
}

# iosafe_in with both clamps: the figures of one run of a mode's deck
GATE_FIGURES = ("gate_peak_v", "mn_in_gate_v", "mp_in_gate_v", "mg_gate_v", "mu_gate_v", "rx1_gate_v", "rx2_gate_v")
PAD_RUN = PAD_FIGURES + GATE_FIGURES + ("zap_current_a",)
POSITIVE_RUN = POSITIVE_TERMS + ("esdbus_current_a", "esdbus_share", "esdbus_gate_peak_v", "vdd_gate_peak_v")
PD_RUN = PAD_RUN + POSITIVE_RUN + ("return_term_v",)

# PD binds its rows with every dsub_4kv opened, and prints the run with the rings in as rings_*
PAD_MODES = {
    "iosafe_in": {
        "PS": Mode("stress_in_ps", (), PAD_RUN + POSITIVE_RUN),
        "NS": Mode("stress_in_ns", (), PAD_RUN + ("dn_term_v",)),
        "PD": Mode("stress_in_pd", (), PD_RUN + tuple(f"rings_{name}" for name in PD_RUN)
                   + ("rings_share", "open_rings_share"), transients=2),
        "ND": Mode("stress_in_nd", (), PAD_RUN + ("dn_term_v", "vdd_term_v", "vdd_current_a")),
    },
}

# Search the re-arm time where VDD_ESD leaks fastest, at the fast process and 125 C.
REARM_PROCESS, REARM_TEMP = "ff", 125

KIT_IO = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"

# Wiring terms: a figure on the resistive netlists less the same figure on the reduced ones,
# from a second run of the deck. Note that a BigFET whose gate sits at the rail runs saturated,
# so that mostly the wiring on its source side shows.
PAD_WIRING = ("pad_wiring_v", "current_peak_pad_v")
STANDIN_WIRING = {
    "PS": [PAD_WIRING, ("esdbus_wiring_v", "esdbus_term_v")],
    "NS": [PAD_WIRING],
    "PD": [PAD_WIRING, ("esdbus_wiring_v", "esdbus_term_v"), ("return_wiring_v", "return_term_v"),
           ("open_pad_wiring_v", "open_current_peak_pad_v"), ("open_esdbus_wiring_v", "open_esdbus_term_v"),
           ("open_return_wiring_v", "open_return_term_v")],
    "ND": [PAD_WIRING, ("vdd_wiring_v", "vdd_term_v")],
}
PAD_CELL_WIRING = {
    "PS": [PAD_WIRING, ("esdbus_wiring_v", "esdbus_term_v")],
    "NS": [PAD_WIRING],
    "PD": [PAD_WIRING, ("esdbus_wiring_v", "esdbus_term_v"), ("return_wiring_v", "return_term_v"),
           ("rings_pad_wiring_v", "rings_current_peak_pad_v")],
    "ND": [PAD_WIRING, ("vdd_wiring_v", "vdd_term_v")],
}
CLAMP_WIRING = {"pos": ("wiring_v", "current_peak_rail_v"), "neg": ("wiring_v", "rail_peak_v"),
                "clamp": ("wiring_v", "vds_1a33_v")}

PREFIXES = {"clamp_vdd": "vdd", "clamp_esdbus": "esdbus"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
ERROR = re.compile(
    r"(?i)^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (?:command|vector|variable)|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open input file|could not find a valid modelname|too (?:few|many) parameters for subcircuit|"
    r"unknown (?:subckt|controlling source)|^warning: (?:(?:upper|lower) limit|ic on non-existent node)")


def modes(cell):
    if cell == STANDIN:
        return STANDIN_MODES
    return PAD_MODES.get(cell, MODES)


def mode(name, cell=None):
    """A bench mode by name, of one cell's modes when a cell is given."""
    choices = modes(cell) if cell else MODES | STANDIN_MODES
    folded = {key.lower(): key for key in choices}
    try:
        return choices[folded[name.lower()]]
    except KeyError:
        where = f" for {cell}" if cell else ""
        raise ZapadError(f"unknown mode '{name}'{where}; choose one of {', '.join(choices)}") from None


def spelling(name, cell=None):
    """The mode's own spelling, such as PD for pd."""
    chosen = mode(name, cell)
    choices = modes(cell) if cell else MODES | STANDIN_MODES
    return next(key for key, value in choices.items() if value is chosen)


def prefix(cell):
    try:
        return PREFIXES[cell]
    except KeyError:
        raise ZapadError(f"{cell} has no clamp bench; the benches hold {', '.join(PREFIXES)}") from None


def figure_names(cell, mode_name):
    chosen = mode(mode_name, cell)
    if cell == STANDIN or cell in PAD_MODES:
        return list(chosen.shared)
    return [f"{prefix(cell)}_{figure}" for figure in chosen.figures] + list(chosen.shared)


# Figures that a run cut short of the decks' 4 us can't give. The decks measure the late ones only
# past 200 ns, and a charge share integrates over the run, so a cut run's share is only part of it.
WHOLE_RUN = ("late_peak_v", "late_ratio", "esdbus_share", "rings_share", "open_rings_share")


def cut_figure_names(cell, mode_name):
    """The figures of a run cut short: all but the late figures and the charge shares."""
    return [name for name in figure_names(cell, mode_name)
            if name not in WHOLE_RUN and name.removeprefix("rings_") not in WHOLE_RUN]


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


HINT = ", or use --netlist schematic"


def netlists(netlist, cells=library.CLAMPS):
    """The netlist of each of these cells, by default the clamps that the decks instantiate."""
    return library.netlists(netlist, cells, RUNS / "netlists", HINT)


def flat_nodes(deck, cells):
    """Rename xdut.x1.n to xdut.x1_n, as the extracted netlists are flat."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", deck):
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def compose(deck_text, corner, paths, flat=False, params=None):
    lines = deck_text.split("\n")
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    if not title.startswith("*"):
        raise ZapadError("a deck begins with its title line")
    body = "\n".join(body)
    if flat:
        body = flat_nodes(body, PREFIXES)
    includes = "".join(f'.include "{path}"\n' for path in paths)

    # Set parameters after the deck's own, because ngspice keeps the last value given.
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return f"{title}\n{header(corner)}{includes}{body}\n{overrides}.end\n"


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


def bench_limits(bench, paths=None, corner=None, at=None):
    """{figure: (min, max, stretch)} of the specification's rows on one bench.

    A row that names its corners holds only there, when a corner is given. A row whose 'at' sets
    deck parameters holds only in a run with those parameters (at), and a row without them only in
    a run without. Without paths, the rows of both the limits file and the configuration are read.
    """
    rows = []
    for source in paths or [SPECIFICATION, CONFIG]:
        try:
            with open(source, "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ZapadError(f"can't read the specification {source}: {error}") from None
    found = {}
    for row in rows:
        source, _, name = row.get("figure", "").rpartition(".")
        if source != bench:
            continue
        if corner is not None and "corners" in row and corner not in row["corners"]:
            continue
        if not parameters_match(row.get("at", {}), at or {}):
            continue
        found[name.lower()] = (row.get("min"), row.get("max"), bool(row.get("stretch")))
    return found


# Conditions of signoff's 'at', which a bench sweeps by itself, rather than parameters of a deck
CONDITIONS = ("temp", "vdd")


def parameters_match(row_at, at):
    """Whether a row whose 'at' is row_at holds in a run with these deck parameters."""
    wanted = {name: value for name, value in row_at.items() if name not in CONDITIONS}
    if set(wanted) != set(at):
        return False
    return all(at[name] in (value if isinstance(value, list) else [value]) for name, value in wanted.items())


def limits(mode_name, path=None, at=None):
    """{figure: (min, max, stretch)} of the specification's rows on a mode's bench, by name or Mode."""
    chosen = mode_name if isinstance(mode_name, Mode) else mode(mode_name)
    return bench_limits(chosen.bench, [path] if path else None, at=at)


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


@dataclass
class Cost:
    """Wall time and CPU time of the ngspice runs it is passed to, in seconds."""
    wall_s: float = 0.0
    cpu_s: float = 0.0


def simulate(text, folder, timeout=TIMEOUT_S, cost=None):
    """Run ngspice in batch on one thread in its own folder, and return its log.

    The run's wall and CPU time are added to cost when one is given.
    """
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2",
                                "PDK_ROOT": str(kit.pdk_root().parent), "OMP_NUM_THREADS": "1"}
    if not shutil.which("ngspice"):
        raise ZapadError("ngspice not found on PATH")
    start = time.monotonic()
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=out, stderr=err)
        code, cpu_s = wait_for(process, timeout)
        out.seek(0)
        err.seek(0)
        stdout, stderr = (stream.read().decode(errors="replace") for stream in (out, err))
    if cost is not None:
        cost.wall_s += time.monotonic() - start
        cost.cpu_s += cpu_s
    if code is None:
        (folder / "run.log").write_text(stdout)
        raise ZapadError(f"ngspice timed out after {timeout} s; see {folder / 'run.log'}")
    log = stdout + "\n" + stderr
    (folder / "run.log").write_text(log)
    if code != 0 and not errors(log):
        raise ZapadError(f"ngspice exited with code {code}; see {folder / 'run.log'}")
    return log


def wait_for(process, timeout):
    """(exit code, CPU seconds) of a child, with no exit code when it was killed at the time-out.

    The child is reaped by its own id with wait4, so that its CPU time is its own even while
    other runs overlap it, which the children's total of getrusage can't tell apart.
    """
    deadline = time.monotonic() + timeout
    pause = 0.01
    try:
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                return process.returncode, usage.ru_utime + usage.ru_stime
            if time.monotonic() > deadline:
                break
            time.sleep(pause)
            pause = min(pause * 2, 0.1)
    except BaseException:
        kill_child(process)
        raise
    usage = kill_child(process)
    return None, usage.ru_utime + usage.ru_stime


def kill_child(process):
    """Kill a child that has not been reaped yet, reap it and return its usage."""
    os.kill(process.pid, signal.SIGKILL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage


def run_file(deck, corner, paths, folder, wanted, flat=False, timeout=TIMEOUT_S, params=None, cost=None):
    """Run a deck on these cell netlists in its own folder, and return the wanted figures."""
    if not deck.is_file():
        raise ZapadError(f"bench deck missing: {deck}")
    text = compose(deck.read_text(), corner, paths, flat, params)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    log = simulate(text, folder, timeout, cost)
    try:
        return parse_figures(log, wanted)
    except ZapadError as error:
        raise ZapadError(f"{error}; see {folder / 'run.log'}") from None


def run_deck(mode_name, corner, paths, folder, wanted, flat=False, timeout=None, params=None, cost=None):
    """Run one mode's deck, by name or Mode, on these cell netlists, and return the wanted figures."""
    chosen = mode_name if isinstance(mode_name, Mode) else mode(mode_name)
    return run_file(chosen.deck, corner, paths, folder, wanted, flat, timeout or TIMEOUT_S * chosen.transients,
                    params, cost)


def wiring_steps(cell, mode_name):
    """[(wiring figure, figure it is read from)] of one cell's run."""
    if cell == STANDIN:
        return STANDIN_WIRING.get(mode_name, [])
    if cell in PAD_MODES:
        return PAD_CELL_WIRING.get(mode_name, [])
    if mode_name in CLAMP_WIRING:
        key = prefix(cell)
        figure, source = CLAMP_WIRING[mode_name]
        return [(f"{key}_{figure}", f"{key}_{source}")]
    return []


def wiring_terms(steps, resistive, reduced):
    """[(wiring figure, volts)]: each figure on the resistive netlists less the reduced one."""
    return [(figure, resistive[source] - reduced[source]) for figure, source in steps]


def wiring_ratio(full, lumped, reduced):
    """The wiring term on a full extraction over the lumped network's, from one figure of the same
    deck on the full, lumped and reduced netlists."""
    full, lumped, reduced = (number(name, value) for name, value in
                             (("full", full), ("lumped", lumped), ("reduced", reduced)))
    if not lumped > reduced:
        raise ZapadError(f"the lumped wiring term is {lumped - reduced:g} V; a ratio needs a positive term")
    if full < reduced:
        raise ZapadError(f"the full wiring term is {full - reduced:g} V; wiring can't lower the pad")
    return (full - reduced) / (lumped - reduced)


def scaled_wiring(reduced, lumped, ratio):
    """A figure on the reduced netlist plus its lumped wiring term times ratio."""
    reduced, lumped, ratio = (number(name, value) for name, value in
                              (("reduced", reduced), ("lumped", lumped), ("ratio", ratio)))
    if lumped < reduced:
        raise ZapadError(f"the lumped wiring term is {lumped - reduced:g} V; wiring can't lower the pad")
    if ratio < 0:
        raise ZapadError(f"the wiring ratio is {ratio:g}; it can't be negative")
    return reduced + (lumped - reduced) * ratio


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ZapadError(f"{name} is {value!r}, not a finite number")
    return float(value)


def rearm_searched(corner):
    return corner.process == REARM_PROCESS and corner.temp == REARM_TEMP


def run_mode(cell, mode_name, corner, netlist="resistive", folder=None, temp=None, volts=None):
    """[(figure, value)] of one clamp, the pad stand-in or a pad cell, in one bench at one corner.

    temp overrides the corner's temperature in the edge mode of the stand-in, and volts the
    discharge's magnitude in a pad cell's deck.
    """
    name = cell if isinstance(cell, str) else cell.name
    if name != STANDIN:
        library.cell(name)
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    mode_name = spelling(mode_name, name)
    chosen = mode(mode_name, name)
    wanted = figure_names(name, mode_name)

    # The re-arm search of the edge mode runs at the fast process and 125 C only
    params = {}
    label = corner.name
    if temp is not None:
        if not chosen.rearm:
            raise ZapadError(f"--temp applies to the edge mode of {STANDIN} only")
        corner = dataclasses.replace(corner, temp=float(temp))
        label = f"{corner.name}-{temp:g}C"
    if chosen.rearm:
        params["rearm_search"] = int(rearm_searched(corner))
        if rearm_searched(corner):
            wanted += list(chosen.rearm)

    # the discharge's magnitude, which the pad cells' decks give a polarity of their own
    at = {}
    if volts is not None:
        if name not in PAD_MODES:
            raise ZapadError(f"--volts applies to the pad cells only: {', '.join(PAD_MODES)}")
        if not volts > 0:
            raise ZapadError(f"--volts is the magnitude of the discharge, not {volts:g}")
        params["zap_volts"] = int(volts) if float(volts).is_integer() else volts
        at = {"zap_volts": params["zap_volts"]}
        label = f"{label}-{volts / 1000:g}kV"

    # Check the kit and the netlists before anything is written
    spiceinit()
    header(corner)
    paths = netlists(netlist, tuple(PREFIXES) + ((name,) if name in PAD_MODES else ()))
    if chosen.kit_cells:
        paths.append(kit.kit_file(KIT_IO))

    folder = folder or RUNS / f"{name}-{mode_name}-{label}-{netlist}"
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    discharge = f", {params['zap_volts']:g} V discharge" if at else ""
    print(f"stress {name}: {mode_name} at {corner.name}, {corner.temp:g} C{discharge}, on the {netlist} netlists, "
          f"in {where}", flush=True)
    if chosen.rearm and not rearm_searched(corner):
        print(f"stress {name}: the re-arm search runs only with --corner fast --temp {REARM_TEMP}", flush=True)
    start = time.monotonic()
    figures = run_deck(chosen, corner, paths, folder, wanted, flat=netlist != "schematic", params=params)
    print(f"stress {name}: ngspice done in {time.monotonic() - start:.1f} s", flush=True)
    if figures.get("rearm_found") == 0:
        print(f"stress {name}: no idle gap in the list re-armed clamp_esdbus, so rearm_idle_s is only "
              "a lower bound", flush=True)
    for text in misses(figures, bench_limits(chosen.bench, corner=corner.name, at=at), stretch=bool(at)):
        print(f"stress {name}: {text}", flush=True)

    # the same deck on the reduced netlists, for the wiring terms
    terms = []
    steps = wiring_steps(name, mode_name)
    if netlist == "resistive" and steps:
        print(f"stress {name}: {mode_name} again on the reduced netlists, for the wiring terms", flush=True)
        start = time.monotonic()
        unwired = netlists("reduced", tuple(PREFIXES) + ((name,) if name in PAD_MODES else ()))
        reduced = run_deck(chosen, corner, unwired, folder.with_name(folder.name + "-unwired"), wanted, flat=True,
                           params=params)
        print(f"stress {name}: ngspice done in {time.monotonic() - start:.1f} s", flush=True)
        terms = wiring_terms(steps, figures, reduced)
    return list(figures.items()) + terms
