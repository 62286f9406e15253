"""The kit's MOSFET model file cut down to what one deck can select: the same cards, fewer copies.

SKY130's combined models (libs.tech/combined/continuous/models_fet.spice) define each MOSFET as a
subcircuit that holds 48 binned `.model` cards (8 length bins x 6 width bins). ngspice copies
every card of a subcircuit into every instance and evaluates its parameter expressions there, so
a deck of 1,500 transistors expands 70,000 cards, of which each instance then selects one by its
l and w: the lane bench spent about a tenth of its CPU in that expansion (the note "The lane
bench's simulation cost"). The file also defines some thirty devices a deck never instances,
which ngspice parses all the same.

pruned_header() writes a copy of a deck's header in which models_fet.spice is replaced by a copy
that keeps, of each MOSFET subcircuit,
  - nothing, if no deck text instances it (nor a kept subcircuit of the file);
  - every line but the binned cards that no instance of it can select: a card is kept when some
    instance's l lies in [lmin, lmax] and its w (or w / nf) in [wmin, wmax] (ends included, with
    a relative margin of 1e-6, so a size on a bin's edge keeps both neighbours);
  - every card, when any instance's l, w or nf can't be read as numbers here.
Everything else in the file and the header is kept as it is, in order. The cards themselves are
not changed: each instance selects the card it would have selected from the whole file, so the
simulation is the same (the note above has the runs that compare the two). A card that an
instance needs and that was cut would stop ngspice with "could not find a valid modelname",
never silently change a result.

Sizes are read from the deck texts (the netlist, the levels, the body): a number, or {name} /
{expression} over names, where a name takes every value assigned to it anywhere in the texts
(`.param`, subcircuit headers and instance lines): a superset of what ngspice will use. Numbers
are in the deck's units (um under the kit's `.option scale=1.0u`), and the cards' bins in metres.
"""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

FET_FILE = "models_fet.spice"   # the kit's file of MOSFET subcircuits with binned cards
SCALE = 1e-6                    # the kit's `.option scale=1.0u` (models_global.spice)
EDGE_REL = 1e-6                 # a bin's ends are widened by this much
MAX_COMBOS = 4096               # an expression over names with more value combinations is unread

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15}
_ASSIGN = re.compile(r"([A-Za-z_][\w]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")


class ModelFileError(ValueError):
    """The header or the model file can't be read as the kit's."""


def number(text: str) -> float | None:
    """A SPICE number (with an optional scale suffix: 0.42, 4.2e-7, 0.42u, 2meg), else None."""
    m = re.fullmatch(rf"({_NUM})([a-zA-Z]*)", text.strip())
    if not m:
        return None
    v = float(m.group(1))
    suf = m.group(2).lower()
    if not suf:
        return v
    for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(s):
            return v * _SUFFIX[s]
    return None


