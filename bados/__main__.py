"""Entry point for python -m bados"""

import sys

from bados.cli import main

sys.exit(main())
