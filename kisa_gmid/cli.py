import sys

COMMANDS = {
    "layout": "kisa_gmid.layout.build",
    "netlist": "kisa_gmid.netlist",
    "tables": "kisa_gmid.tables.sweep",
    "pseudores": "kisa_gmid.pseudores.report",
    "size": "kisa_gmid.sizing.report",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: kisa-gmid {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]], fromlist=["main"])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
