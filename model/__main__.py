import sys

from .blocks import BlockRunError

COMMANDS = ("sndr", "match")


def run(command):
    if command == "sndr":
        from .sndr import main
    else:
        from .match import main
    return main()


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        print("usage: python3 -m model {" + ",".join(COMMANDS) + "}", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(run(sys.argv[1]))
    except (BlockRunError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
