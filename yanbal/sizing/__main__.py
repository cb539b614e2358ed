# ----------------------------------------------------------------------
# __main__.py               sizing run from the command line
# ----------------------------------------------------------------------

import sys

from yanbal.sizing.report import main

sys.exit(main())
