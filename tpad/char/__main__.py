# ------------------------------------------------------------------
# __main__.py    python -m tpad.char
# ------------------------------------------------------------------

import sys

from tpad.char.command import main

sys.exit(main())
