"""Join the sweep CSVs of several run folders, or merge whole CSVs, under one header."""
import argparse
import csv
import sys
from pathlib import Path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"sweep_collect: {path} does not exist")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 2:
        raise SystemExit(f"sweep_collect: {path} holds no rows")
    width = len(rows[0])
    for number, row in enumerate(rows[1:], 2):
        if len(row) != width:
            raise SystemExit(f"sweep_collect: {path}: line {number} has {len(row)} fields, the header {width}")
    return rows[0], rows[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="design/sweep_collect.py")
    parser.add_argument("out")
    parser.add_argument("sources", nargs="+", help="run folders, or CSV files with --merge")
    parser.add_argument("--file", help="the CSV's name in each run folder")
    parser.add_argument("--merge", action="store_true")
    args = parser.parse_args(argv)
    if args.merge == bool(args.file):
        raise SystemExit("sweep_collect: give --file or --merge")
    paths = args.sources if args.merge else [Path(folder) / args.file for folder in args.sources]
    header, rows = None, []
    for path in paths:
        head, body = read(path)
        if header is not None and head != header:
            raise SystemExit(f"sweep_collect: {path} has another header")
        header = head
        rows += body
    with open(args.out, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