def _joined(text: str) -> list[str]:
    """Lines with their `+` continuations joined, comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:]
            continue
        out.append(s)
    return out


def assignments(texts: list[str]) -> dict[str, set[str]]:
    """Every value given to a name anywhere in the texts: `.param` lines, `.subckt` headers and
    X-instance lines (name=value, name={expr}), lower-case names."""
    out: dict[str, set[str]] = {}
    for text in texts:
        for line in _joined(text):
            low = line.lower()
            if not (low.startswith(".param") or low.startswith(".subckt") or low.startswith("x")):
                continue
            for name, val in _ASSIGN.findall(line):
                out.setdefault(name.lower(), set()).add(val)
    return out


def _values(expr: str, table: dict[str, set[str]], depth: int = 0) -> set[float] | None:
    """Every value an expression can take (a number, {name}, {expression}); None if unread."""
    if depth > 8:
        return None
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1].strip()
    elif e.startswith("'") and e.endswith("'"):
        e = e[1:-1].strip()
    v = number(e)
    if v is not None:
        return {v}
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", e)))
    if not names:
        try:
            return {float(eval(e, {"__builtins__": {}}, {}))}
        except Exception:
            return None
    choices = []
    for n in names:
        if n.lower() in ("sqrt", "min", "max", "abs"):
            continue
        vals: set[float] = set()
        for src in table.get(n.lower(), ()):
            got = _values(src, table, depth + 1)
            if got is None:
                return None
            vals |= got
        if not vals:
            return None
        choices.append((n, sorted(vals)))
    if math.prod(len(c[1]) for c in choices) > MAX_COMBOS:
        return None
    env_fns = {"sqrt": math.sqrt, "min": min, "max": max, "abs": abs}
    out = set()
    for combo in itertools.product(*[c[1] for c in choices]):
        env = dict(env_fns)
        env.update({n: x for (n, _), x in zip(choices, combo)})
        try:
            out.add(float(eval(e, {"__builtins__": {}}, env)))
        except Exception:
            return None
    return out


def instance_sizes(texts: list[str], devices: set[str]) -> dict[str, list[tuple[set, set, set]] | None]:
    """For each device subcircuit name (lower case) instanced in the texts: a list of (l values,
    w values, nf values) an instance, or None when an instance's size can't be read."""
    table = assignments(texts)
    out: dict[str, list | None] = {}
    for text in texts:
        for line in _joined(text):
            if not line.lower().startswith("x"):
                continue
            # the subcircuit's name is the last token before the first assignment
            first = _ASSIGN.search(line)
            head = (line[:first.start()] if first else line).split()
            if len(head) < 2:
                continue
            dev = head[-1].lower()
            if dev not in devices:
                continue
            if out.get(dev, []) is None:
                continue
            given = {k.lower(): v for k, v in _ASSIGN.findall(line)}
            sizes = []
            for key, default in (("l", None), ("w", None), ("nf", "1")):
                src = given.get(key, default)
                vals = _values(src, table) if src is not None else None
                sizes.append(vals)
            if any(s is None for s in sizes):
                out[dev] = None
            else:
                out.setdefault(dev, []).append(tuple(sizes))
    return out


def _bin(card: str) -> tuple[float, float, float, float] | None:
    got = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        m = re.search(rf"(?i)(?<![\w]){key}\s*=\s*({_NUM})", card)
        if not m:
            return None
        got[key] = float(m.group(1))
    return got["lmin"], got["lmax"], got["wmin"], got["wmax"]


def _selectable(b, sizes) -> bool:
    lmin, lmax, wmin, wmax = b

    def inside(x, lo, hi):
        return lo * (1 - EDGE_REL) <= x <= hi * (1 + EDGE_REL)

    for ls, ws, nfs in sizes:
        if not any(inside(l * SCALE, lmin, lmax) for l in ls):
            continue
        widths = set(ws) | {w / nf for w in ws for nf in nfs if nf > 0}
        if any(inside(w * SCALE, wmin, wmax) for w in widths):
            return True
    return False


def _card_end(lines: list[str], k: int, stop: int) -> int:
    """The line after the card that starts at line k: its `+` lines, and any comment or blank
    lines between them (the kit puts `*` lines inside some cards)."""
    j = k + 1
    end = j
    while j < stop:
        s = lines[j].strip()
        if s.startswith("+"):
            j += 1
            end = j
        elif not s or s.startswith("*"):
            j += 1
        else:
            break
    return end


def prune(model_text: str, deck_texts: list[str]) -> tuple[str, dict]:
    """The model file cut to what the deck texts can select (see the module docstring), and a
    summary: subcircuits kept and dropped, cards kept and dropped, devices kept whole."""
    lines = model_text.splitlines()
    # the file's subcircuits: (name, first line, last line), not nested
    subs = []
    start = name = None
    for k, raw in enumerate(lines):
        s = raw.strip().lower()
        if s.startswith(".subckt"):
            if start is not None:
                raise ModelFileError(f"nested .subckt at line {k + 1} of the model file")
            parts = s.split()
            if len(parts) < 2:
                raise ModelFileError(f".subckt without a name at line {k + 1} of the model file")
            start, name = k, parts[1]
        elif s.startswith(".ends"):
            if start is None:
                raise ModelFileError(f".ends without .subckt at line {k + 1} of the model file")
            subs.append((name, start, k))
            start = name = None
    if start is not None:
        raise ModelFileError(f".subckt {name} has no .ends in the model file")
    if not subs:
        raise ModelFileError("the model file defines no subcircuit")
    names = {n for n, _, _ in subs}
    body = {n: "\n".join(lines[a:b + 1]) for n, a, b in subs}
    # subcircuits in use: instanced by the deck texts, then by kept subcircuits of the file
    words = set(re.findall(r"[\w]+", "\n".join(deck_texts).lower()))
    used = names & words
    grow = True
    while grow:
        inner = set()
        for n in used:
            inner |= names & set(re.findall(r"[\w]+", body[n].split("\n", 1)[1].lower()))
        grow = not inner <= used
        used |= inner
    sizes = instance_sizes(deck_texts, names)
    keep = [True] * len(lines)
    summary = {"subckts_kept": 0, "subckts_dropped": 0, "cards_kept": 0, "cards_dropped": 0,
               "kept_whole": []}
    for n, a, b in subs:
        if n not in used:
            for k in range(a, b + 1):
                keep[k] = False
            summary["subckts_dropped"] += 1
            continue
        summary["subckts_kept"] += 1
        sz = sizes.get(n)
        whole = sz is None or not sz      # unread sizes, or used only inside the file
        if whole:
            summary["kept_whole"].append(n)
        k = a + 1
        while k < b:
            if lines[k].strip().lower().startswith(".model"):
                j = _card_end(lines, k, b)
                card = "\n".join(lines[k:j])
                bn = _bin(card)
                drop = not whole and bn is not None and not _selectable(bn, sz)
                for i in range(k, j):
                    keep[i] = not drop
                summary["cards_dropped" if drop else "cards_kept"] += 1
                k = j
            else:
                k += 1
    out = [ln for ln, kp in zip(lines, keep) if kp]
    return "\n".join(out) + "\n", summary


def pruned_header(header: Path, deck_texts: list[str], out_dir: Path) -> tuple[Path, dict]:
    """A copy of the header in out_dir whose `.include` of the kit's models_fet.spice names a
    pruned copy of that file (written beside it); the pruning's summary. A header that includes
    no models_fet.spice, or names one that is missing, raises ModelFileError."""
    header = Path(header)
    out_dir = Path(out_dir)
    text = header.read_text()
    out = []
    summary = None
    for line in text.splitlines():
        m = re.match(r"^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)\"?\s*$", line, re.I)
        if m and Path(m.group(1)).name == FET_FILE:
            src = Path(m.group(1))
            if not src.is_absolute():
                src = header.parent / src
            if not src.is_file():
                raise ModelFileError(f"{header} includes {src}, which is missing")
            if summary is not None:
                raise ModelFileError(f"{header} includes {FET_FILE} twice")
            pruned, summary = prune(src.read_text(), deck_texts)
            dst = out_dir / f"pruned_{FET_FILE}"
            dst.write_text(f"* {src}, cut by gapcap.kitmodels to the cards this deck can select\n"
                           + pruned)
            out.append(f".include {dst}")
        else:
            out.append(line)
    if summary is None:
        raise ModelFileError(f"{header} includes no {FET_FILE}: nothing to prune")
    new = out_dir / "header_pruned.spice"
    new.write_text("\n".join(out) + "\n")
    return new, summary


def _included(path: Path, seen: set, depth: int = 0) -> list[str]:
    """A file's text and the texts it includes (`.include`, relative to it), each once."""
    path = Path(path).resolve()
    if path in seen or depth > 8:
        return []
    seen.add(path)
    if not path.is_file():
        raise ModelFileError(f"the deck includes {path}, which is missing")
    text = path.read_text(errors="replace")
    out = [text]
    for m in re.finditer(r"(?im)^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)\"?\s*$", text):
        p = Path(m.group(1))
        out += _included(p if p.is_absolute() else path.parent / p, seen, depth + 1)
    return out


