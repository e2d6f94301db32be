"""`python3 -m sizing`: see sizing/firstcut.py (hand-written)."""
import sys

from .firstcut import main

sys.exit(main())
