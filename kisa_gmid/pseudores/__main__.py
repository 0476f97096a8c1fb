import sys

from kisa_gmid.pseudores.report import main

sys.exit(main())
