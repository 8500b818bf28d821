# ----------------------------------------------------------------------
# __init__.py  --  Prance measurement package and its error
# ----------------------------------------------------------------------
import argparse
import sys


class MeasureError(ValueError):
    """Raised when a figure cannot be measured from the data given."""


class CommandParser(argparse.ArgumentParser):
    """argparse that reports a usage error in one line, under the
    program's name also for a subcommand."""

    def error(self, message):
        sys.stderr.write(f"{self.prog.split()[0]}: {message}\n")
        sys.exit(2)


def run_command(prog, work):
    """Print the lines that work() returns and exit 0, or print its
    failure in one line and exit 1. Nothing reaches stdout unless every
    line was made."""
    try:
        lines = work()
    except MeasureError as error:
        sys.stderr.write(f"{prog}: {error}\n")
        return 1
    except Exception as error:
        sys.stderr.write(f"{prog}: {type(error).__name__}: {error}\n")
        return 1
    if lines:
        print("\n".join(lines))
    return 0
