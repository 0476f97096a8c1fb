import sys

from kisa_gmid.tables.sweep import main

sys.exit(main())
