import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)$")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)


def fail(message):
    sys.exit("model bench: %s" % message)


def environment():
    """The corner's header, netlist and run folder, from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff (%s unset)" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def inline(path, seen=()):
    """The deck's lines with each $ROOT include replaced by its file's lines."""
    if path in seen:
        fail("%s includes itself" % path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail("%s: %s" % (path, error.strerror))
    out = []
    for line in lines:
        match = INCLUDE.match(line.strip())
        if match:
            out += inline(ROOT / match.group(1), seen + (path,))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return out


def without_cells(lines, cells):
    """The lines less the deck's own copies of the netlist's cells."""
    out = []
    skipping = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return out


NESTED = re.compile(r"\b(x\w+)\.(\w+(?:\.\w+)+)\b", re.I)


def flattened(lines, nets):
    """Probes of nets inside an extracted cell: its nets are flat, so a path
    such as xa.xpre.ob names the net xa.xpre_ob, as signoff writes it."""
    def rename(match):
        flat = match.group(2).replace(".", "_")
        return "%s.%s" % (match.group(1), flat) if flat.lower() in nets else match.group(0)
    return [NESTED.sub(rename, line) for line in lines]


def compose(deck, env, extra=()):
    """Title, header, netlist, the deck's body, then the extra fragments."""
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text().splitlines()
    except OSError as error:
        fail("%s: %s" % (env["SIGNOFF_NETLIST"], error.strerror))
    cells = {line.split()[1] for line in netlist
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    nets = {word.lower() for line in netlist if not line.startswith("*")
            for word in line.split() if "_" in word and "=" not in word}
    lines = inline(ROOT / deck)
    body = lines[1:]
    end = [".end"] if body and body[-1].strip().lower() == ".end" else []
    if end:
        body = body[:-1]
    for fragment in extra:
        body += inline(ROOT / fragment)
    body += end
    return "\n".join([lines[0], ".include %s" % env["SIGNOFF_HEADER"],
                      ".include %s" % env["SIGNOFF_NETLIST"]]
                     + flattened(without_cells(body, cells), nets)) + "\n"


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail("unread figure line: %s" % line)
    return figures


def simulate(name, deck, env, wanted, extra=(), report=True):
    """Runs one deck in its own folder; returns its figures, every wanted one
    present and not the 9999 of a failed measurement."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, env, extra))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        fail("%s: ngspice exited %d (%s/run.log)" % (name, done.returncode, folder))
    figures = figures_of(text)
    for figure in wanted:
        if figure not in figures:
            fail("%s: no figure %s (%s/run.log)" % (name, figure, folder))
        if figures[figure] >= 9999:
            fail("%s: %s = 9999, its measurement failed" % (name, figure))
    if report:
        print("block run %s: %d figures (%s)" % (name, len(figures), folder / "run.log"))
    return figures, text


# the block figures the model reads, by bench; cmp_delay's levels follow
MODEL_FIGURES = {
    "ramp": ["slope_v_per_ms", "d_lsb", "d_counts", "current_change_pct",
             "top_current_change_pct", "reset_residue_lsb", "ramp_top_v", "vrst_held_v",
             "trip_shift_lsb", "trip_lead_counts"],
    "cmp_delay": ["delay_ns", "delay_raw_ns", "recovery_ns"],
    "offset": ["offset_mv", "droop_lsb_93us"],
    "noise": ["input_uv", "flicker_share", "dt_us", "ramp_dark_uv", "ramp_full_uv",
              "ramp_full_1k_uv"],
    "cmp_kick": ["kick_lsb_per_column"],
    "level_shift": ["count_boundary_ns"],
}
LEVEL = re.compile(r"^(delay_ns|step_v)_k([1-9][0-9]*)$")
MAX_LEVELS = 12


def delay_levels(figures):
    """The cmp_delay bench's delay levels: delay_ns_kN and step_v_kN for N = 1..K."""
    found = {}
    for name in figures:
        match = LEVEL.match(name)
        if match:
            found.setdefault(int(match.group(2)), set()).add(match.group(1))
    count = max(found, default=0)
    if not 2 <= count <= MAX_LEVELS:
        fail("cmp_delay: %d delay levels, 2 to %d expected" % (count, MAX_LEVELS))
    for n in range(1, count + 1):
        if found.get(n) != {"delay_ns", "step_v"}:
            fail("cmp_delay: level %d lacks its delay or its step" % n)
        for name in ("delay_ns_k%d" % n, "step_v_k%d" % n):
            if figures[name] >= 9999:
                fail("cmp_delay: %s = 9999, its measurement failed" % name)
    return ["%s_k%d" % (kind, n) for n in range(1, count + 1) for kind in ("delay_ns", "step_v")]


# Three ngspice runs at once, the longest first: the bench then takes about as
# long as cmp_delay, each run on one thread.
WORKERS = 3
LONGEST_FIRST = ["cmp_delay", "cmp_kick", "ramp", "level_shift", "noise", "offset"]


def model_parameters(env):
    """Runs the block benches at this corner and writes the model's parameter file."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {bench: pool.submit(simulate, bench, "benches/%s.sp" % bench, env,
                                   MODEL_FIGURES[bench], (), False)
                for bench in LONGEST_FIRST}
    lines = []
    for bench, names in MODEL_FIGURES.items():
        figures, _ = runs[bench].result()
        print("block run %s: %d figures (%s)" % (bench, len(figures),
                                                 Path(env["SIGNOFF_DIR"]) / bench / "run.log"))
        if bench == "cmp_delay":
            names = delay_levels(figures) + names
        lines.append("# %s bench at %s" % (bench, env["SIGNOFF_CORNER"]))
        lines += ["%s.%s %.9g" % (bench, name, figures[name]) for name in names]
    path = Path(env["SIGNOFF_DIR"]) / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_parameter(deck, name):
    """A .param of a deck, as a whole number (the row's n_sig)."""
    pattern = re.compile(r"^\.param\s+%s\s*=\s*(\d+)\s*$" % re.escape(name), re.I)
    try:
        lines = (ROOT / deck).read_text().splitlines()
    except OSError as error:
        fail("%s: %s" % (deck, error.strerror))
    values = [int(m.group(1)) for m in map(pattern.match, lines) if m]
    if len(values) != 1:
        fail("%s: %d lines .param %s = N, 1 expected" % (deck, len(values), name))
    return values[0]


def sequencer_parameter(name):
    """A parameter's default in rtl/sequencer.sv, a whole number of clocks."""
    pattern = re.compile(r"^\s*parameter\s+int\s+%s\s*=\s*(\d+)\s*[,)]" % re.escape(name))
    try:
        lines = (ROOT / "rtl" / "sequencer.sv").read_text().splitlines()
    except OSError as error:
        fail("rtl/sequencer.sv: %s" % error.strerror)
    values = [int(m.group(1)) for m in map(pattern.match, lines) if m]
    if len(values) != 1:
        fail("rtl/sequencer.sv: %d parameters %s, 1 expected" % (len(values), name))
    return values[0]


def run_model(env, name, args):
    """Runs the Verilated model bench (make model) and returns its log's text."""
    binary = ROOT / "build" / "model" / "tb_model"
    if not binary.exists():
        fail("%s missing (make model)" % binary)
    log = Path(env["SIGNOFF_DIR"]) / ("%s.log" % name)
    with open(log, "w") as out:
        done = subprocess.run([str(binary)] + args, cwd=env["SIGNOFF_DIR"], stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "tb_model done" not in text:
        fail("model run %s failed (%s)" % (name, log))
    return log


def figures_script(args):
    """model/figures.py, its figure lines passed on."""
    done = subprocess.run([sys.executable, str(ROOT / "model" / "figures.py")] + args,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        fail("figures.py %s: %s" % (args[0], done.stderr.strip()))
    return done.stdout
