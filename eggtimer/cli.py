import sys

from eggtimer import chain, confirm, rings, size, tables

COMMANDS = {"tables": tables.main, "predict": chain.main, "confirm": confirm.main, "wiring": chain.wiring_main,
            "rings": rings.main, "size": size.main}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: eggtimer {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])
