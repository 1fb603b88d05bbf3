#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: the reduction command the benches run (python/reduce.py WHAT)
# ------------------------------------------------------------------------------
"""Launcher: python3 python/reduce.py codes|noise|steps|stability|kick [--dir DIR] [--table]

Run from the project root by the benches; puts its own folder on sys.path so
the bomvar_rf package is found without installing it.  See bomvar_rf/cli.py.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bomvar_rf.cli import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
