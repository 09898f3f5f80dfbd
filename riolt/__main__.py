# ==============================================================================
# __main__.py -- command line of the measurement package
# ==============================================================================
import sys

from . import benches, command, model, netlist, post, raw, tones

BENCHES = {**benches.BENCHES, **model.BENCHES}

USAGE = (f"usage: python3 -m riolt {{{'|'.join(sorted(set(BENCHES) | set(post.POSTS)))}}}\n"
         f"       python3 -m riolt lockrange --dbm POWER")


def main(argv):
    options = {}
    if len(argv) == 3 and argv[0] == "lockrange" and argv[1] == "--dbm":
        try:
            options["dbm"] = float(argv[2])
        except ValueError:
            print(USAGE, file=sys.stderr)
            return 2
    elif len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    name = argv[0]
    try:
        if name in BENCHES:
            BENCHES[name](command.Setting.from_environment(), **options)
        elif name in post.POSTS:
            post.POSTS[name](post.run_folder())
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (raw.RawError, tones.MeasureError, command.SimulationError, netlist.NetlistError) as error:
        print(f"riolt {name}: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main(sys.argv[1:]))
