# =============================================================================
#  crest/layout/__init__.py    crest layout package and its command-line loop
# =============================================================================
import argparse
import sys


def each_cell(program, source_key, source_default, out_default, action, argv=None):
    """Run action(cell, source, cells_dir, out) on every named cell; non-zero if any fails."""
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("cells", nargs="+")
    parser.add_argument(f"--{source_key}", dest="source", default=source_default)
    parser.add_argument("--cells", dest="cells_dir", default="cells")
    parser.add_argument("--out", default=out_default)
    args = parser.parse_args(argv)
    failed = 0
    for cell in args.cells:
        try:
            message = action(cell, args.source, args.cells_dir, args.out)
            if message:
                print(message)
        except (ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
