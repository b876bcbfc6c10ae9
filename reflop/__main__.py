"""python -m reflop, which runs the reflop of the working directory ahead of an installed one."""

import sys

from reflop.cli import main

if __name__ == "__main__":
    sys.exit(main())
