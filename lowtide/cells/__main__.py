# ------------------------------------------------------------------
# cells/__main__.py : print the cell registry
# ------------------------------------------------------------------

import sys

from lowtide.cells import main

sys.exit(main())
