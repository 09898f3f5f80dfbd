# ==============================================================================
# __main__.py -- command line of the measurement package
# ==============================================================================
import sys

from . import benches, command, netlist, post, raw, tones

USAGE = f"usage: python3 -m riolt {{{'|'.join(sorted(set(benches.BENCHES) | set(post.POSTS)))}}}"


def main(argv):
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    name = argv[0]
    try:
        if name in benches.BENCHES:
            benches.BENCHES[name](command.Setting.from_environment())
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
