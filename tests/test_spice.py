import pytest

from cavlet.spice import Kit, SpiceError, definitions, evaluate, number, statements, wrdata_table


@pytest.mark.parametrize("text, value", [
    ("30.59u", 30.59e-6), ("55m", 0.055), ("1meg", 1e6), ("1MEG", 1e6), ("2.3736e-16", 2.3736e-16),
    ("-2.5k", -2500.0), ("10pF", 10e-12), ("1E10", 1e10), (".5n", 0.5e-9),
])
def test_numbers_with_suffixes(text, value):
    assert number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["", "u", "3.2.1", "32x!0", "--1", "1 k"])
def test_garbled_number_fails(text):
    with pytest.raises(SpiceError, match="not a number"):
        number(text)


def test_comparison_is_one_or_zero():
    text = "0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6"
    known = {"leff": 30e-6, "lhead": 0.86e-6, "w": 2e-6, "ax": 1.5}
    assert evaluate(text, {**known, "postsim": 0}, "a") == pytest.approx(0.5 * 30.86e-6 * 2e-6)
    assert evaluate(text, {**known, "postsim": 1}, "a") == pytest.approx(0.5 * 30.86e-6 * 2e-6 - 3e-12)


def test_undefined_name_fails():
    with pytest.raises(SpiceError, match="w not defined"):
        evaluate("rzspec/w", {"rzspec": 35e-6}, "rz")


def test_division_by_zero_fails():
    with pytest.raises(SpiceError, match="has no real value"):
        evaluate("rzspec/w", {"rzspec": 35e-6, "w": 0.0}, "rz")


def test_continuations_and_comments():
    text = "* title\nr1 a b 1k ; trailing\n+ tc1=1e-3\n\n.ends $ end\n"
    assert statements(text) == ["r1 a b 1k tc1=1e-3", ".ends"]


def test_continuation_without_a_line_fails():
    with pytest.raises(SpiceError, match="continuation line with nothing to continue"):
        statements("+ w=1u\n")


def test_subcircuit_parameters_and_models():
    text = ".subckt unit a b params: w=1u l = 2u\n.param r = {l/w}\nr1 a b r\n.ends\n.model cx c cj=1e-15\n"
    cells, models = definitions(text, "test")
    assert cells["unit"].ports == ["a", "b"]
    assert cells["unit"].resolve({"w": 4e-6}, {})["r"] == pytest.approx(0.5)
    assert models["cx"].kind == "c"


def test_subcircuit_without_ends_fails():
    with pytest.raises(SpiceError, match="has no .ends"):
        definitions(".subckt unit a b\nr1 a b 1k\n", "test")


def test_unknown_instance_parameter_fails():
    cells, _ = definitions(".subckt unit a b w=1u\n.ends\n", "test")
    with pytest.raises(SpiceError, match="unit has no parameter l"):
        cells["unit"].resolve({"l": 1e-6}, {})


def test_missing_library_section_fails(tmp_path):
    (tmp_path / "corner.lib").write_text(".lib res_typ\n.param rsh_rppd = 260\n.endl res_typ\n")
    (tmp_path / "header.spice").write_text(f".lib {tmp_path}/corner.lib res_nokit\n")
    with pytest.raises(SpiceError, match="no section res_nokit"):
        Kit(tmp_path / "header.spice")


def test_parameter_defined_through_itself_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param a = b*2\n.param b = a+1\n")
    with pytest.raises(SpiceError, match="defined through itself"):
        Kit(tmp_path / "header.spice").value("a")


def test_table_of_wrdata():
    text = " frequency temp_c phase_deg\n 5e5 -40 -2.03\n 5e5 85 -2.82\n"
    assert wrdata_table(text, ["frequency", "temp_c", "phase_deg"], "t") == [(5e5, -40, -2.03), (5e5, 85, -2.82)]


@pytest.mark.parametrize("text, message", [
    ("", "no heading"),
    ("frequency phase\n1 2\n", "no heading"),
    ("frequency temp_c phase_deg\n5e5 -40\n", "expected three numbers"),
    ("frequency temp_c phase_deg\n5e5 -40 x\n", "expected three numbers"),
    ("frequency temp_c phase_deg\n5e5 -40 inf\n", "not a finite number"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        wrdata_table(text, ["frequency", "temp_c", "phase_deg"], "t")
