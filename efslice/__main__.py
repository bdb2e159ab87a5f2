import sys

from efslice.cli import main

sys.exit(main())
