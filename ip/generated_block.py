"""Replace the lines between a netlist's generated-block markers, for the generators in this folder."""

from pathlib import Path


def replace(path, begin, end, lines):
    path = Path(path)
    text = path.read_text().splitlines()
    start = text.index(begin)
    stop = text.index(end)
    text[start + 1:stop] = lines
    path.write_text("\n".join(text) + "\n")
