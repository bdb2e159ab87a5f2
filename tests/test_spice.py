import pytest

from efslice import spice
from efslice.spice import SpiceError


def template(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text, encoding="utf-8")
    return path


def test_fill_deck_replaces_every_placeholder(tmp_path):
    path = template(tmp_path, '* bench\n.include "@HEADER@"\nX1 a @NET@ @NET@ cell\nv @m.x1[w]\n')
    deck = spice.fill_deck(path, tmp_path / "run", {"HEADER": "/h.spice", "NET": "n1"}, init=("set a", "set b"))
    assert deck.read_text() == '* bench\n.include "/h.spice"\nX1 a n1 n1 cell\nv @m.x1[w]\n'
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set a\nset b\n"


@pytest.mark.parametrize("values, message", [
    ({"HEADER": "h"}, "nothing to fill in for NET"),
    ({"HEADER": "h", "NET": "n", "LOAD": "1f"}, "no placeholder for LOAD"),
])
def test_fill_deck_needs_exactly_the_placeholders(tmp_path, values, message):
    path = template(tmp_path, '* bench\n.include "@HEADER@"\nR1 @NET@ 0 1k\n')
    with pytest.raises(SpiceError, match=message):
        spice.fill_deck(path, tmp_path / "run", values)


def test_fill_deck_without_template_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        spice.fill_deck(tmp_path / "missing.sp", tmp_path / "run", {})


def test_logged_errors(tmp_path):
    deck = tmp_path / "bench.sp"
    (tmp_path / "bench.log").write_text("Note: fine\n\nError: measure x failed\n  ERROR: no such vector\n",
                                        encoding="utf-8")
    assert spice.logged_errors(deck) == ["Error: measure x failed", "ERROR: no such vector"]
    (tmp_path / "bench.log").write_text("a = 1\n", encoding="utf-8")
    assert spice.logged_errors(deck) == []


def test_logged_errors_without_a_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        spice.logged_errors(tmp_path / "bench.sp")
