#!/usr/bin/env python3
"""Renders the reStructuredText documents to HTML and checks the images they name."""

import argparse
import io
import shutil
import sys
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils

ROOT = Path(__file__).resolve().parent.parent
MAX_IMAGE_BYTES = 150_000
MAX_PNG_FILES = 8

# A warning stops the parse, so a table that does not parse fails the document.
SETTINGS = {
    "halt_level": 2,
    "report_level": 2,
    "traceback": True,
    "input_encoding": "utf-8",
    "output_encoding": "utf-8",
}


class DocumentError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def image_paths(doctree, source):
    """Every image the document names, as a file beside the source."""
    paths = []
    for node in doctree.findall(docutils.nodes.image):
        uri = node["uri"]
        if "://" in uri or uri.startswith("/"):
            raise DocumentError(f"{shown(source)}: image {uri} is not a file beside the document")
        path = source.parent / uri
        if not path.is_file():
            raise DocumentError(f"{shown(source)}: image {uri} not found")
        size = path.stat().st_size
        if size > MAX_IMAGE_BYTES:
            raise DocumentError(f"{shown(source)}: image {uri} is {size} bytes, more than {MAX_IMAGE_BYTES}")
        paths.append((uri, path))
    return paths


def render(source, out):
    """One document to OUT/NAME.html, its images copied beside it."""
    source = Path(source)
    if not source.is_file():
        raise DocumentError(f"{shown(source)} not found")
    settings = dict(SETTINGS, warning_stream=io.StringIO())
    try:
        doctree = docutils.core.publish_doctree(source.read_text(encoding="utf-8"),
                                                source_path=str(shown(source)), settings_overrides=settings)
        images = image_paths(doctree, source)
        html = docutils.core.publish_from_doctree(doctree, writer_name="html5", settings_overrides=settings)
    except docutils.utils.SystemMessage as message:
        raise DocumentError(f"{shown(source)}: {message}") from None

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{source.stem}.html"
    target.write_bytes(html)
    for uri, path in images:
        copy = out / uri
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy)
    return target, len(images)


def count_png(folder):
    paths = [path for path in Path(folder).rglob("*") if path.suffix.lower() == ".png"]
    if len(paths) > MAX_PNG_FILES:
        raise DocumentError(f"{shown(folder)} holds {len(paths)} PNG files, more than {MAX_PNG_FILES}")
    return len(paths)


def check_folder(folder, out):
    """Renders every FOLDER/*.rst; returns the lines to print and the failures."""
    folder = Path(folder)
    sources = sorted(folder.glob("*.rst"))
    if not sources:
        return [], [f"no .rst document in {shown(folder)}"]

    lines, failures = [], []
    for source in sources:
        try:
            target, images = render(source, out)
            lines.append(f"{shown(source)}: {shown(target)}, {images} images")
        except DocumentError as error:
            failures.append(str(error))
    try:
        lines.append(f"{shown(folder)}: {count_png(folder)} PNG files, at most {MAX_PNG_FILES}")
    except DocumentError as error:
        failures.append(str(error))
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="doc", help="folder of the .rst documents and their images")
    parser.add_argument("--out", default="build/docs", help="folder for the HTML files")
    args = parser.parse_args()

    lines, failures = check_folder(ROOT / args.folder, ROOT / args.out)
    for line in lines:
        print(line)
    for failure in failures:
        print(f"render_docs: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
