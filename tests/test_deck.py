import pytest

from tools import deck


def test_compose_inlines_project_files_and_sets_parameters(tmp_path):
    (tmp_path / "part.inc").write_text("r1 a b 1k\n")
    (tmp_path / "top.sp").write_text("title line\n.include part.inc\n.param code_in=0 code_load=1\n.end\n")
    text = deck.compose(tmp_path / "top.sp", "/h.spice", "/n.spice", {"code_in": 37})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "r1 a b 1k" in lines
    assert ".param code_in=37 code_load=1" in lines


def test_compose_refuses_a_missing_include(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include nowhere.inc\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.compose(tmp_path / "top.sp", "/h", "/n")


def test_compose_refuses_an_unknown_parameter(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.param code_in=0\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.compose(tmp_path / "top.sp", "/h", "/n", {"prf_dbm": -42})


def test_localise_copies_the_cosim_image_beside_the_deck(tmp_path):
    image = tmp_path / "Logic Build" / "core.vvp"
    image.parent.mkdir()
    image.write_text("image")
    folder = tmp_path / "run"
    folder.mkdir()
    text = deck.localise(f'.model core d_cosim sim_args=["{image}"] delay=10p\n', folder)
    assert 'sim_args=["./core.vvp"]' in text
    assert (folder / "core.vvp").read_text() == "image"


def test_localise_refuses_a_missing_image(tmp_path):
    with pytest.raises(deck.DeckError):
        deck.localise('.model core d_cosim sim_args=["/nowhere/core.vvp"]\n', tmp_path)

