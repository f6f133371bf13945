import pytest

from mdac import trim


def test_edge_is_first_non_positive_code_in_either_order():
    points = [(0, 74.7), (8, 87.7), (12, 95.0), (14, 107.6), (15, -110.1), (16, -97.7), (31, -68.7)]
    assert trim.find_edge(points) == 15
    assert trim.find_edge(list(reversed(points))) == 15


def test_edge_is_codes_when_nothing_latches():
    assert trim.find_edge([(31, 80.0), (0, 72.0)]) == trim.CODES
    with pytest.raises(trim.TrimError):
        trim.chosen_code(trim.CODES)


def test_edge_at_zero_and_backoff_floor():
    assert trim.find_edge([(5, -3.0), (0, -1.0)]) == 0
    assert trim.chosen_code(15) == 15 - trim.BACKOFF
    assert trim.chosen_code(1) == 0


def test_duplicate_code_is_refused():
    with pytest.raises(trim.TrimError):
        trim.find_edge([(3, 90.0), (3, -90.0)])


def test_signed_gain_from_phase_and_latch():
    assert trim.signed_gain(98.9, 0.8, False) == pytest.approx(98.9)
    assert trim.signed_gain(97.7, 179.3, False) == pytest.approx(-97.7)
    assert trim.signed_gain(97.7, -181.0, False) == pytest.approx(-97.7)
    assert trim.signed_gain(60.0, 0.1, True) == pytest.approx(-60.0)


def test_bits_split_msb_first():
    assert trim.bits(13) == [0, 1, 1, 0, 1]
    assert trim.bits(16) == [1, 0, 0, 0, 0]
    assert trim.bits(31) == [1, 1, 1, 1, 1]
    with pytest.raises(trim.TrimError):
        trim.bits(32)


def test_table_bit_formulas_match_bits():
    text = trim.table([13, 20, 6], "test")
    assert trim.committed_codes(text) == [13, 20, 6]
    formulas = {}
    for line in text.splitlines():
        if line.startswith(".param trim_b"):
            name, expression = line[len(".param "):].split(" = ")
            formulas[name] = expression.strip("{}").replace("floor", "math.floor")
    import math
    for code in range(trim.CODES):
        values = [eval(formulas[f"trim_b{bit}"], {"math": math, "trim_code": code}) for bit in range(4, -1, -1)]
        assert values == trim.bits(code)


def test_search_finds_edge_of_a_known_curve():
    calls = []

    def gain(code):
        calls.append(code)
        return 80.0 + code if code < 19 else -90.0

    edge, points = trim.search(gain)
    assert edge == 19
    assert len(calls) <= 7


def test_parse_figures_reads_ngspice_echo():
    text = "Doing analysis\ntrim_gain_db = 98.85\ntrim_phase_deg = 0.77\n"
    assert trim.parse_figures(text, "trim_gain_db", "trim_phase_deg") == [98.85, 0.77]


@pytest.mark.parametrize("text", ["", "trim_gain_db = \n", "trim_gain_db = nan\n", "trim_gain_db = 9x.1\n",
                                  "trim_phase_deg = 1.0\n"])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(trim.TrimError):
        trim.parse_figures(text, "trim_gain_db")


def test_garbled_table_raises():
    with pytest.raises(trim.TrimError):
        trim.committed_codes(".param trim_code = 13\n")


SIGNOFF_STALE = """trim tt: edge_code=16, chosen_code=10, code_error=-2
row trim_table, missed on the schematic: -2 (at least 0, at most 0) at tt
Not a sign-off. Schematic of core; runs in build/signoff/mdac.sim.trim/spec
"""


def test_chosen_code_read_from_a_stale_table_run():
    assert trim.chosen_from_output(SIGNOFF_STALE, "tt", 1) == 10
    assert trim.chosen_from_output("trim ss_cold: edge_code=21, chosen_code=15, code_error=0\n", "ss_cold", 0) == 15


def test_chosen_code_of_the_named_corner_only():
    text = "trim ff_hot: edge_code=9, chosen_code=3, code_error=0\n"
    with pytest.raises(trim.TrimError):
        trim.chosen_from_output(text, "tt", 0)


@pytest.mark.parametrize("text,returncode", [
    ("", 0),
    ("trim tt: edge_code=16, chosen_code=, code_error=0\n", 0),
    ("trim tt: edge_code=16, chosen_code=10, code_error=-2\n", 1),
    (SIGNOFF_STALE + "SIGNOFF ERROR: ngspice exited with 1\n", 1),
])
def test_chosen_code_refuses_failed_or_garbled_runs(text, returncode):
    with pytest.raises(trim.TrimError):
        trim.chosen_from_output(text, "tt", returncode)
