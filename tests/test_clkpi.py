"""clkpi's code lines (gapcap.clkpi): the one-hot map from a code to the 64 line levels."""
import pytest

from gapcap import clkpi


def _moves(a: int, b: int) -> list[tuple[int, int, int]]:
    """(unit, phase at a, phase at b) for every unit whose phase differs between codes a and b."""
    return [(j, clkpi.unit_phase(a, j), clkpi.unit_phase(b, j))
            for j in range(clkpi.N_UNITS) if clkpi.unit_phase(a, j) != clkpi.unit_phase(b, j)]


def test_known_code():
    """Code 21: units 0..10 on phase 1 (q), units 11..15 on phase 2 (i_b), worked by hand from
    p_j = floor((21 + j) / 16) mod 4."""
    lines = clkpi.pi_lines(21)
    assert len(lines) == 64, f"64 lines expected, got {len(lines)}"
    high = sorted(k for k, v in lines.items() if v == 1)
    want = sorted([f"u{j}p1" for j in range(11)] + [f"u{j}p2" for j in range(11, 16)])
    assert high == want, f"code 21's high lines: {high}, expected {want}"
    assert lines["u10p1"] == 1 and lines["u11p1"] == 0, "the boundary between units 10 and 11 is wrong"


def test_code_zero_all_on_i():
    """Code 0: every unit on phase 0 (i), so exactly the 16 lines u<j>p0 are high."""
    lines = clkpi.pi_lines(0)
    assert all(lines[f"u{j}p0"] == 1 for j in range(16)), "a unit is off phase i at code 0"
    assert sum(lines.values()) == 16, f"{sum(lines.values())} lines high at code 0, expected 16"


def test_one_hot_every_code():
    """Every code has exactly one high line in each unit."""
    for c in range(64):
        lines = clkpi.pi_lines(c)
        for j in range(16):
            n = sum(lines[f"u{j}p{p}"] for p in range(4))
            assert n == 1, f"code {c}: unit {j} has {n} high lines"


def test_wrap_63_to_0_is_one_step():
    """63 -> 0 moves exactly one unit, by one phase forward (q_b -> i), like any +1 step."""
    moves = _moves(63, 0)
    assert len(moves) == 1, f"63 -> 0 moves {len(moves)} units: {moves}"
    j, p_old, p_new = moves[0]
    assert (p_old, p_new) == (3, 0), f"unit {j} goes from phase {p_old} to {p_new}, expected 3 -> 0"
    assert j == 0, f"the wrap moves unit {j}, expected unit 0 (the last to leave phase 3)"


def test_every_step_changes_two_lines():
    """Every +-1 step (the wrap both ways included) changes exactly two lines: one unit's old
    phase line falls and its new one, the next phase (+1) or the one before (-1), rises."""
    for c in range(64):
        for d in (1, -1):
            n = (c + d) % 64
            a, b = clkpi.pi_lines(c), clkpi.pi_lines(n)
            changed = sorted(k for k in a if a[k] != b[k])
            assert len(changed) == 2, f"{c} -> {n} changes {len(changed)} lines: {changed}"
            (j, p_old, p_new), = _moves(c, n)
            assert p_new == (p_old + d) % 4, f"{c} -> {n}: unit {j} goes {p_old} -> {p_new}"
            assert b[f"u{j}p{p_old}"] == 0 and b[f"u{j}p{p_new}"] == 1, \
                f"{c} -> {n}: the wrong lines changed: {changed}"


def test_line_names_order():
    """The port order is unit-major: u0p0 u0p1 u0p2 u0p3 u1p0 .. u15p3, 64 distinct names."""
    names = clkpi.pi_line_names()
    assert names[:5] == ["u0p0", "u0p1", "u0p2", "u0p3", "u1p0"], f"first names {names[:5]}"
    assert names[-1] == "u15p3" and len(set(names)) == 64, "the names are not 64 distinct lines"


@pytest.mark.parametrize("bad", [-1, 64, 100, 1.0, "3", None, True])
def test_code_outside_range_fails(bad):
    """A code outside 0..63 (or not an int) fails with an error that names the code."""
    with pytest.raises(ValueError, match="clkpi code"):
        clkpi.pi_lines(bad)


def test_walk_is_single_steps():
    """The step bench's walk: 129 codes, 128 steps, each +-1 modulo 64, up through the wrap and
    back, every step taken once in each direction."""
    w = clkpi.walk_codes(0)
    assert len(w) == 129 and w[0] == 0 and w[64] == 0 and w[-1] == 0, f"walk ends: {w[:2]}, {w[-2:]}"
    steps = [(w[k + 1] - w[k]) % 64 for k in range(128)]
    assert steps[:64] == [1] * 64 and steps[64:] == [63] * 64, "the walk is not up 64 then down 64"


def test_generated_parts_are_current(tmp_path):
    """spice/clkpi.spice and the two benches hold what `python -m gapcap.clkpi write` writes now:
    the generator run on copies leaves them unchanged."""
    import shutil
    files = ["spice/clkpi.spice", "benches/clkpi_tb.sp", "benches/clkpi_step_tb.sp"]
    for f in files:
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(clkpi.ROOT / f, tmp_path / f)
    clkpi.write(tmp_path)
    for f in files:
        assert (tmp_path / f).read_text() == (clkpi.ROOT / f).read_text(), \
            f"{f} differs from the generator's output: run python -m gapcap.clkpi write"


def test_generator_needs_its_markers(tmp_path):
    """A file without the generated block's markers fails with an error that says so."""
    p = tmp_path / "x.spice"
    p.write_text("* no markers here\n")
    with pytest.raises(ValueError, match="needs exactly one"):
        clkpi._replace_generated(p, "text")


def test_mixer_b_takes_the_complementary_phase():
    """In the generated slices, line u<j>p<p> switches z<p> onto unit j's node m<j> in mixer A and
    z<(p + 2) mod 4> onto mb<j> in mixer B (worked by hand for u3p1: z1 -> m3, z3 -> mb3; u5p3: z3 ->
    m5, z1 -> mb5), each through a pmos and an nmos."""
    text = clkpi.clkpi_slices()
    for j, p, za, zb in ((3, 1, "z1", "z3"), (5, 3, "z3", "z1")):
        ln = f"u{j}p{p}"
        for dev, node, z in ((f"xms{ln}_p", f"m{j}", za), (f"xms{ln}_n", f"m{j}", za),
                             (f"xmt{ln}_p", f"mb{j}", zb), (f"xmt{ln}_n", f"mb{j}", zb)):
            row = [r for r in text.splitlines() if r.startswith(dev + " ")]
            assert len(row) == 1, f"{dev}: {len(row)} lines"
            f = row[0].split()
            assert f[1] == node and f[3] == z, f"{dev} connects {f[1]} and {f[3]}, expected {node} and {z}"
    for j in range(16):
        for p in range(4):
            ln = f"u{j}p{p}"
            nrow = [r for r in text.splitlines() if r.startswith(f"xms{ln}_n ")][0].split()
            assert nrow[2] == ln, f"{ln}'s mixer A nmos is gated by {nrow[2]}, not the line"
            assert f"xmt{ln}_n mb{j} {ln} z{(p + 2) % 4} " in text, f"{ln}'s mixer B nmos is wrong"
    assert text.count("xru") == 16 and text.count("xrv") == 16, "16 unit resistors a mixer expected"