def prune_deck(deck_text: str, header: Path, out_dir: Path) -> tuple[str, dict]:
    """deck_text with its `.include` of header replaced by a pruned copy (pruned_header), the
    sizes read from the deck itself and every other file it includes; the pruning's summary.
    A deck that does not include header raises ModelFileError."""
    header = Path(header)
    inc = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)\"?\s*$", re.I)
    lines = deck_text.splitlines()
    at = [k for k, ln in enumerate(lines) if (m := inc.match(ln)) and Path(m.group(1)) == header]
    if len(at) != 1:
        raise ModelFileError(f"the deck includes {header} {len(at)} times, not once")
    texts = [deck_text]
    seen = {header.resolve()}
    for k, ln in enumerate(lines):
        m = inc.match(ln)
        if m and k != at[0]:
            p = Path(m.group(1))
            texts += _included(p if p.is_absolute() else Path(out_dir) / p, seen)
    new, summary = pruned_header(header, texts, out_dir)
    lines[at[0]] = f".include {new}"
    (Path(out_dir) / "models_pruned.txt").write_text(describe(summary) + "\n")
    return "\n".join(lines) + "\n", summary


def header_has_fet_file(header: Path) -> bool:
    """Whether the header `.include`s the kit's models_fet.spice (a stand-in header has no kit)."""
    inc = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)\"?\s*$", re.I)
    return any((m := inc.match(ln)) and Path(m.group(1)).name == FET_FILE
               for ln in Path(header).read_text().splitlines())


def prune_deck_where_kit(deck_text: str, header: Path, out_dir: Path) -> tuple[str, dict | None]:
    """prune_deck where the header includes the kit's models_fet.spice; a header without it (a
    stand-in with no kit, as the block benches' tests use) leaves the deck as it is (summary None).
    A header that names the file but can't be pruned still raises."""
    if not header_has_fet_file(header):
        return deck_text, None
    return prune_deck(deck_text, header, out_dir)


def describe(summary: dict) -> str:
    """One line on what a pruning kept."""
    whole = ", ".join(summary["kept_whole"]) or "none"
    return (f"{FET_FILE}: {summary['subckts_kept']} device subcircuits kept, "
            f"{summary['subckts_dropped']} not instanced dropped; {summary['cards_kept']} binned cards "
            f"kept, {summary['cards_dropped']} that no instance selects dropped; kept whole: {whole}")
