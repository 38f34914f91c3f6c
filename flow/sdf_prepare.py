#!/usr/bin/env python3
import argparse
import os
import re
import sys

ESCAPED = re.compile(r"\\(\S+)")
SPEF_TOKEN = re.compile(r"(?:[^\s\\:]|\\.)+")
TRIPLE = re.compile(r"\(([-\d.]*):([-\d.]*):([-\d.]*)\)")
BARE = re.compile(r"-?[\d.]+:-?[\d.]*:-?[\d.]+")
IOPATH = re.compile(r"^\(IOPATH (\S+) (\S+) (\([^()]*\)) (\([^()]*\))\)$")


class PrepareError(Exception):
    pass


def plain(name):
    return re.sub(r"\W", "_", name)


def rename_netlist(text):
    """Escaped identifiers renamed to plain ones; returns the text and the map."""
    raw = set(ESCAPED.findall(text))
    names = {plain(n) for n in raw}
    if len(names) != len(raw):
        raise PrepareError("netlist: two escaped names map to one plain name")
    existing = set(re.findall(r"(?<![\\\w$])[A-Za-z_]\w*", ESCAPED.sub(" ", text)))
    clash = names & existing
    if clash:
        raise PrepareError(f"netlist: plain name already used: {' '.join(sorted(clash))}")
    mapping = {n: plain(n) for n in raw}
    return ESCAPED.sub(lambda m: mapping[m.group(1)], text), mapping


def rename_spef(text, mapping):
    """The netlist's escaped names in SPEF spelling (g_bit\\[9\\]\\.x) renamed the
    same way; instance:pin pairs keep their pin."""
    def token(m):
        raw = re.sub(r"\\(.)", r"\1", m.group(0))
        return mapping.get(raw, m.group(0))
    return SPEF_TOKEN.sub(token, text)


def rename_sdc(text, mapping):
    """Pins named through a renamed instance (u_cg_carry.u_icg/GCLK)."""
    for raw in sorted(mapping, key=len, reverse=True):
        text = text.replace(raw + "/", mapping[raw] + "/")
    return text


def value(triple, pick):
    """One value of an SDF triple (min:typ:max), None when it is empty."""
    if triple == "()":
        return None
    m = TRIPLE.fullmatch(triple)
    if not m:
        raise PrepareError(f"sdf: unparsed delay {triple}")
    chosen = m.group({"min": 1, "max": 3}[pick]) or m.group(2)
    if chosen == "":
        raise PrepareError(f"sdf: no {pick} value in {triple}")
    return float(chosen)


def drop_timing_checks(lines):
    """TIMINGCHECK blocks left out: Icarus has no timing checks."""
    kept = []
    depth = 0
    for line in lines:
        if depth == 0 and line.strip().startswith("(TIMINGCHECK"):
            depth = line.count("(") - line.count(")")
            continue
        if depth > 0:
            depth += line.count("(") - line.count(")")
            continue
        kept.append(line)
    if depth != 0:
        raise PrepareError("sdf: unbalanced TIMINGCHECK block")
    return kept


def fold_sdf(text, pick):
    """(COND ...) entries and timing checks dropped, every triple cut to one value.

    Icarus takes no path conditions, so each unconditional IOPATH is given the
    largest (max) or smallest (min) delay of its conditional variants."""
    lines = drop_timing_checks(text.splitlines())
    paths = {}
    order = []
    cell = 0
    skip = set()
    for i, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("(CELL"):
            cell += 1
        conditional = stripped.startswith("(COND")
        if conditional:
            if i + 1 >= len(lines) or not IOPATH.match(lines[i + 1].strip().removesuffix(")")):
                raise PrepareError(f"sdf line {i + 1}: COND without an IOPATH")
            skip.update((i, i + 1))
            stripped = lines[i + 1].strip().removesuffix(")")
        elif i in skip:
            continue
        m = IOPATH.match(stripped)
        if not m:
            if "IOPATH" in stripped or "COND" in stripped:
                raise PrepareError(f"sdf line {i + 1}: unparsed path")
            continue
        key = (cell, m.group(1), m.group(2))
        if key not in paths:
            indent = line[:len(line) - len(line.lstrip())]
            paths[key] = {"rise": [], "fall": [], "line": None, "indent": indent}
            order.append((i, key))
        for edge, triple in (("rise", m.group(3)), ("fall", m.group(4))):
            v = value(triple, pick)
            if v is not None:
                paths[key][edge].append(v)
        if not conditional:
            paths[key]["line"] = i
    envelope = max if pick == "max" else min
    first = {}
    for i, key in order:
        first[paths[key]["line"] if paths[key]["line"] is not None else i] = key

    def one(m):
        v = value(m.group(0), pick)
        return "()" if v is None else f"({v:.4f})"

    out = []
    for i, line in enumerate(lines):
        if i in first:
            key = first[i]
            p = paths[key]
            rise = f"({envelope(p['rise']):.4f})" if p["rise"] else "()"
            fall = f"({envelope(p['fall']):.4f})" if p["fall"] else "()"
            out.append(f"{p['indent']}(IOPATH {key[1]} {key[2]} {rise} {fall})")
            continue
        if i in skip or IOPATH.match(line.strip()) or line.strip().startswith("(DATE"):
            continue
        if line.strip().startswith(("(VOLTAGE", "(PROCESS", "(TEMPERATURE")):
            line = BARE.sub(lambda m: f"{value('(' + m.group(0) + ')', pick):.4f}", line)
        out.append(TRIPLE.sub(one, line))
    if not paths:
        raise PrepareError("sdf: no IOPATH")
    result = "\n".join(out) + "\n"
    if "COND" in result or re.search(r"[\d.]:", result):
        raise PrepareError("sdf: an entry left unparsed")
    return result


def main():
    p = argparse.ArgumentParser()
    sub = p.add_subparsers(dest="step", required=True)
    r = sub.add_parser("rename")
    r.add_argument("netlist")
    r.add_argument("spef")
    r.add_argument("sdc")
    r.add_argument("out", help="folder of the renamed copies")
    s = sub.add_parser("sdf")
    s.add_argument("pick", choices=["min", "max"])
    s.add_argument("sdf")
    s.add_argument("sdf_out")
    a = p.parse_args()
    try:
        if a.step == "rename":
            with open(a.netlist) as f:
                netlist, mapping = rename_netlist(f.read())
            with open(a.spef) as f:
                spef = rename_spef(f.read(), mapping)
            with open(a.sdc) as f:
                sdc = rename_sdc(f.read(), mapping)
            for name, text in (("plain.v", netlist), ("plain.spef", spef), ("plain.sdc", sdc)):
                with open(os.path.join(a.out, name), "w") as f:
                    f.write(text)
        else:
            with open(a.sdf) as f:
                sdf = fold_sdf(f.read(), a.pick)
            with open(a.sdf_out, "w") as f:
                f.write(sdf)
    except (OSError, PrepareError) as e:
        print(f"sdf_prepare: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
