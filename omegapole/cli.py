import argparse
import sys
from pathlib import Path

from omegapole import chip as chips


def _tables(args):
    from omegapole import gmid
    chip = chips.load(args.chip)
    files = gmid.build(chip.kit, args.root, args.jobs, force=args.force)
    print(f"{len(files)} gm/ID tables in {args.root}")


def _size(args):
    from omegapole.ldo import size
    chip = chips.load(args.chip)
    # the buffers' full-load bias and crossovers come from the regulator's report, so the block goes first
    block = size.size_block(chip, args.chip, args.root, args.out)
    print(f"wrote {block}")
    for path in size.size_buffers(chip, args.chip, args.root, args.out, block_path=block):
        print(f"wrote {path}")


def _emit(args):
    from omegapole.emit import bench, spice
    for path in sorted(Path(args.sizing).glob("*.json")):
        print(f"wrote {spice.write_cell(path, args.netlist)}")
        if path.stem == "ldo":
            for written in bench.write_ldo_benches(path, args.benches):
                print(f"wrote {written}")
        else:
            print(f"wrote {bench.write_bench(path, args.benches)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omegapole")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="build the gm/ID tables of the chip's kit")
    tables.add_argument("--chip", default="chips/uc1.toml")
    tables.add_argument("--root", default="build/gmid")
    tables.add_argument("--jobs", type=int, default=None)
    tables.add_argument("--force", action="store_true")
    tables.set_defaults(run=_tables)

    sizing = commands.add_parser("size", help="size the cells from the gm/ID tables")
    sizing.add_argument("--chip", default="chips/uc1.toml")
    sizing.add_argument("--root", default="build/gmid")
    sizing.add_argument("--out", default="sizing")
    sizing.set_defaults(run=_size)

    emit = commands.add_parser("emit", help="write cell netlists and benches from the sizing reports")
    emit.add_argument("--sizing", default="sizing")
    emit.add_argument("--netlist", default="netlist")
    emit.add_argument("--benches", default="benches")
    emit.set_defaults(run=_emit)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except Exception as error:
        if type(error).__name__.endswith("Error") and type(error).__module__.startswith("omegapole"):
            print(f"omegapole {args.command}: {error}", file=sys.stderr)
            return 1
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
