# python -m bitrue

import sys

from bitrue.cli import main

sys.exit(main())
