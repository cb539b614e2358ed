# ----------------------------------------------------------------------
# __init__.py               balun LNA sizing on extracted primitives
# ----------------------------------------------------------------------
# The stages in order: the nodal model, the runs on extracted parts, the
# candidate search, then the DAC, the trim and the report. Their names
# are gathered here for the library's other modules and the tests.

from yanbal.sizing.model import *       # noqa: F401,F403
from yanbal.sizing.runs import *        # noqa: F401,F403
from yanbal.sizing.search import *      # noqa: F401,F403
from yanbal.sizing.report import *      # noqa: F401,F403
