import pytest

from tx16 import spice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.option __solver_options__
.control
op
let vb = v(b)
print vb
.endc
.end
"""

BROKEN = "rshunt=1e9\nr3 b 0 {undefined_parameter}"


def test_fallback_moves_on_only_after_a_failure(tmp_path):
    text = spice.run_with_fallback(DIVIDER, "divider", [BROKEN, "rshunt=1e9"], tmp_path)
    assert spice.measures(text, ["vb"])["vb"] == pytest.approx(0.75, rel=1e-6)
    deck = (tmp_path / "divider.sp").read_text()
    assert "rshunt=1e9" in deck and "undefined_parameter" not in deck


def test_first_good_set_is_kept(tmp_path):
    spice.run_with_fallback(DIVIDER, "divider", ["rshunt=1e9", BROKEN], tmp_path)
    assert "undefined_parameter" not in (tmp_path / "divider.sp").read_text()


def test_fallback_fails_when_every_set_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="every alternative failed"):
        spice.run_with_fallback(DIVIDER, "divider", [BROKEN], tmp_path)


def test_deck_without_the_solver_line_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_with_fallback(DIVIDER.replace(".option __solver_options__\n", ""), "divider",
                                ["rshunt=1e9"], tmp_path)


def test_first_clean_of_several_decks_is_run(tmp_path):
    good = DIVIDER.replace("__solver_options__", "rshunt=1e9")
    bad = DIVIDER.replace("__solver_options__", BROKEN)
    text = spice.run_first_clean([("bad", bad), ("good", good), ("bad again", bad)], "divider", tmp_path)
    assert spice.measures(text, ["vb"])["vb"] == pytest.approx(0.75, rel=1e-6)


def test_no_deck_at_all_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_first_clean([], "divider", tmp_path)
