"""Block parameters of the loop model, from short runs of the block decks at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FULL_SCALE_V = 0.4
SOURCE_OHM = 50
R1_UNITS = 33

# MODEL FIGURES AND THEIR DECKS
SOURCES = {
    "gain1_db": ("int1_loop", "ota_gain_db"),
    "ugf1_mhz": ("int1_loop", "ugf_mhz"),
    "gain2_db": ("int2_loop", "ota_gain_db"),
    "ugf2_mhz": ("int2_loop", "ugf_mhz"),
    "slew1_v_per_ns": ("int_slew", "slew1_v_per_ns"),
    "slew2_v_per_ns": ("int_slew", "slew2_v_per_ns"),
    "rho": ("rc_unit", "rho"),
    "alpha": ("dac_step", "alpha"),
    "skew_ps": ("dac_skew", "skew_ps"),
    "k0": ("comp_k0", "k0"),
    "offset_mv": ("comp_k0", "offset_mv"),
    "dac_gain": ("bias_idac", "idac1_ua"),
    "noise_uv": ("int1_noise", "noise_uv"),
    "dac1_unit_fc": ("dac_charge", "dac1_unit_fc"),
    "dac1_rise_fc": ("dac_charge", "dac1_rise_fc"),
    "dac1_fall_fc": ("dac_charge", "dac1_fall_fc"),
    "dac1_slope_af_per_mv": ("dac_charge", "dac1_slope_af_per_mv"),
    "halves_unit_fc": ("dac_charge", "halves_unit_fc"),
    "halves_rise_fc": ("dac_charge", "halves_rise_fc"),
    "halves_fall_fc": ("dac_charge", "halves_fall_fc"),
    "halves_slope_af_per_mv": ("dac_charge", "halves_slope_af_per_mv"),
}
EXTRA_DECKS = {"dac_gain": ["rc_unit"]}

# Half the clocks a fine threshold phase take a quarter off comp_k0's CPU time. The fine ramp
# then steps by 1.2 mV, so k0 may move by up to 1.5% and the mean offset by 0.6 mV.
SHORT_PARAMS = {
    "comp_k0": {"nphase": 10},
}

NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
MEASURE_TAIL = re.compile(r"^(\s+\w+\s*=\s*\S+)*\s*$")
TROUBLE = re.compile(r"^.*(\berror\b|timestep too small|\baborted\b).*$", re.IGNORECASE | re.MULTILINE)
# a deck's own failure line ("comp_k0 failed: ..."), never ngspice's "gmin stepping failed" warning
FAILED = re.compile(r"^\s*\w+ failed\b.*$", re.MULTILINE)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)(\2)(.*)$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\b", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


class Figures(dict):
    """Every figure a deck printed, name to list of values in printed order."""

    def __init__(self, *args, log=None, cpu_seconds=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.log = log
        self.cpu_seconds = cpu_seconds

    def first(self, name):
        if name not in self or not self[name]:
            raise DeckError(f"no figure {name}; see {self.log}")
        return self[name][0]


# DECK TEXT

def runnable_deck(text, header, netlist, params=None):
    """The deck with the corner's header and cells, absolute includes and the overrides."""
    lines = text.splitlines()
    if not lines:
        raise DeckError("the deck is empty")
    params = dict(params or {})
    pending = dict(params)
    body = []
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found and not Path(found[3]).is_absolute():
            line = f"{found[1]}{found[2]}{ROOT / found[3]}{found[4]}{found[5]}"
        elif PARAM_LINE.match(line):
            for name, value in params.items():
                pattern = re.compile(rf"(?<![\w]){re.escape(name)}(\s*=\s*)(\{{[^}}]*\}}|[^\s{{]+)", re.IGNORECASE)
                line, count = pattern.subn(lambda match: f"{name}{match[1]}{value}", line)
                if count:
                    pending.pop(name, None)
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value}" for name, value in pending.items()]
    return "\n".join(head + body) + "\n"


# LOG

