"""Block measurements at one corner: the ring's phase response and lock range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prc  # noqa: E402


def main(argv):
    # one ngspice run at a time, because the loop bench runs beside this one in sign-off
    return prc.main(["--jobs", "1", *argv])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
