import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import char
from .cells import CellError, cell
from .corners import SHIPPED, CornerError, corners
from .kit import VIEWS, Kit, KitError
from . import pending
from .pending import PendingError
from .liberty import writer
from .spice.run import RunError, Runner, progress

# Exit status of char: 0 every library written, 3 some cell left out (printed, and judged by
# signoff against signoff/pending), 1 an error that stopped the command.
LEFT_OUT = 3


def _cells(text):
    return [cell(name) for name in text.split(",") if name]


def _write(result, kit, build):
    header = kit.core_header(result["process"])
    return writer.write(result, header, kit.area(result["cell"]), build)


def command_char(args):
    kit = Kit(args.kit)
    chosen = _cells(args.cells)
    chosen_corners = corners(args.corners, kit)
    for c in chosen:
        kit.netlist(args.view, c.name, args.build)
    runner = Runner(kit, jobs=args.jobs, build=args.build)
    started = time.time()
    units = [(c, k) for k in chosen_corners for c in chosen]
    progress(f"char: {len(chosen)} cells at {len(chosen_corners)} corners, {args.view} view, "
             f"-j {runner.jobs}")

    def one(unit):
        c, k = unit
        setup = char.setup_for(kit, k, args.view, c, runner, args.build)
        result = char.characterise(setup)
        char.save(result, args.build)
        if result["status"] == "passed":
            _write(result, kit, args.build)
        else:
            writer.remove(args.build, k.name, c.name, c.family)
        char.report(result)
        return result

    try:
        with ThreadPoolExecutor(max_workers=len(units)) as pool:
            results = list(pool.map(one, units))
    finally:
        runner.close()
    transients = sum(r["transients"] for r in results)
    progress(f"char: {transients} transients in {runner.count} ngspice runs, "
             f"{time.time() - started:.1f} s wall with -j {runner.jobs}")
    left_out = [r for r in results if r["status"] != "passed"]
    for r in left_out:
        print(f"left out: {r['cell']} at {r['corner']}: " + "; ".join(r["failures"]))
    return LEFT_OUT if left_out else 0


def command_liberty(args):
    kit = Kit(args.kit)
    for k in corners(args.corners, kit):
        for c in _cells(args.cells):
            result = char.load(k.name, c.name, args.build)
            if result["status"] != "passed":
                writer.remove(args.build, k.name, c.name, c.family)
                print(f"left out: {c.name} at {k.name}: " + "; ".join(result["failures"]))
                continue
            print(f"wrote {_write(result, kit, args.build)}")
    return 0


def command_pending(args):
    rows = pending.read(args.file)
    print(f"{args.file}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    accuracy = pending.accuracy_rows(rows)
    for key, reason in accuracy:
        print(f"an accuracy check stands on the pending list: {key}", file=sys.stderr)
    return 1 if accuracy else 0


def parser():
    top = argparse.ArgumentParser(prog="egcarry", description="IHP SG13G2 cells with ngspice")
    top.add_argument("--build", default="build", help="build folder (default: build)")
    top.add_argument("--kit", default="ihp-sg13g2")
    commands = top.add_subparsers(dest="command", required=True)

    c = commands.add_parser("char", help="characterise cells into NLDM Liberty")
    c.add_argument("--cells", required=True, help="comma-separated cell names")
    c.add_argument("--corners", default=",".join(SHIPPED), help="comma-separated corner names")
    c.add_argument("--view", default="extracted", choices=VIEWS)
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="ngspice runs at once")
    c.set_defaults(run=command_char)

    w = commands.add_parser("liberty", help="write Liberty again from build/char without simulating")
    w.add_argument("--cells", required=True)
    w.add_argument("--corners", default=",".join(SHIPPED))
    w.set_defaults(run=command_liberty)

    p = commands.add_parser("pending", help="print the pending list; fail if it holds an accuracy check")
    p.add_argument("file", nargs="?", default="signoff/pending")
    p.set_defaults(run=command_pending)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (KitError, CornerError, CellError, RunError, PendingError, FileNotFoundError) as error:
        print(f"egcarry: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
