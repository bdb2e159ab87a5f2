import pytest

from efslice.files import read_toml, write_atomic


class Problem(Exception):
    pass


def test_read_toml(tmp_path):
    path = tmp_path / "a.toml"
    path.write_text("beta = 3.27\n")
    assert read_toml(path, Problem) == {"beta": 3.27}


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("beta = = 1\n", "not valid TOML"),
                                           (b"\xff\xfe", "not valid TOML")])
def test_read_toml_names_the_file(tmp_path, text, message):
    path = tmp_path / "a.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(Problem, match=f"a.toml: {message}"):
        read_toml(path, Problem)


def test_write_atomic_leaves_one_file(tmp_path):
    path = tmp_path / "views" / "cell.lef"
    write_atomic(path, "first\n")
    write_atomic(path, "second\n")
    assert path.read_text() == "second\n"
    assert [p.name for p in path.parent.iterdir()] == ["cell.lef"]
