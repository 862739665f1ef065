"""Copy signoff's results table into the README"""

import argparse
import sys
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/signoff/gustia/spec/table.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="the command that made the table, named above it")
    args = parser.parse_args(argv)
    table, readme = Path(args.table), Path(args.readme)
    if not table.is_file():
        print(f"error: {table} is missing; run signoff first", file=sys.stderr)
        return 1
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"error: {readme} needs one {BEGIN} and one {END}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    block = "\n".join([BEGIN, f"Written by `python3 scripts/readme_table.py` from the spec/table.md of `{args.run}`.", "",
                       table.read_text().strip(), END])
    readme.write_text(head + block + tail)
    print(f"readme_table: copied {table} into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
