"""The datasheet's table of rows, written from the values of a finished signoff run.

Each row gives its limit and its least, typical and greatest figure over the
places where it ran. Typical is the tt figure at 25 C and nominal supply. A row judged on every
mismatch seed gives its least and greatest seed.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIGS = {
    "mellow_biquad": ("signoff/mellow_biquad.limits.toml", "signoff/mellow_biquad.toml"),
    "ota": ("signoff/ota.limits.toml", "signoff/ota.toml"),
    "rcnet": ("signoff/rcnet.limits.toml", "signoff/rcnet.toml"),
}

SOURCES = {
    "model": "model",
    "seq_bench": "RTL, Icarus",
    "seq_flow": "routed sequencer",
}


def rows_of(files):
    rows = []
    for path in files:
        with open(path, "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    else:
        text = f"at most {high:g}{unit}"
    return text + (", stretch" if row.get("stretch") else "")


def source_of(row, config, netlists):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if config == "ota":
        return "extracted ota"
    if config == "rcnet" and netlists == {"layout"}:
        return "extracted rcnet"
    if netlists != {"schematic"}:
        raise ValueError(f"{row['name']}: unexpected netlist labels {sorted(netlists)}")
    return "extracted ota and rcnet, bias and wake schematic"


def table(run_folders):
    lines = []
    for config, folder in run_folders.items():
        values = {}
        with open(Path(folder) / "spec" / "values.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)
        for row in rows_of(CONFIGS[config]):
            records = values.get(row["name"])
            if not records:
                figures = ("not run", "not run", "not run")
                source = "none"
            else:
                numbers = [float(record["value"]) for record in records]
                at_tt = [r for r in records if r["where"] in ("tt", "tt temp=25")
                         or r["where"].startswith("tt, ")]
                samples = [r for r in records if r["where"].startswith("tt sample")]
                if at_tt:
                    typical = f"{float(at_tt[0]['value']):.4g}"
                elif samples:
                    typical = f"{len(samples)} seeds"
                else:
                    typical = "not at tt"
                figures = (f"{min(numbers):.4g}", typical,
                           f"{max(numbers):.4g}")
                source = source_of(row, config, {record["netlist"] for record in records})
            lines.append((row["name"], row.get("about", ""), limit_text(row), *figures, source))
    return lines


def rst(lines):
    out = [".. written by python3 -m mellow.datasheet_table from the values of a signoff run",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "",
           "   * - Row",
           "     - Figure",
           "     - Limit",
           "     - Least",
           "     - Typical",
           "     - Greatest",
           "     - From"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mellow.datasheet_table")
    parser.add_argument("--build", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    args = parser.parse_args(argv)
    try:
        lines = table({config: Path(args.build) / config for config in CONFIGS})
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"mellow.datasheet_table: {error}")
    Path(args.out).write_text(rst(lines))


if __name__ == "__main__":
    main()
