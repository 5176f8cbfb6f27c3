# ------------------------------------------------------------------------------
# datasheet_block.py : replace a marked block of the datasheet
# ------------------------------------------------------------------------------

import os


def replace_block(path, begin, end, lines):
    """Put lines, with the two marker lines around them, in place of the
    marked block of path. Raises ValueError where the markers are missing,
    repeated or out of order."""
    if not os.path.isfile(path):
        raise ValueError(f"no datasheet {path}")
    text = open(path).read().split("\n")
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{path} needs one '{begin}' and one '{end}' line")
    first, last = text.index(begin), text.index(end)
    if last < first:
        raise ValueError(f"'{end}' comes before '{begin}' in {path}")
    text[first:last + 1] = [begin] + lines + [end]
    with open(path, "w") as handle:
        handle.write("\n".join(text))
