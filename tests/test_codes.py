"""Known answers for gapcap.codes' clock-code lines: clkbuf's fine code as its thermometer lines
dt1..dt20, the shared phase code's sideband bits, and the decode to clkpi's 64 one-hot lines
u<j>p<p> (unit j takes phase floor((c + j) / 16) mod 4)."""
import pytest

from gapcap import codes


def test_dt_therm_known_answers():
    """Code k drives dt1..dtk high and the rest low: 0 none, 10 (the reset value) the first ten,
    20 all twenty; codes outside 0..20 are refused."""
    assert codes.dt_therm(0) == [0] * 20, "code 0: no line"
    assert codes.dt_therm(10) == [1] * 10 + [0] * 10, "code 10: dt1..dt10"
    assert codes.dt_therm(20) == [1] * 20, "code 20: every line"
    assert codes.DLY_RESET == 10 and codes.N_DLY_CODES == 21, "the fine code's reset and count"
    for bad in (-1, 21):
        with pytest.raises(ValueError, match="fine code"):
            codes.dt_therm(bad)


def test_cpi_bits_known_answers():
    """The sideband's six bits, LSB first: 43 = 101011b; 0 and 63; 64 is refused."""
    assert codes.cpi_bits(43) == [1, 1, 0, 1, 0, 1], "43 LSB first"
    assert codes.cpi_bits(0) == [0] * 6 and codes.cpi_bits(63) == [1] * 6, "the ends"
    with pytest.raises(ValueError, match="6 bits"):
        codes.cpi_bits(64)


def test_cpi_unit_phase_and_line_names():
    """floor((c + j) / 16) mod 4 at unequal known points (c 17, j 15: 2; c 5, j 3: 0; c 63, j 0: 3;
    c 63, j 1: 0, past the wrap); the line names in clkpi_code's order u_o[4 j + p]."""
    assert codes.cpi_unit_phase(17, 15) == 2 and codes.cpi_unit_phase(5, 3) == 0, "inside the range"
    assert codes.cpi_unit_phase(63, 0) == 3 and codes.cpi_unit_phase(63, 1) == 0, "at the wrap"
    names = codes.cpi_line_names()
    assert len(names) == 64 and names[0] == "u0p0" and names[4 * 5 + 2] == "u5p2" and names[63] == "u15p3", names[:6]
    with pytest.raises(ValueError, match="unit"):
        codes.cpi_unit_phase(0, 16)
    with pytest.raises(ValueError, match="shared phase code"):
        codes.cpi_lines(64)


def test_cpi_lines_one_hot_and_single_unit_steps():
    """Every code drives one line a unit (16 lines high); code 0 puts every unit on phase 0, code 16
    on phase 1; each step c -> c + 1 (mod 64, 63 -> 0 among them) changes exactly two lines, both of
    the one unit j with (c + 1 + j) mod 16 = 0, which moves to the next phase."""
    for c in range(64):
        u = codes.cpi_lines(c)
        assert all(sum(u[4 * j: 4 * j + 4]) == 1 for j in range(16)), f"code {c}: a unit without one phase"
    assert codes.cpi_lines(0) == [1, 0, 0, 0] * 16 and codes.cpi_lines(16) == [0, 1, 0, 0] * 16, "codes 0 and 16"
    for c in range(64):
        a, b = codes.cpi_lines(c), codes.cpi_lines((c + 1) % 64)
        diff = [i for i in range(64) if a[i] != b[i]]
        j = (-(c + 1)) % 16
        assert len(diff) == 2 and {i // 4 for i in diff} == {j}, f"step {c} -> {(c + 1) % 64}: lines {diff}"
        assert codes.cpi_unit_phase((c + 1) % 64, j) == (codes.cpi_unit_phase(c, j) + 1) % 4, \
            f"step {c}: unit {j} does not move to the next phase"
