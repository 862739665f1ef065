"""Copy signoff's results table into the README"""

import argparse
import sys
import tomllib
from pathlib import Path



def sources(config):
    """{row's about text: where its figure comes from}, from the configuration and the file it includes."""
    settings = tomllib.loads(Path(config).read_text())
    limits = tomllib.loads(Path(settings["include"]).read_text()) if "include" in settings else {}
    cells = settings.get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    schematic = [cell["name"] for cell in cells if not cell.get("layout")]
    transistors = "; ".join(part for part in (
        f"{', '.join(drawn)} extracted" if drawn else "",
        f"{', '.join(schematic)} schematic" if schematic else "") if part)
    rows = limits.get("spec", []) + settings.get("spec", [])
    return {row["about"]: "model" if row["figure"].startswith("model.") else transistors for row in rows}


def with_source(table, source_of):
    """The table with a Source column after Row."""
    lines = table.strip().splitlines()
    out = []
    for number, line in enumerate(lines):
        cells = line.split("|")
        if number == 0:
            cells.insert(2, " Source ")
        elif number == 1:
            cells.insert(2, "---")
        else:
            about = cells[1].strip()
            if about not in source_of:
                raise KeyError(about)
            cells.insert(2, f" {source_of[about]} ")
        out.append("|".join(cells))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/signoff/gustia/spec/table.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="the command that made the table, named above it")
    parser.add_argument("--config", default="signoff/gustia.toml")
    parser.add_argument("--marker", default="results", help="the README's block is between <!-- MARKER: begin --> and <!-- MARKER: end -->")
    args = parser.parse_args(argv)
    table, readme = Path(args.table), Path(args.readme)
    begin, end = f"<!-- {args.marker}: begin -->", f"<!-- {args.marker}: end -->"
    if not table.is_file():
        print(f"error: {table} is missing; run signoff first", file=sys.stderr)
        return 1
    text = readme.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        print(f"error: {readme} needs one {begin} and one {end}", file=sys.stderr)
        return 1
    try:
        body = with_source(table.read_text(), sources(args.config))
    except KeyError as error:
        print(f"error: {table} has a row that {args.config} does not hold: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    block = "\n".join([begin, f"Written by `python3 scripts/readme_table.py` from the spec/table.md of `{args.run}`.", "",
                       body, end])
    readme.write_text(head + block + tail)
    print(f"readme_table: copied {table} into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
