#!/usr/bin/env python3
# ==============================================================================
# marked_block.py : generated block between markers of a document
# ==============================================================================

import os


class BlockError(Exception):
    pass


def markers(path, name):
    """Begin and end lines of the block name in a Markdown or RST file."""
    extension = os.path.splitext(path)[1]
    if extension == ".md":
        return f"<!-- begin {name} -->", f"<!-- end {name} -->"
    if extension == ".rst":
        return f".. begin {name}", f".. end {name}"
    raise BlockError(f"{path}: neither Markdown nor RST")


def form_of(path):
    return "markdown" if os.path.splitext(path)[1] == ".md" else "rst"


def replace(path, name, lines):
    """Put lines between the markers of name, which must stand once each."""
    begin, end = markers(path, name)
    try:
        with open(path) as handle:
            text = handle.read().split("\n")
    except OSError as error:
        raise BlockError(f"{path}: {error}") from error

    starts = [number for number, line in enumerate(text) if line.strip() == begin]
    ends = [number for number, line in enumerate(text) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BlockError(f"{path}: needs one {begin!r} line and one {end!r} line after it")

    text = text[:starts[0] + 1] + [""] + list(lines) + [""] + text[ends[0]:]
    with open(path, "w") as handle:
        handle.write("\n".join(text))
