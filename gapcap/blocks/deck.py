"""Running one block bench: set its parameters, compose it, run it, read its figures.

A block bench is a plain ngspice deck body in benches/model_*.sp: its first lines say what it
measures; it includes no cell (SimEnv.deck_text puts the header, signoff's netlist and the named
bench models ahead of it). Its parameters are `.param NAME=VALUE` lines, which `set_params`
rewrites; its figures are `name = number` lines; its last line is `<name>_done = 1`.
"""
from __future__ import annotations

import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

from .. import kitmodels, spice
from ..simenv import SimEnv

BENCHES = spice.ROOT / "benches"


class BenchError(ValueError):
    """A block bench gave no usable figure: a missing, non-finite or implausible reading."""


@dataclass
class BenchRun:
    """The figures of one deck run and where they came from."""

    name: str
    corner: str
    figures: dict
    cpu_s: float
    run_dir: Path
    params: dict = field(default_factory=dict)

    @property
    def source(self) -> str:
        """What a ModelParams.source entry says about a field read from this run."""
        return f"{self.name} (benches/{self.name}.sp), {self.corner}"

    def get(self, name: str) -> float:
        """One figure; a missing one is an error naming the deck."""
        if name not in self.figures:
            raise BenchError(f"{self.name}: the deck printed no '{name} = ...' figure "
                             f"(log in {self.run_dir})")
        return self.figures[name]

    def table(self, prefix: str, n: int) -> list[float]:
        """Figures prefix0 .. prefix{n-1}; any missing one is an error naming the deck."""
        return [self.get(f"{prefix}{k}") for k in range(n)]


def set_params(body: str, values: dict) -> str:
    """Rewrite NAME=VALUE in the body's `.param` lines; a name the body does not set is an error."""
    out, seen = [], set()
    for line in body.splitlines():
        if line.lower().startswith(".param "):
            for name, value in values.items():
                pat = re.compile(rf"(?<![A-Za-z0-9_]){re.escape(name)}=(\{{[^}}]*\}}|\S+)")
                if pat.search(line):
                    line = pat.sub(f"{name}={value}", line)
                    seen.add(name)
        out.append(line)
    missing = set(values) - seen
    if missing:
        raise BenchError(f"the deck body has no .param for {sorted(missing)}")
    return "\n".join(out) + "\n"


def inline_includes(body: str, texts: dict) -> str:
    """Put texts[NAME] in place of the body's `.include NAME` line, for each NAME (a file another run
    wrote, given as text so the deck needs no path); a NAME the body does not include is an error."""
    out, seen = [], set()
    for line in body.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in texts:
            out.append(texts[words[1]].rstrip("\n"))
            seen.add(words[1])
        else:
            out.append(line)
    missing = set(texts) - seen
    if missing:
        raise BenchError(f"the deck body has no .include line for {sorted(missing)}")
    return "\n".join(out) + "\n"


def run_bench(env: SimEnv, name: str, values: dict | None = None, levels: tuple[str, ...] = (),
              body_dir: Path = BENCHES, includes: dict | None = None) -> BenchRun:
    """Run benches/<name>.sp with its parameters set (and includes inlined: inline_includes), in
    env.sub(name); return its figures.

    The run must end with `<name>_done = 1` (spice.run_deck raises SimulationError otherwise).
    """
    path = Path(body_dir) / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"the block bench {path} is missing")
    body = path.read_text()
    if values:
        body = set_params(body, values)
    if includes:
        body = inline_includes(body, includes)
    title = body.splitlines()[0].lstrip("* ").strip() if body else name
    # the kit's MOSFET file cut to the binned cards this deck's instances can select
    # (gapcap.kitmodels: the same cards, the same simulation, a fraction of the set-up; a stand-in
    # header without the kit leaves the deck as it is)
    text, _ = kitmodels.prune_deck_where_kit(env.deck_text(title, body, levels), env.header, env.sub(name))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run_deck(text, env.sub(name), name=name, done=f"{name}_done")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return BenchRun(name, env.corner, spice.figures(log), cpu, env.sub(name), dict(values or {}))
