"""Post scripts that turn ngspice bench output into sign-off figures.

Each module runs as ``python3 -m mellow.measure.NAME`` from the project root.
It reads the vectors that the bench wrote with ``wrdata`` in its run folder
(``SIGNOFF_DIR``, or ``--dir``) and prints ``name = number`` lines on stdout.
Any input that cannot be measured ends the script with exit status 1 and a
one-line message on stderr, and no figure is printed.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    """An input that cannot give a measured figure."""


def parser(prog, description, default_file=None):
    result = argparse.ArgumentParser(prog=prog, description=description)
    result.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    if default_file is not None:
        result.add_argument("--file", default=default_file,
                            help=f"wrdata file in the run folder (default: {default_file})")
    return result


def check_tags(options, tags):
    """Tags name vectors and files, so each must be a plain name and given once."""
    for tag in tags:
        if not re.fullmatch(r"\w+", tag):
            options.error(f"{tag!r} is not a plain name")
    if len(set(tags)) != len(tags):
        options.error("a tag is given twice")


def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, set SIGNOFF_DIR or pass --dir")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def format_figures(figures):
    lines = []
    for name, value in figures:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run(prog, measure, argv=None):
    """Call measure(argv), which returns the lines to print, and map MeasureError and OSError to exit status 1."""
    try:
        lines = measure(argv)
    except (MeasureError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
