"""The generated gallery page."""

from pathlib import Path

import pytest

from putra.primitives import summary

ROOT = Path(__file__).resolve().parents[1]


def test_committed_page_matches_the_gallery(gallery, tmp_path):
    print("writing the gallery page from the built cells")
    page = summary.write(tmp_path / "primitives.md")
    assert page.read_text() == (ROOT / "doc" / "primitives.md").read_text()


def test_area_of_a_pair_by_hand(gallery):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gallery["dp_n_cmfb"]))
    box = layout.top_cell().dbbox()
    assert summary.area(gallery["dp_n_cmfb"]) == pytest.approx(box.width() * box.height(), rel=1e-9)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        summary.rows(build=tmp_path)
