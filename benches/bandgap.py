"""Bandgap benches as signoff commands: python3 benches/bandgap.py trim|dc|tc|psrr|startup|startup_offset|loop."""

import sys

from porcell.bandgap_bench import main

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