def parse_log(text, log="the log"):
    """Figures of an ngspice log, after checking it for errors and a deck's own failure."""
    trouble = TROUBLE.search(text)
    if trouble:
        raise DeckError(f"ngspice reported '{trouble[0].strip()}'; see {log}")
    failed = FAILED.search(text)
    if failed:
        raise DeckError(f"the deck reported '{failed[0].strip()}'; see {log}")

    figures = Figures(log=log)
    for line in text.splitlines():
        found = NAME_VALUE.match(line)
        if not found:
            continue
        name, token, tail = found.groups()
        # .meas lines may end in from= and to= fields, anything else is not a figure
        if not MEASURE_TAIL.match(tail):
            continue
        try:
            value = float(token)
        except ValueError:
            raise DeckError(f"figure {name} is not a number ({token!r}); see {log}") from None
        if not math.isfinite(value):
            raise DeckError(f"figure {name} is {token}; see {log}")
        figures.setdefault(name, []).append(value)
    return figures


# RUNS

def run_deck(setup, deck_path, name, params=None):
    """Run one committed deck at the corner of setup and return its figures."""
    deck_path = Path(deck_path)
    if not deck_path.is_absolute():
        deck_path = ROOT / deck_path
    folder = Path(setup["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(runnable_deck(deck_path.read_text(), setup["header"], setup["netlist"], params))

    # wait4 gives the CPU time of this run alone, also with several runs at once. The OSDI
    # models write warnings on stderr, which land inside printed figures when both streams
    # share one file, so the figures are read from stdout alone.
    messages = folder / f"{name}.stderr"
    with open(log, "w") as handle, open(messages, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise DeckError(f"ngspice exited with {process.returncode}; see {log}")
    trouble = TROUBLE.search(messages.read_text(errors="replace"))
    if trouble:
        raise DeckError(f"ngspice reported '{trouble[0].strip()}'; see {messages}")
    figures = parse_log(text, log)
    figures.cpu_seconds = cpu_seconds
    return figures


def decks_for(names):
    decks = []
    for name in names:
        if name not in SOURCES:
            raise KeyError(f"no block run gives {name}")
        for deck in [SOURCES[name][0]] + EXTRA_DECKS.get(name, []):
            if deck not in decks:
                decks.append(deck)
    return decks


def run_decks(setup, decks, params=None, jobs=1):
    params = params or {}

    def one(deck):
        return deck, run_deck(setup, ROOT / "benches" / f"{deck}.sp", deck, params.get(deck))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, decks))


def figures_of(runs, names):
    values = {}
    for name in names:
        deck, figure = SOURCES[name]
        if name == "offset_mv":
            # comp_k0 prints the offset with d toggling every clock, then every other clock, and
            # the model takes the mean of the two
            offsets = runs[deck].get(figure, [])
            if len(offsets) != 2:
                raise DeckError(f"comp_k0 printed {len(offsets)} offsets, not 2; see {runs[deck].log}")
            values[name] = sum(offsets) / 2
        elif name == "dac_gain":
            current = runs[deck].first(figure) * 1e-6
            resistance = R1_UNITS * runs["rc_unit"].first("runit_ohm") + SOURCE_OHM
            values[name] = current * resistance / FULL_SCALE_V
        else:
            # first printed value, so k0 is the one with d toggling every clock
            values[name] = runs[deck].first(figure)
    return values


def measure(setup, names, params=None, jobs=1):
    """Block parameters named in names, from one run of each deck they need."""
    runs = run_decks(setup, decks_for(names), params, jobs)
    return figures_of(runs, names)


# DRIVER

def setup_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} not set")
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(SOURCES), help="figures, every one by default")
    parser.add_argument("--header", help="corner header written by signoff, else $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="cells written by signoff, else $SIGNOFF_NETLIST")
    parser.add_argument("--folder", help="run folder, else $SIGNOFF_DIR")
    parser.add_argument("--full", action="store_true", help="run every deck as committed, without SHORT_PARAMS")
    parser.add_argument("--jobs", type=int, default=1, help="decks run at once, one core each")
    args = parser.parse_args(argv)

    try:
        if args.header or args.netlist or args.folder:
            if not (args.header and args.netlist and args.folder):
                raise DeckError("--header, --netlist and --folder go together")
            setup = {"folder": Path(args.folder), "header": str(Path(args.header).resolve()),
                     "netlist": str(Path(args.netlist).resolve())}
        else:
            setup = setup_from_environment()
        started = time.monotonic()
        runs = run_decks(setup, decks_for(args.names), None if args.full else SHORT_PARAMS, args.jobs)
        values = figures_of(runs, args.names)
    except (DeckError, KeyError) as problem:
        print(f"blocks: {problem}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for deck, figures in runs.items():
        print(f"cpu_{deck}_s = {figures.cpu_seconds:.1f}")
    print(f"cpu_s = {sum(figures.cpu_seconds for figures in runs.values()):.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
