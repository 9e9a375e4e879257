# ==============================================================================
# corner_point.py  -  temperature and supply of a named corner
# ==============================================================================

import sys
import tomllib
from pathlib import Path


class CornerError(Exception):
    pass


def corners(config, root="."):
    """Every [[corner]] of config and of the files it includes, by name.

    Included files come first; their paths are taken from root.
    """
    data = tomllib.loads(Path(config).read_text())
    found = {}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        found.update(corners(Path(root) / name, root))
    for corner in data.get("corner", []):
        found[corner["name"]] = corner
    return found


def point(config, name):
    table = corners(config)
    if name not in table:
        raise CornerError(f"{config}: no corner {name}")
    corner = table[name]
    try:
        return float(corner["temp"]), float(corner["vdd"])
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{config}: corner {name} has no usable temp and vdd ({error})") from None


def main(argv):
    if len(argv) != 3:
        print("usage: corner_point.py CONFIG CORNER", file=sys.stderr)
        return 2
    try:
        temp, vdd = point(argv[1], argv[2])
    except (OSError, tomllib.TOMLDecodeError, CornerError) as error:
        print(f"corner_point: {error}", file=sys.stderr)
        return 1
    print(f"{temp:.1f} {vdd:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
