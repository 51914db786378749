"""Tests of tools/render_docs.py on the documents in tests/cases/docs."""

import shutil
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

import render_docs
from render_docs import DocumentError

CASES = Path(__file__).resolve().parent / "cases" / "docs"


def image(path, side):
    """A PNG of seeded noise, which does not compress, so its size follows its side."""
    pixels = np.random.default_rng(7).random((side, side, 3))
    matplotlib.image.imsave(path, pixels)
    return path


def folder_with(tmp_path, *names):
    folder = tmp_path / "doc"
    folder.mkdir()
    for name in names:
        shutil.copy(CASES / name, folder / name)
    return folder


def test_good_document_renders_with_its_image(tmp_path):
    folder = folder_with(tmp_path, "good.rst")
    image(folder / "plot.png", 40)
    target, images = render_docs.render(folder / "good.rst", tmp_path / "out")
    assert images == 1
    html = target.read_text()
    assert "ss_hot" in html and "<table" in html
    assert (tmp_path / "out" / "plot.png").stat().st_size == (folder / "plot.png").stat().st_size


@pytest.mark.parametrize("name", ["broken_table.rst", "short_underline.rst", "missing_image.rst"])
def test_bad_documents_fail(tmp_path, name):
    folder = folder_with(tmp_path, name)
    with pytest.raises(DocumentError):
        render_docs.render(folder / name, tmp_path / "out")


def test_large_image_fails(tmp_path):
    folder = folder_with(tmp_path, "good.rst")
    assert image(folder / "plot.png", 300).stat().st_size > render_docs.MAX_IMAGE_BYTES
    with pytest.raises(DocumentError, match="more than"):
        render_docs.render(folder / "good.rst", tmp_path / "out")


def test_missing_document_fails(tmp_path):
    with pytest.raises(DocumentError):
        render_docs.render(tmp_path / "absent.rst", tmp_path / "out")


def test_folder_counts_png_files_below_it(tmp_path):
    folder = folder_with(tmp_path, "good.rst")
    image(folder / "plot.png", 40)
    (folder / "plots").mkdir()
    for index in range(render_docs.MAX_PNG_FILES - 1):
        image(folder / "plots" / f"extra_{index}.png", 8)
    lines, failures = render_docs.check_folder(folder, tmp_path / "out")
    assert failures == [] and any("8 PNG files" in line for line in lines)

    image(folder / "plots" / "one_more.PNG", 8)
    lines, failures = render_docs.check_folder(folder, tmp_path / "out")
    assert len(failures) == 1 and "9 PNG files" in failures[0]


def test_folder_reports_every_bad_document(tmp_path):
    folder = folder_with(tmp_path, "broken_table.rst", "missing_image.rst")
    lines, failures = render_docs.check_folder(folder, tmp_path / "out")
    assert len(failures) == 2
    assert render_docs.check_folder(tmp_path / "empty", tmp_path / "out")[1] != []
