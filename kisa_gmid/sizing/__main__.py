import sys

from kisa_gmid.sizing.report import main

sys.exit(main())
